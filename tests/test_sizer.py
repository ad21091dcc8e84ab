# ============================================================================
# test_sizer.py    sizer rows, sized files, stage delay and the stage tables
# ============================================================================

import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from titrate import macro_bench, netlist, sizer, spice, stage_tables, tables, target
from titrate.kit import find_kit
from titrate.sizer import Row, SizerError

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "wakeup_40mhz.toml"
SIZED   = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS  = ROOT / tables.LIMITS
CASES   = Path(__file__).resolve().parent / "cases"
DELAY   = 0.15

# A base-unit float such as 1.9e-08 in a message
BARE    = re.compile(r"\d[eE][+-]?\d")


@pytest.fixture(scope="module")
def built():
    tables.build(LIMITS, ROOT / tables.FOLDER, tables.workers_default(),
                 progress=lambda line: None)
    return stage_tables.build(sizer.starting_sizes(), LIMITS, ROOT / stage_tables.FOLDER,
                              tables.workers_default(), progress=lambda line: None,
                              runs=ROOT / stage_tables.RUNS)


class Swept(Exception):
    pass


@pytest.fixture
def unswept(monkeypatch):
    """Fails a test that reaches the device or stage tables."""
    def sweep(*args, **kwargs):
        raise Swept("a table was swept")
    monkeypatch.setattr(tables, "build", sweep)
    monkeypatch.setattr(stage_tables, "build", sweep)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, holds", [(4.99, True), (5.0, True), (5.01, False)])
def test_upper_row_just_inside_and_outside(value, holds):
    assert Row("drift tt", value, 5.0).holds is holds


@pytest.mark.parametrize("value, holds", [(0.051, True), (0.05, True), (0.049, False)])
def test_lower_row_just_inside_and_outside(value, holds):
    assert Row("headroom", value, 0.05, upper=False).holds is holds


def test_worst_row_in_both_orders():
    near = Row("drift ss_cold", 4.9, 5.0)
    far = Row("supply", 20e-6, 80e-6)
    assert sizer.worst([near, far]) is near
    assert sizer.worst([far, near]) is near
    with pytest.raises(SizerError):
        sizer.worst([])


def test_prediction_picks_the_larger_drift_in_both_orders():
    supplies = (1.08, 1.2, 1.32)
    first = sizer.Prediction({}, supplies, frequency={("tt", 1.08): 38.0, ("tt", 1.2): 40.0,
                                                      ("tt", 1.32): 41.0})
    second = sizer.Prediction({}, supplies, frequency={("tt", 1.08): 41.0, ("tt", 1.2): 40.0,
                                                       ("tt", 1.32): 38.0})
    assert first.drift("tt") == pytest.approx(-5.0)
    assert second.drift("tt") == pytest.approx(-5.0)


def comparison(predicted, simulated, supply=(20.0, 20.0)):
    return sizer.Comparison("tt", (1.08, 1.2, 1.32), predicted, simulated, (0.0, 0.0), supply,
                            (0.4, 0.3), 0.1)


def test_worst_comparison_error_in_both_orders():
    low = comparison((40.0, 40.0, 40.0), (50.0, 40.0, 41.0))
    high = comparison((40.0, 40.0, 41.0), (40.0, 40.0, 20.5))
    assert low.worst_error == pytest.approx(-20.0)
    assert high.worst_error == pytest.approx(100.0)
    assert comparison((40.0, 40.0, 40.0), (40.0, 40.0, 40.0), (24.0, 20.0)).worst_error == \
        pytest.approx(20.0)


def test_comparison_table_names_the_supplies():
    text = sizer.comparison_table([comparison((40.0, 40.0, 40.0), (40.0, 40.0, 40.0))], "cmd")
    assert "| Corner | 1.08 V | 1.2 V | 1.32 V |" in text
    assert "0.400 / 0.300 ns" in text


# ----------------------------------------------------------------------------
# Sized files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("sized_garbled.toml", "sized_garbled.toml"),
    ("sized_no_bias.toml", "no [sizing.bias]"),
    ("sized_absent.toml", "not found"),
])
def test_bad_sized_file_fails(case, words):
    with pytest.raises(SizerError) as error:
        sizer.load_sized(CASES / case)
    assert words in str(error.value)


