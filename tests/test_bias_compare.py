# ============================================================================
# test_bias_compare.py    extracted bias core against its schematic
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from titrate import bias_compare, netlist
from titrate.bias_compare import CompareError
from titrate.bias_loop import EN_AT
from titrate.kit import find_kit

ROOT      = Path(__file__).resolve().parents[1]
DESIGN    = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS    = ROOT / "signoff" / "wakeup_clock.limits.toml"
EXTRACTED = ROOT / "build" / "signoff" / "wakeup_clock" / "netlists" / "bias_core.spice"
CASES     = Path(__file__).parent / "cases"
FLAT      = CASES / "bias_compare_flat.spice"
CONTINUED = CASES / "bias_compare_continued.spice"
SUPPLY    = 1.2
NETS      = ("y", "pg")


def design():
    return netlist.load_design(DESIGN)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

FIGURES = {"i_ref": 4.3e-6, "time_ok": 42e-9, "overshoot": 3.9, "loop_current": 1.3e-6,
           "step_size": 1.2e-3}


def rows(schematic, extracted):
    return {row.figure: row for row in bias_compare.compare("tt", schematic, extracted)}


def test_equal_figures_pass():
    found = rows(FIGURES, dict(FIGURES))
    assert list(found) == [*bias_compare.FIGURES, *bias_compare.REPORTED]
    assert all(row.passed and row.difference == 0 for row in found.values())


