# ============================================================================
# test_macro_bench.py    whole macro bench, its deck and figures
# ============================================================================

from pathlib import Path

import pytest

from titrate import gate_bench, macro_bench, netlist, tables
from titrate.files import read_toml
from titrate.kit import find_kit
from titrate.macro_bench import BenchError, Point, Row, Timing

ROOT   = Path(__file__).resolve().parents[1]
SIZED  = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS = ROOT / tables.LIMITS
CASES  = Path(__file__).resolve().parent / "cases"

# Bias core and ring alone on clk_ring at tt and 1.2 V, from the size check
# of the 40 MHz design of 4.24 uA a stage that came before the whole-macro
# bench. The re-sized design's macro runs at 38.82 MHz and draws 22.7 uA there
# (Sizer of the wake-up clock, section 4).
RING_MHZ = 39.97
RING_UA  = 18.5


def sized():
    return netlist.load_design(SIZED)


def with_target(case):
    design = sized()
    design["target"] = read_toml(CASES / case, BenchError, "case")["target"]
    return design


def corner(name="tt"):
    return next(entry for entry in tables.corners(LIMITS) if entry.name == name)


def deck(design=None, supply=1.2, load=50e-15, **options):
    design = sized() if design is None else design
    return macro_bench.deck(design, corner(), supply, load, find_kit(), **options)