def test_committed_sized_file_reads():
    design = sizer.load_sized(SIZED)
    assert design["sizing"]["bias"]["diode"] == design["sizing"]["ring_stage"]["starve_nmos"]
    assert design["sizing"]["bias"]["r_bias"]["l"] == design["sizing"]["bias"]["r_vt"]["l"]


def test_size_check_names_a_refused_file_by_its_path(tmp_path):
    path = CASES / "sized_supply_over_tables.toml"
    with pytest.raises(SizerError) as error:
        sizer.check(path, LIMITS, tmp_path / "check", workers=1)
    message = str(error.value)
    assert message.startswith(f"{path}: target.supply_max: 1.4 V lies outside 1.08 to 1.32 V")
    assert not (tmp_path / "check").exists()


# ----------------------------------------------------------------------------
# Target files and starting sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wakeup_20mhz.toml", "wakeup_40mhz.toml",
                                  "wakeup_80mhz.toml"])
def test_design_targets_hold_the_target_table_alone(name):
    with open(ROOT / "designs" / name, "rb") as handle:
        assert list(tomllib.load(handle)) == ["target"]


def test_starting_sizes_give_the_optimiser_its_start():
    start = sizer.starting_sizes()
    assert "target" not in start
    assert sizer.start_values(start) == {"current_ua": 5.0, "width": 1.0, "plate": 2.2,
                                         "ratio": 1.0}


@pytest.mark.parametrize("case, words", [
    ("starting_no_driver.toml",    "no [sizing.driver] section"),
    ("starting_zero_current.toml", "starve_current_ua must be a number of uA above zero"),
    ("sized_no_bias.toml",         "[target] is not a table of the starting sizes"),
    ("sized_garbled.toml",         "sized_garbled.toml: "),
    ("starting_absent.toml",       "starting sizes not found"),
])
def test_bad_starting_sizes_fail(case, words):
    with pytest.raises(SizerError) as error:
        sizer.starting_sizes(CASES / case)
    assert words in str(error.value)


def test_stage_tables_are_keyed_by_the_starting_sizes(monkeypatch, tmp_path):
    # The target file holds no sizes, so the stage tables must be built from
    # the package's own
    seen = []

    def stage_build(design, *args, **kwargs):
        seen.append(design)
        raise Swept("stop after the stage tables")
    monkeypatch.setattr(tables, "build", lambda *args, **kwargs: [])
    monkeypatch.setattr(stage_tables, "build", stage_build)
    with pytest.raises(Swept):
        sizer.size(DESIGN, tmp_path / "out.toml", LIMITS, progress=lambda line: None)
    assert seen == [sizer.starting_sizes()]
    assert stage_tables.key(seen[0], tables.corners(LIMITS))


def test_sizes_beside_the_target_are_refused_before_a_sweep(unswept, tmp_path):
    path = CASES / "size_sizing_beside_target.toml"
    with pytest.raises(SizerError) as error:
        sizer.size(path, tmp_path / "out.toml", LIMITS, progress=lambda line: None)
    assert str(error.value).startswith(f"{path}: [sizing]: a target file holds the [target] "
                                       f"table alone")


@pytest.mark.parametrize("case, words", [
    ("target_missing_frequency.toml", "target.frequency: missing"),
    ("target_garbled_load.toml",      "target.load: \"fifty fF\" does not start with a number"),
    ("target_no_table.toml",          "target: no [target] table"),
    ("target_absent.toml",            "design file not found"),
])
def test_missing_or_garbled_target_fails_before_a_sweep(unswept, tmp_path, case, words):
    path = CASES / case
    with pytest.raises(target.TargetError) as error:
        sizer.size(path, tmp_path / "out.toml", LIMITS, progress=lambda line: None)
    assert str(error.value).startswith(f"{path}: {words}")
    assert not (tmp_path / "out.toml").exists()