@pytest.mark.parametrize("figure", bias_compare.FIGURES)
@pytest.mark.parametrize("share, passes", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_figure_just_either_side_of_tolerance(figure, share, passes):
    found = rows(FIGURES, {**FIGURES, figure: FIGURES[figure] * share})
    assert found[figure].difference == pytest.approx(100 * (share - 1), abs=1e-6)
    assert found[figure].passed is passes
    assert all(row.passed for name, row in found.items() if name != figure)


@pytest.mark.parametrize("share, passes", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_negative_figure_is_judged_against_its_size(share, passes):
    # An overdamped step reads a small negative overshoot
    schematic = {**FIGURES, "overshoot": -0.5}
    found = rows(schematic, {**schematic, "overshoot": -0.5 * share})
    assert found["overshoot"].passed is passes


@pytest.mark.parametrize("side", bias_compare.SIDES)
@pytest.mark.parametrize("figure", bias_compare.FIGURES)
@pytest.mark.parametrize("value", ["absent", None, math.nan, math.inf, -math.inf, "4.3e-6",
                                   True])
def test_missing_or_garbled_figure_fails(side, figure, value):
    broken = {key: entry for key, entry in FIGURES.items() if key != figure}
    if value != "absent":
        broken[figure] = value
    sides = (broken, FIGURES) if side == "schematic" else (FIGURES, broken)
    found = rows(*sides)
    assert not found[figure].passed
    assert side in found[figure].problem
    assert getattr(found[figure], side) is None
    problems = bias_compare.failures(found.values())
    assert len(problems) == 1 and problems[0].startswith(f"tt {figure}:")


@pytest.mark.parametrize("value", [13e-6, 0.0, -1.0, None, math.nan, "1.2", True])
def test_reported_figures_never_fail(value):
    extracted = {**FIGURES, "loop_current": value, "step_size": value}
    found = rows(FIGURES, extracted)
    assert bias_compare.failures(found.values()) == []
    assert [name for name, row in found.items() if not row.judged] == \
        list(bias_compare.REPORTED)


# ----------------------------------------------------------------------------
# Inner nets as ports
# ----------------------------------------------------------------------------

def test_nets_are_added_to_the_subckt_line():
    text = FLAT.read_text()
    exposed = bias_compare.expose(text, NETS)
    changed = [(old, new) for old, new in zip(text.splitlines(), exposed.splitlines())
               if old != new]
    assert changed == [(".subckt bias_core vbn vbp bias_en bias_ok vdd vss",
                        ".subckt bias_core vbn vbp bias_en bias_ok vdd vss y pg")]
    assert exposed.endswith("\n")


def test_nets_are_added_to_the_last_continuation_line():
    text = CONTINUED.read_text()
    exposed = bias_compare.expose(text, NETS)
    changed = [(old, new) for old, new in zip(text.splitlines(), exposed.splitlines())
               if old != new]
    assert changed == [("+ vdd vss", "+ vdd vss y pg")]


def test_schematic_of_the_design_is_exposed():
    text = netlist.bias_core(design())
    exposed = bias_compare.expose(text, NETS)
    assert ".subckt bias_core vbn vbp bias_en bias_ok vdd vss y pg" in exposed.splitlines()
    assert len(exposed.splitlines()) == len(text.splitlines())


@pytest.mark.signoff_output
def test_extracted_netlist_is_exposed():
    text = bias_compare.read_netlist(EXTRACTED)
    exposed = bias_compare.expose(text, NETS)
    assert ".subckt bias_core vbn vbp bias_en bias_ok vdd vss y pg" in exposed.splitlines()


def flat_with(old, new):
    text = FLAT.read_text()
    assert old in text
    return text.replace(old, new)


OTHER_CELL = (".ends bias_core\n\n"
              ".subckt bias_other a b\nxr a b rppd w=0.5u l=10u\n.ends bias_other\n")


@pytest.mark.parametrize("text, nets, match", [
    (flat_with(".ends bias_core\n", OTHER_CELL), NETS, "2 .subckt lines, a flat"),
    (flat_with(".ends bias_core\n", ".ends bias_core\n" + FLAT.read_text()), NETS,
     "2 .subckt lines for it"),
    (flat_with("bias_core vbn", "bias_other vbn"), NETS, "0 .subckt lines for it"),
    (flat_with("vdd vss\n", "vss vdd\n"), NETS, "ports are"),
    (flat_with("bias_ok vdd vss\n", "bias_ok vdd\n"), NETS, "ports are"),
    (FLAT.read_text(), ("y", "vbn"), "vbn is a port already"),
    (FLAT.read_text(), ("y", "yg"), "yg is not found"),
    (FLAT.read_text(), ("y", "xm1"), "xm1 is not found"),
])
def test_netlist_that_cannot_be_exposed_is_refused(text, nets, match):
    with pytest.raises(CompareError, match=match):
        bias_compare.expose(text, nets)


@pytest.mark.parametrize("name", ["no_such_netlist.spice", ""])
def test_netlist_that_cannot_be_read_is_refused(name):
    # An empty name is the cases folder itself
    with pytest.raises(CompareError, match="netlist not found|cannot be read"):
        bias_compare.read_netlist(CASES / name)


# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------

TIME   = np.arange(4001) * 0.1e-9
I_REF  = 4.3e-6
RAMP   = ((30.03e-9, 0.0), (31.23e-9, SUPPLY))


def start_up(edges=RAMP, i_ref=I_REF, settle=1.0, diode=None):
    times, levels = zip(*edges)
    bias_ok = np.interp(TIME, times, levels)

    # A drift over the last 100 ns moves the last 50 ns by half of it
    drift = 1 + np.clip((TIME - 300e-9) / 100e-9, 0, 1) * (settle - 1)
    current = np.where(TIME > EN_AT, i_ref, 0.0) * drift
    columns = {"bias_ok": bias_ok, "i_ref": current}
    if diode is not None:
        columns["i_diode"] = np.where(TIME > EN_AT, diode, 0.0)
    return columns


def startup_figures(**case):
    return bias_compare.startup_figures(TIME, start_up(**case), SUPPLY)


def test_time_ok_is_the_crossing_after_bias_en():
    # The ramp runs at 1 V/ns, so it crosses 0.6 V at 30.63 ns
    found = startup_figures()
    assert found["time_ok"] == pytest.approx(20.63e-9, abs=1e-12)
    assert found["i_ref"] == pytest.approx(I_REF, rel=1e-12)
    assert "i_diode" not in found


def test_diode_current_is_read_when_probed():
    found = startup_figures(diode=4.2e-6)
    assert found["i_diode"] == pytest.approx(4.2e-6, rel=1e-12)


@pytest.mark.parametrize("edges, match", [
    (((30e-9, 0), (31e-9, SUPPLY), (60e-9, SUPPLY), (61e-9, 0), (90e-9, 0), (91e-9, SUPPLY)),
     "rises 2 times and falls 1 times"),
    (((30e-9, 0), (31e-9, SUPPLY), (200e-9, SUPPLY), (201e-9, 0)),
     "rises 1 times and falls 1 times"),
    (((0, 0), (400e-9, 0)), "rises 0 times"),
    (((0, SUPPLY), (400e-9, SUPPLY)), "rises 0 times"),
    (((5e-9, 0), (6e-9, SUPPLY)), "before bias_en"),
])
def test_bias_ok_other_than_one_rise_after_bias_en_fails(edges, match):
    with pytest.raises(CompareError, match=match):
        startup_figures(edges=edges)


@pytest.mark.parametrize("settle", [1.019, 0.981])
def test_i_ref_just_settled_is_read(settle):
    assert startup_figures(settle=settle)["i_ref"] > 0


@pytest.mark.parametrize("settle", [1.021, 0.979])
def test_i_ref_still_moving_fails(settle):
    with pytest.raises(CompareError, match="I_ref still moves"):
        startup_figures(settle=settle)


@pytest.mark.parametrize("i_ref", [-I_REF, 0.0])
def test_i_ref_not_positive_fails(i_ref):
    with pytest.raises(CompareError, match="I_ref is .* it must be positive"):
        startup_figures(i_ref=i_ref)


def test_diode_current_not_positive_fails():
    with pytest.raises(CompareError, match="diode's device current .* must be positive"):
        startup_figures(diode=-4.2e-6)


def test_short_run_fails():
    short = TIME < 150e-9
    columns = {name: value[short] for name, value in start_up().items()}
    with pytest.raises(CompareError, match="too soon"):
        bias_compare.startup_figures(TIME[short], columns, SUPPLY)


# ----------------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------------

STEP_TIME = np.arange(52001) * bias_compare.STEP_TIME
NATURAL   = 2 * math.pi * 20e6
LEVEL     = 0.35
LOOP      = 1.3e-6


def formula(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def step_wave(damping=0.59, size=1.2e-3, wobble=0.0):
    after = STEP_TIME - bias_compare.STEP_AT
    damped = NATURAL * math.sqrt(1 - damping ** 2)
    response = 1 - (np.exp(-damping * NATURAL * after) / math.sqrt(1 - damping ** 2)
                    * np.sin(damped * after + math.acos(damping)))
    vy = LEVEL + size * np.where(after > 0, response, 0.0)

    # Two whole periods of a sine fill the quiet span, so its mean is the level
    before = STEP_TIME < bias_compare.STEP_AT
    vy[before] += wobble * abs(size) * np.sin(2 * math.pi * STEP_TIME[before] / 5e-9)
    return vy


def step_result(vy, loop=LOOP):
    return bias_compare.step_result(STEP_TIME, vy, bias_compare.STEP_SHARE * loop, loop)


@pytest.mark.parametrize("damping", [0.59, 0.3])
@pytest.mark.parametrize("size", [1.2e-3, -1.2e-3])
def test_overshoot_of_second_order_step(damping, size):
    found = step_result(step_wave(damping, size))
    assert found["overshoot"] == pytest.approx(formula(damping), abs=0.2)
    assert found["step_size"] == pytest.approx(size, rel=1e-6)
    assert found["loop_current"] == LOOP
    assert found["step_current"] == pytest.approx(0.01 * LOOP)


def test_ten_percent_damping_reads_ten_percent():
    damping = math.log(10) / math.sqrt(math.pi ** 2 + math.log(10) ** 2)
    assert formula(damping) == pytest.approx(10)
    assert step_result(step_wave(damping))["overshoot"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("size", [1.2e-3, -1.2e-3])
def test_v_y_just_quiet_before_the_step_is_read(size):
    assert math.isfinite(step_result(step_wave(size=size, wobble=0.0099))["overshoot"])


@pytest.mark.parametrize("size", [1.2e-3, -1.2e-3])
def test_v_y_moving_before_the_step_fails(size):
    with pytest.raises(CompareError, match="before the step"):
        step_result(step_wave(size=size, wobble=0.0101))


def test_v_y_that_never_steps_fails():
    with pytest.raises(CompareError, match="v\\(y\\) step"):
        step_result(step_wave(size=0.0))


@pytest.mark.parametrize("loop", [0.0, -LOOP, math.nan])
def test_loop_current_not_positive_fails(loop):
    with pytest.raises(CompareError, match="must be positive"):
        step_result(step_wave(), loop)


# ----------------------------------------------------------------------------
# Corners and command line
# ----------------------------------------------------------------------------

def test_corners_are_found_in_the_limits_file():
    where = bias_compare.corner_points(["ff_hot", "tt"], LIMITS)
    assert [point.corner.name for point in where] == ["ff_hot", "tt"]
    assert all(point.supply == SUPPLY and point.seed == 0 for point in where)


def test_unknown_corner_fails():
    with pytest.raises(CompareError, match="no corner nominal"):
        bias_compare.corner_points(["tt", "nominal"], LIMITS)


def test_garbled_limits_file_fails():
    with pytest.raises(CompareError):
        bias_compare.corner_points(["tt"], CASES / "limits_garbled.toml")


def test_command_line_is_read():
    arguments = bias_compare.parser().parse_args(["a.spice", "b.spice", "--corners",
                                                  "tt, ff_hot", "--workers", "3"])
    assert arguments.corners == ["tt", "ff_hot"]
    assert arguments.workers == 3
    defaults = bias_compare.parser().parse_args(["a.spice", "b.spice"])
    assert defaults.corners == list(bias_compare.CORNERS)


@pytest.mark.parametrize("option, value", [("--corners", "tt,,ff_hot"), ("--corners", "tt,"),
                                           ("--corners", "tt,tt"), ("--workers", "0"),
                                           ("--workers", "two")])
def test_bad_command_line_is_refused(option, value):
    with pytest.raises(SystemExit) as stopped:
        bias_compare.parser().parse_args(["a.spice", "b.spice", option, value])
    assert stopped.value.code == 2


def test_missing_netlist_stops_the_command(tmp_path, capsys):
    missing = str(tmp_path / "bias_core.spice")
    assert bias_compare.main([missing, missing, "--folder", str(tmp_path)]) == 1
    assert "netlist not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Schematic at tt
# ----------------------------------------------------------------------------

# The extracted core will hold no reference devices once its layout is
# redrawn, so both sides run beside the schematic banks of the bench's ring.
@pytest.mark.parametrize("side", ["schematic", "trimmed"])
def test_both_sides_run_beside_the_ring_banks(side):
    text = netlist.bias_core(design()) if side == "schematic" else FLAT.read_text()
    point = bias_compare.corner_points(["tt"], LIMITS)[0]
    kit = find_kit()
    decks = (bias_compare.startup_deck(text, point, kit, design(), probe=True),
             bias_compare.step_deck(text, point, kit, design()))
    for deck in decks:
        lines = [line.split() for line in deck.splitlines() if line.startswith("x")]
        instances = [words[-1] for words in lines]
        assert (instances.count("ring"), instances.count("nmos_bank")) == (1, 1)
        assert [words[0] for words in lines if words[0].startswith("xdn")] == ["xdn0", "xdn1"]
    assert "let i_diode = @n.xring.xnb.xdn0.nsg13_lv_nmos[ids] + " \
           "@n.xring.xnb.xdn1.nsg13_lv_nmos[ids]" in decks[0]


@pytest.mark.ngspice
def test_copy_diode_reads_the_diode_current(tmp_path):
    point = bias_compare.corner_points(["tt"], LIMITS)[0]
    found = bias_compare.measure(netlist.bias_core(design()), "schematic", point, design(),
                                 tmp_path, probe=True)
    assert found.error == ""
    figures = found.figures
    assert figures["i_ref"] == pytest.approx(figures["i_diode"], rel=0.01)
    assert 10e-9 < figures["time_ok"] < 2e-6
    assert math.isfinite(figures["overshoot"])
    assert bias_compare.failures(bias_compare.compare("tt", figures, figures)) == []


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_cells_show_units_difference_and_verdict():
    found = rows(FIGURES, {**FIGURES, "time_ok": 51e-9})
    assert bias_compare.cells(found["time_ok"]) == ["tt", "time_ok (ns)", "42.000", "51.000",
                                                    "+21.43", "fail"]
    assert bias_compare.cells(found["step_size"])[-1] == "reported"


def test_difference_from_a_zero_figure_fails_and_prints_short():
    found = rows({**FIGURES, "overshoot": 0.0}, {**FIGURES, "overshoot": 0.0116})
    assert found["overshoot"].difference == math.inf
    assert not found["overshoot"].passed
    found = rows({**FIGURES, "overshoot": 1e-15}, {**FIGURES, "overshoot": 0.0116})
    assert bias_compare.cells(found["overshoot"])[4] == "+1.16e+15"


def test_markdown_table_has_one_line_a_row():
    table = bias_compare.markdown_table(list(rows(FIGURES, FIGURES).values()), "make it")
    lines = table.splitlines()
    assert "`make it`" in lines[0]
    assert lines[2].startswith("| Corner | Figure |")
    assert len([line for line in lines if line.startswith("| tt |")]) == 5