def ring_cell(text):
    start = text.index(".subckt ring ")
    return text[start:text.index(".ends ring\n", start)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_target_load_sits_on_clk_out():
    design = with_target("macro_load_120ff.toml")
    load = macro_bench.design_target(design).load
    assert load == pytest.approx(120e-15)
    assert "cload    clk_out  vss  1.2e-13" in deck(design, load=load)
    assert gate_bench.load_of(design) == pytest.approx(120e-15)


def test_committed_design_keeps_fifty_femtofarads():
    assert gate_bench.load_of(sized()) == pytest.approx(50e-15)


@pytest.mark.parametrize("supply", [1.1, 1.3])
def test_supply_drives_the_rails_and_enables(supply):
    text = deck(supply=supply)
    assert f"vdd      vdd      0  {supply:g}\n" in text
    for net in ("bias_en", "ring_en", "gate_en"):
        line = next(line for line in text.splitlines() if f" {net} " in f" {line} "
                    and line.startswith("v"))
        assert line.endswith(f" {supply:g})")
    assert f"v(clk_out)={supply / 2:g} rise=4" in text
    assert f"let head_p1 = {supply:g} - v_np1" in text


def test_gate_opens_with_the_ring():
    text = deck(timing=Timing(ring_start=120e-9))
    assert "vring    ring_en  0  pwl(0 0 1.2e-07 0 1.201e-07 1.2)" in text
    assert "vgate    gate_en  0  pwl(0 0 1.2e-07 0 1.201e-07 1.2)" in text


def test_macro_is_instanced_once_with_its_probes():
    text = deck()
    assert text.count(".subckt wakeup_clock ") == 1
    assert [line.split()[0] for line in text.splitlines()
            if line.startswith("x") and line.endswith(" wakeup_clock")] == ["xdut"]

    # Unit 0 of a stage in the banks, two units a stage in the sized design
    assert "@n.xdut.xring.xpb.xmps8.nsg13_lv_pmos[vdss]" in text
    assert "find @n.xdut.xring.xnb.xmns2.nsg13_lv_nmos[vdss] at=t_fall2" in text
    assert "find v(xdut.xring.nn3)" in text
    assert ".xs2.xmns" not in text and ".xs5.xmps" not in text


def test_wiring_lumped_on_each_stage_output():
    cell = ring_cell(deck())
    for stage in range(1, 6):
        assert f"cw{stage}  n{stage}  vss  3.2f\n" in cell
    assert "cw1  n1  vss  5f\n" in ring_cell(deck(wiring_ff=5.0))
    assert "cw1" not in deck(wiring_ff=0.0)


def stage_cell(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}\n", start)]


def test_route_lumped_on_each_internal_node():
    design = sized()
    design["sizing"]["ring_stage"]["route_ff"] = 0.42
    text = deck(design)
    for name in macro_bench.STAGE_CELLS:
        cell = stage_cell(text, name)
        assert "crn  nn  vss  0.42f\n" in cell
        assert "crp  np  vss  0.42f\n" in cell
    design["sizing"]["ring_stage"]["route_ff"] = 0.0
    assert "crn" not in deck(design)


@pytest.mark.parametrize("route", [-0.01, "0.4 fF", float("inf"), None])
def test_bad_route_fails(route):
    design = sized()
    design["sizing"]["ring_stage"]["route_ff"] = route
    with pytest.raises(BenchError, match="route_ff"):
        deck(design)


def test_design_without_route_fails():
    design = sized()
    del design["sizing"]["ring_stage"]["route_ff"]
    with pytest.raises(BenchError, match="no sizing.ring_stage.route_ff"):
        deck(design)


def test_design_without_wiring_fails():
    design = sized()
    del design["sizing"]["ring_stage"]["wiring_ff"]
    with pytest.raises(BenchError, match="wiring_ff"):
        deck(design)


@pytest.mark.parametrize("wiring", [-0.1, "3.2 fF", float("nan")])
def test_bad_wiring_fails(wiring):
    design = sized()
    design["sizing"]["ring_stage"]["wiring_ff"] = wiring
    with pytest.raises(BenchError, match="wiring_ff"):
        deck(design)


@pytest.mark.parametrize("case, words", [
    ("target_no_table.toml", "no [target] table"),
    ("target_garbled_load.toml", "target.load"),
    ("target_negative_load.toml", "target.load: must be above zero"),
    ("target_wrong_unit.toml", "target.load: unknown unit"),
])
def test_bad_target_fails(case, words):
    design = read_toml(CASES / case, BenchError, "case")
    with pytest.raises(BenchError) as error:
        macro_bench.design_target(design, case)
    assert words in str(error.value)
    with pytest.raises(gate_bench.BenchError) as error:
        gate_bench.load_of(design, case)
    assert words in str(error.value)


@pytest.mark.parametrize("load", [0.0, -50e-15, float("inf"), "50 fF", None])
def test_bad_load_fails(load):
    with pytest.raises(BenchError, match="load on clk_out"):
        deck(load=load)


def test_smallest_load_passes():
    assert "cload    clk_out  vss  1e-18" in deck(load=1e-18)


@pytest.mark.parametrize("timing, words", [
    (Timing(ring_start=0.5e-9), "ring start"),
    (Timing(ring_start=800e-9, stop=700e-9), "ring start"),
    (Timing(first_rise=4, last_rise=6), "two whole cycles"),
])
def test_bad_timing_fails(timing, words):
    with pytest.raises(BenchError, match=words):
        deck(timing=timing)


def test_shortest_window_passes():
    assert "rise=7" in deck(timing=Timing(first_rise=4, last_rise=7))


def test_stop_follows_the_slowest_frequency():
    assert macro_bench.timing_for(40e6).stop == pytest.approx(700e-9)
    assert macro_bench.timing_for(20e6).stop == pytest.approx(1300e-9)
    with pytest.raises(BenchError):
        macro_bench.timing_for(0.0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(**changes):
    found = {"bias_ok_ns": 43.0, "lag_ns": 0.24, "freq_mhz": 40.0, "supply_ua": 22.8,
             "edge_rise5": 0.125e-9, "edge_rise13": 0.126e-9,
             "edge_fall5": 0.110e-9, "edge_fall13": 0.111e-9}
    found.update({f"head_{side}{stage}": 0.3 for stage in range(1, 6) for side in "np"})
    found.update(changes)
    return found


def test_slowest_edge_in_both_orders():
    first = macro_bench.point("tt", 1.2, figures(edge_rise5=0.3e-9, edge_fall13=0.2e-9))
    second = macro_bench.point("tt", 1.2, figures(edge_rise5=0.2e-9, edge_fall13=0.3e-9))
    assert (first.slowest, first.edge_ns) == ("rise5", pytest.approx(0.3))
    assert (second.slowest, second.edge_ns) == ("fall13", pytest.approx(0.3))


def test_weakest_device_in_both_orders():
    first = macro_bench.point("tt", 1.2, figures(head_p2=0.12, head_n4=0.08))
    second = macro_bench.point("tt", 1.2, figures(head_p2=0.08, head_n4=0.12))
    assert (first.weakest, first.headroom) == ("n4", 0.08)
    assert (second.weakest, second.headroom) == ("p2", 0.08)


@pytest.mark.parametrize("name", ["edge_fall13", "freq_mhz", "head_p5", "bias_ok_ns"])
def test_missing_figure_fails(name):
    found = figures()
    del found[name]
    with pytest.raises(BenchError, match=f"no figure {name}"):
        macro_bench.point("tt", 1.2, found)


@pytest.mark.parametrize("bias_ok_ns, holds", [(99.9, True), (100.1, False)])
def test_bias_ok_just_before_and_after_the_ring_start(bias_ok_ns, holds):
    found = figures(bias_ok_ns=bias_ok_ns)
    if holds:
        assert macro_bench.point("tt", 1.2, found).bias_ok_ns == bias_ok_ns
    else:
        with pytest.raises(BenchError, match="bias_ok rose at 100.1 ns"):
            macro_bench.point("tt", 1.2, found)


def test_empty_picks_fail():
    with pytest.raises(BenchError):
        macro_bench.greatest({}, "edge")
    with pytest.raises(BenchError):
        macro_bench.least({}, "headroom")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def entry(supply, freq):
    return Point("tt", supply, freq, 22.0, 0.12, "rise5", 0.2, "p2", 43.0, 0.24)


def row(*pairs):
    return Row("tt", tuple(entry(supply, freq) for supply, freq in pairs))


def test_drift_takes_the_larger_change_in_both_orders():
    assert row((1.1, 38.0), (1.2, 40.0), (1.3, 41.0)).drift_pct(1.2) == pytest.approx(-5.0)
    assert row((1.1, 41.0), (1.2, 40.0), (1.3, 38.0)).drift_pct(1.2) == pytest.approx(-5.0)
    assert row((1.1, 39.0), (1.2, 40.0), (1.3, 42.4)).drift_pct(1.2) == pytest.approx(6.0)
    assert row((1.1, 42.4), (1.2, 40.0), (1.3, 39.0)).drift_pct(1.2) == pytest.approx(6.0)


def test_row_picks_its_supply():
    found = row((1.08, 38.0), (1.2, 40.0), (1.32, 41.0))
    assert found.at(1.32).freq_mhz == 41.0
    with pytest.raises(BenchError, match="no run at 1.25 V"):
        found.at(1.25)


def test_drift_without_the_nominal_or_a_second_supply_fails():
    with pytest.raises(BenchError, match="no run at 1.2 V"):
        row((1.08, 38.0), (1.32, 41.0)).drift_pct(1.2)
    with pytest.raises(BenchError, match="no run beside 1.2 V"):
        row((1.2, 40.0)).drift_pct(1.2)


@pytest.mark.parametrize("supplies, words", [
    ((), "no supplies"),
    ((1.2, 1.08, 1.2), "given twice"),
    ((1.08, 0.0), "supply must be"),
])
def test_bad_supplies_fail(supplies, words):
    with pytest.raises(BenchError, match=words):
        macro_bench.study(sized(), 50e-15, supplies, LIMITS, progress=lambda line: None)


def test_unknown_corner_fails_before_any_run(tmp_path):
    with pytest.raises(BenchError, match="no corner nocorner"):
        macro_bench.study(sized(), 50e-15, (1.2,), LIMITS, tmp_path, names=["nocorner"],
                          progress=lambda line: None)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_clk_out_that_never_toggles_fails(tmp_path):
    timing = Timing(stop=400e-9)
    text = deck(timing=timing)
    held = "vgate    gate_en  0  0"
    text = "\n".join(held if line.startswith("vgate ") else line
                     for line in text.splitlines())
    with pytest.raises(BenchError, match="t_first"):
        macro_bench.measure(text, "tt", 1.2, tmp_path / "held", find_kit(), timing)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    [found] = macro_bench.study(sized(), 50e-15, (1.2,), LIMITS,
                                tmp_path_factory.mktemp("macro"), workers=1,
                                progress=lambda line: None, names=["tt"])
    return found.at(1.2)


@pytest.mark.ngspice
def test_frequency_matches_the_ring_bench(typical):
    assert typical.freq_mhz == pytest.approx(RING_MHZ, rel=0.10)


@pytest.mark.ngspice
def test_driver_and_load_add_supply_current(typical):
    assert typical.supply_ua > RING_UA


@pytest.mark.ngspice
def test_clk_out_follows_the_same_pulse_of_clk_ring(typical):
    # A pulse lost at the latch would put clk_out's rise a whole period late
    assert 0 < typical.lag_ns < 0.25 * 1e3 / typical.freq_mhz
    assert typical.edge_ns < 1.0
    assert typical.headroom > 0