@pytest.fixture(scope="module")
def baseline(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("baseline") / "rerun.sized.toml"
    sizer.size(DESIGN, out, LIMITS, tables.workers_default(), progress=lambda line: None)
    return out


@pytest.mark.ngspice
def test_sizer_rerun_matches_the_committed_file(baseline):
    rerun = baseline.read_text().splitlines()
    committed = SIZED.read_text().splitlines()

    # Only the header's file name differs
    assert rerun[4:] == committed[4:]


@pytest.mark.ngspice
def test_unreachable_target_names_the_binding_row(built):
    with pytest.raises(SizerError) as error:
        sizer.size(ROOT / "designs" / "wakeup_80mhz.toml", "/nonexistent/out.toml", LIMITS,
                   tables.workers_default(), progress=lambda line: None)
    message = str(error.value)
    assert "cannot be met" in message
    assert re.search(r"\d+\.\d MHz is the nearest typical frequency, bound by \w", message)
    assert not BARE.search(message)


@pytest.mark.ngspice
def test_unreachable_target_gives_its_bounds_in_units(built, tmp_path):
    message = refusal("field_frequency_60mhz.toml", tmp_path)
    assert re.search(r"\d+\.\d MHz is the nearest typical frequency", message)
    assert re.search(r"sleep \([\d.]+ nA against [\d.]+ nA\)", message)
    assert re.search(r"headroom \([\d.]+ mV against [\d.]+ mV\)", message)
    assert not BARE.search(message)


@pytest.mark.parametrize("kind, value, limit, text", [
    ("sleep",      19.0e-9,  19.0e-9,  "sleep (19 nA against 19 nA)"),
    ("headroom",   0.049,    0.05,     "headroom (49 mV against 50 mV)"),
    ("ready",      1.2e-6,   1e-6,     "ready (1.2 us against 1 us)"),
    ("edge",       0.51e-9,  0.5e-9,   "edge (0.51 ns against 0.5 ns)"),
    ("supply",     81e-6,    80e-6,    "supply (81 uA against 80 uA)"),
    ("freq_typ low", 35e6,   36.4e6,   "freq_typ low (35 MHz against 36.4 MHz)"),
    ("drift ss_cold", 5.2,   5.0,      "drift ss_cold (5.2 % against 5 %)"),
    ("density high", 10.5,   10.0,     "density high (10.5 uA/um against 10 uA/um)"),
])
def test_rows_are_shown_in_their_units(kind, value, limit, text):
    assert sizer.shown(Row(kind, value, limit)) == text


# ----------------------------------------------------------------------------
# Target fields
# ----------------------------------------------------------------------------

def sized(case, folder):
    out = Path(folder) / case.replace(".toml", ".sized.toml")
    sizer.size(CASES / case, out, LIMITS, tables.workers_default(),
               progress=lambda line: None)
    return netlist.load_design(out)


def refusal(case, folder):
    with pytest.raises(SizerError) as error:
        sized(case, folder)
    return str(error.value)


def test_every_target_field_is_read_by_a_row():
    assert sizer.unread() == []
    assert set(sizer.READS) == set(target.UNITS)


def test_a_field_that_no_row_reads_is_refused(monkeypatch, tmp_path):
    monkeypatch.setitem(sizer.READS, "sleep", ())
    assert sizer.unread() == ["sleep"]
    with pytest.raises(SizerError, match="target.sleep: no row of the sizer reads it"):
        sizer.size(DESIGN, tmp_path / "out.toml", LIMITS, progress=lambda line: None)


@pytest.mark.parametrize("values, field", [
    ((1.07, 1.2, 1.32), "supply_min"),
    ((1.08, 1.2, 1.33), "supply_max"),
])
def test_supply_just_outside_the_tables_is_refused(values, field):
    record = target.Target(40e6, 50e-15, values[1], values[0], values[2], 1e-6, 20e-9,
                           "ihp-sg13g2")
    with pytest.raises(SizerError, match=f"^design.toml: target.{field}: "):
        sizer.supplies_of(record, "design.toml")
    inside = dataclasses.replace(record, supply_min=1.08, supply_max=1.32)
    assert sizer.supplies_of(inside, "design.toml") == (1.08, 1.2, 1.32)


def test_supply_over_the_tables_is_refused_before_a_sweep(unswept, tmp_path):
    path = CASES / "field_supply_over_tables.toml"
    message = refusal("field_supply_over_tables.toml", tmp_path)
    assert message == f"{path}: target.supply_max: 1.4 V lies outside 1.08 to 1.32 V, " \
                      f"the supplies of the stage and device tables"


class LinearStage:
    """Stage figures that grow with the supply, for the interpolation."""
    def figures(self, corner, supply, density):
        assert supply in stage_tables.SUPPLIES
        return supply * 1e-15, supply / 2


@pytest.mark.parametrize("supply", [1.08, 1.1, 1.2, 1.26, 1.32])
def test_stage_figures_follow_the_supply(supply):
    charge, swing = sizer.stage_figures(LinearStage(), "tt", supply, 5.0)
    assert charge == pytest.approx(supply * 1e-15)
    assert swing == pytest.approx(supply / 2)


@pytest.mark.parametrize("supply", [1.07, 1.33])
def test_stage_figures_outside_the_tables_fail(supply):
    with pytest.raises(SizerError, match="outside the stage tables"):
        sizer.stage_figures(LinearStage(), "tt", supply, 5.0)


def test_sleep_scale_between_and_below_its_supplies():
    assert sizer.sleep_scale(1.32) == pytest.approx(1.0)
    assert sizer.sleep_scale(1.2) == pytest.approx(12.19 / 15.63)
    assert sizer.sleep_scale(1.26) == pytest.approx((1 + 12.19 / 15.63) / 2)
    assert sizer.sleep_scale(1.1) == pytest.approx(12.19 / 15.63)


class FlatTable:
    """A device that carries the same current at every drain voltage."""
    def __init__(self, current):
        self.value = current

    def current(self, width, length, vgs, vds, vsb=0.0):
        return self.value * width


def test_step_edge_against_a_hand_calculation():
    # 10 to 90 % of 1.2 V on 100 fF at 10 uA takes 0.96 V * 100 fF / 10 uA
    edge = sizer.step_edge(FlatTable(10e-6), 1.0, 0.13, 100e-15, 1.2)
    assert edge == pytest.approx(9.6e-9, rel=1e-6)
    assert sizer.step_edge(FlatTable(10e-6), 2.0, 0.13, 100e-15, 1.2) == \
        pytest.approx(edge / 2, rel=1e-6)


def test_step_edge_of_a_dead_device_fails():
    with pytest.raises(SizerError, match="carries no current"):
        sizer.step_edge(FlatTable(0.0), 1.0, 0.13, 100e-15, 1.2)


@pytest.mark.parametrize("value, holds", [(0.49e-9, True), (0.5e-9, True), (0.51e-9, False)])
def test_edge_row_just_inside_and_outside(value, holds):
    assert Row("edge", value, sizer.EDGE_AIM).holds is holds


@pytest.mark.ngspice
def test_load_sizes_the_driver(baseline, tmp_path):
    light = netlist.load_design(baseline)
    heavy = sized("field_load_200ff.toml", tmp_path)
    assert heavy["sizing"]["driver"]["out_nmos"]["w"] > 2 * light["sizing"]["driver"]["out_nmos"]["w"]
    assert heavy["prediction"]["supply_ua"] > light["prediction"]["supply_ua"]
    assert heavy["prediction"]["edge_ns"] <= sizer.EDGE_AIM * 1e9 * 1.001


@pytest.mark.ngspice
def test_load_beyond_the_driver_is_refused(built, tmp_path):
    message = refusal("field_load_20pf.toml", tmp_path)
    assert "target.load: 20000 fF needs an output pmos wider than 10 um for an edge of 0.5 ns" \
        in message
    assert not BARE.search(message)


@pytest.mark.ngspice
def test_supply_range_reaches_the_rows(baseline, tmp_path):
    # The resistors set the current at tt and the typical supply, and the
    # drift and headroom rows move with the range
    low = netlist.load_design(baseline)
    raised = sized("field_supply_raised.toml", tmp_path)
    assert raised["sizing"]["bias"]["r_bias"]["l"] > low["sizing"]["bias"]["r_bias"]["l"]
    assert raised["prediction"]["drift_ss_cold_pct"] < low["prediction"]["drift_ss_cold_pct"]
    assert raised["prediction"]["headroom_v"] > low["prediction"]["headroom_v"]


@pytest.mark.ngspice
def test_sleep_field_binds_the_sizes(baseline, tmp_path):
    loose = netlist.load_design(baseline)
    tight = sized("field_sleep_tight.toml", tmp_path)
    assert tight["sizing"]["ring_stage"]["inv_nmos"]["w"] < \
        loose["sizing"]["ring_stage"]["inv_nmos"]["w"]
    # The sized file holds four digits
    assert tight["prediction"]["sleep_na"] <= 14.5 * (1 - 5 * sizer.MARGIN) * 1.001


@pytest.mark.ngspice
def test_sleep_out_of_reach_is_refused(built, tmp_path):
    message = refusal("field_sleep_out_of_reach.toml", tmp_path)
    assert "cannot be met" in message
    assert re.search(r"sleep \([\d.]+ nA against 4\.75 nA\)", message.split("bound by")[1])
    assert not BARE.search(message)


@pytest.mark.ngspice
def test_short_startup_is_refused(built, tmp_path):
    message = refusal("field_startup_short.toml", tmp_path)
    assert "cannot be met" in message
    assert re.search(r"ready \([\d.]+ us against 0\.5 us\)", message.split("bound by")[1])
    assert not BARE.search(message)


@pytest.mark.ngspice
def test_target_alone_is_sized_and_runs_at_tt(built, tmp_path):
    # One run of the whole macro at tt and the typical supply, against the
    # sized file's own prediction
    out = tmp_path / "field_frequency_30mhz.sized.toml"
    sizer.size(CASES / "field_frequency_30mhz.toml", out, LIMITS, tables.workers_default(),
               progress=lambda line: None)
    design = sizer.load_sized(out)
    assert out.read_text().splitlines()[3] == \
        f"# Written by `titrate size {CASES / 'field_frequency_30mhz.toml'}`; edit the " \
        f"target file and run it again instead."
    assert netlist.wakeup_clock(design)

    record = target.check(design["target"], out)
    predicted = design["prediction"]
    timing = macro_bench.timing_for(predicted["freq_corners_low_mhz"] * 1e6)
    rows = macro_bench.study(design, record.load, (record.supply,), LIMITS, tmp_path / "macro",
                             1, lambda line: None, names=["tt"], timing=timing)
    point = rows[0].at(record.supply)
    assert point.freq_mhz == pytest.approx(predicted["freq_typ_low_mhz"], rel=sizer.AIM / 100)
    assert point.freq_mhz == pytest.approx(30.0, rel=sizer.TT_WINDOW)
    assert point.edge_ns <= 1.0


# ----------------------------------------------------------------------------
# Stage delay against ngspice
# ----------------------------------------------------------------------------

def chain_deck(design, supply):
    # A driver stage gives the device under test a ring-like input edge, and
    # a load stage gives it the next stage's gate. The reset devices are held
    # off, the low one with rst at vss and the high one with rst at vdd.
    kit = find_kit()
    stage = design["sizing"]["ring_stage"]
    current = stage["starve_current_ua"]
    return "\n".join([
        "* stage delay of the sized design",
        *kit.corner_lines("tt"),
        ".temp 27",
        netlist.ring_stage(design, "low", "stage_low"),
        netlist.ring_stage(design, "high", "stage_high"),
        f"vdd   vdd  0  {supply:g}",
        "vss   vss  0  0",
        f"ibn   vdd  vbn  {current:g}u",
        f"xmbn  vbn  vbn  vss  vss  sg13_lv_nmos  w={stage['starve_nmos']['w']:g}u "
        f"l={stage['starve_nmos']['l']:g}u  ng=1",
        f"ibp   vbp  vss  {current:g}u",
        f"xmbp  vbp  vbp  vdd  vdd  sg13_lv_pmos  w={stage['starve_pmos']['w']:g}u "
        f"l={stage['starve_pmos']['l']:g}u  ng=1",
        f"vin   in   0  pwl(0 0 20n 0 20.1n {supply:g} 60n {supply:g} 60.1n 0)",
        "xa    in   a    vbn  vbp  vdd  vdd  vss  stage_high",
        "xb    a    b    vbn  vbp  vss  vdd  vss  stage_low",
        "xc    b    c    vbn  vbp  vdd  vdd  vss  stage_high",
        ".control",
        "tran 10p 100n",
        f"meas tran a_fall when v(a)={supply / 2:g} fall=1",
        f"meas tran b_rise when v(b)={supply / 2:g} rise=1",
        f"meas tran a_rise when v(a)={supply / 2:g} rise=1",
        f"meas tran b_fall when v(b)={supply / 2:g} fall=1",
        "let delay = (b_rise - a_fall + b_fall - a_rise) / 2",
        "print delay",
        ".endc",
        ".end",
    ])


@pytest.mark.ngspice
def test_predicted_stage_delay_matches_a_transient(built, tmp_path):
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER, wiring=0.0)
    predicted = 1 / (10 * sizer.predict_sized(model, design).frequency[("tt", 1.2)])

    # The chain's bias is an ideal copy of the sized current
    found = spice.run(chain_deck(design, 1.2), tmp_path / "chain", ("delay",))
    assert found["delay"] == pytest.approx(predicted, rel=DELAY)
    assert math.isfinite(found["delay"])


def test_device_charge_matches_the_tables(built):
    # The stage tables' fitted device charge over V_trip against the gate and
    # drain capacitances of the device tables, a second calculation
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER)
    stage = design["sizing"]["ring_stage"]
    density = stage["starve_current_ua"] / stage["inv_nmos"]["w"]
    charge, swing = built.figures("tt", 1.2, density)
    from_tables = sizer.device_capacitance(model, stage) / stage["inv_nmos"]["w"]
    assert charge / swing == pytest.approx(from_tables, rel=0.15)


# ----------------------------------------------------------------------------
# Committed stage tables
# ----------------------------------------------------------------------------

def stored_table(folder, **changes):
    design = sizer.starting_sizes()
    record = {"key": {**stage_tables.key(design, tables.corners(LIMITS)), **changes},
              "stage": {}, "sheet": {}}
    stage_tables.table_path(folder).write_text(json.dumps(record))
    return design


def test_table_with_its_own_key_is_up_to_date(tmp_path):
    design = stored_table(tmp_path)
    assert not stage_tables.stale(tmp_path, design, tables.corners(LIMITS))


@pytest.mark.parametrize("changes", [{"generator": "0" * 16}, {"supplies": [1.2]}])
def test_table_of_another_generator_or_grid_is_stale(tmp_path, changes):
    design = stored_table(tmp_path, **changes)
    assert stage_tables.stale(tmp_path, design, tables.corners(LIMITS))
    with pytest.raises(stage_tables.StageError, match="rebuild it"):
        stage_tables.load(tmp_path, design, LIMITS)


def test_missing_table_is_stale_and_garbled_table_fails(tmp_path):
    design = sizer.starting_sizes()
    assert stage_tables.stale(tmp_path, design, tables.corners(LIMITS))
    stage_tables.table_path(tmp_path).write_text("{ garbled")
    with pytest.raises(stage_tables.StageError, match="cannot be read"):
        stage_tables.stale(tmp_path, design, tables.corners(LIMITS))


def test_committed_table_matches_the_generator_and_the_starting_sizes():
    # A clone checks files out with fresh times, so only the key can say
    # whether the committed table is current
    design = sizer.starting_sizes()
    assert not stage_tables.stale(ROOT / stage_tables.FOLDER, design, tables.corners(LIMITS))
