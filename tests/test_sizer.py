# ============================================================================
# test_sizer.py    sizer rows, sized files, stage delay and the stage tables
# ============================================================================

import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from titrate import macro_bench, mismatch, netlist, sizer, spice, stage_tables, tables, target
from titrate.kit import find_kit
from titrate.sizer import Row, SizerError, Units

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


@pytest.mark.parametrize("value, holds", [(2.19, True), (2.2, True), (2.21, False)])
def test_spread_row_just_inside_and_outside(value, holds):
    assert Row("spread", value, sizer.SPREAD_MAX).holds is holds


def test_bias_core_scales_with_the_reference_current():
    start = sizer.starting_sizes()
    widest = max(start["sizing"]["bias"][name]["w"] for name in sizer.SCALED)
    assert sizer.widest(start, 5.0) == pytest.approx(widest)
    assert sizer.widest(start, 10.0) == pytest.approx(2 * widest)


@pytest.mark.parametrize("value, holds", [(9.99, True), (10.0, True), (10.01, False)])
def test_bias_width_row_just_inside_and_outside(value, holds):
    assert Row("bias width", value, tables.WIDTHS[-1]).holds is holds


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
    stage, bias = design["sizing"]["ring_stage"], design["sizing"]["bias"]
    assert bias["diode"] == bias["mirror_nmos"] == stage["starve_nmos"]
    assert bias["mirror_pmos"] == stage["starve_pmos"]
    assert stage["starve_nmos"]["units"] >= 2 and stage["starve_pmos"]["units"] >= 2
    assert bias["r_bias"]["l"] == bias["r_vt"]["l"]
    assert design["prediction"]["spread_pct"] <= sizer.SPREAD_MAX

    # Measured on its own sizes, not taken as given
    assert design["sensitivity"]["rounds"] >= 2


def test_sized_file_without_route_fails():
    with pytest.raises(SizerError, match="sizing.ring_stage.route_ff must be a number"):
        sizer.load_sized(CASES / "sized_no_route.toml")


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
    folder = tmp_path_factory.mktemp("baseline")
    out = folder / "rerun.sized.toml"
    sizer.size(DESIGN, out, LIMITS, tables.workers_default(), progress=lambda line: None,
               folder=folder / "sensitivity")
    return out


@pytest.mark.ngspice
def test_sizer_rerun_matches_the_committed_file(baseline):
    rerun = baseline.read_text().splitlines()
    committed = SIZED.read_text().splitlines()

    # Only the header's file name differs
    assert rerun[4:] == committed[4:]


@pytest.fixture(scope="module")
def eighty(built):
    with pytest.raises(SizerError) as error:
        sizer.size(ROOT / "designs" / "wakeup_80mhz.toml", "/nonexistent/out.toml", LIMITS,
                   tables.workers_default(), progress=lambda line: None)
    return str(error.value)


@pytest.mark.ngspice
def test_unreachable_target_names_the_binding_row(eighty):
    assert "cannot be met" in eighty
    assert re.search(r"\d+\.\d MHz is the nearest typical frequency, bound by \w", eighty)
    assert not BARE.search(eighty)


@pytest.mark.ngspice
def test_unreachable_target_gives_its_bounds_in_units(eighty):
    bounds = re.findall(r"([a-z_ ]+) \(([\d.]+) (\S+) against ([\d.]+) (\S+)\)",
                        eighty.split("bound by")[1])
    assert bounds
    for name, _, unit, _, limit_unit in bounds:
        assert unit == limit_unit == sizer.SHOWN[name.split()[0].split("_")[0]][0]


@pytest.mark.parametrize("kind, value, limit, text", [
    ("sleep",      19.0e-9,  19.0e-9,  "sleep (19 nA against 19 nA)"),
    ("headroom",   0.049,    0.05,     "headroom (49 mV against 50 mV)"),
    ("ready",      1.2e-6,   1e-6,     "ready (1.2 us against 1 us)"),
    ("edge",       0.51e-9,  0.5e-9,   "edge (0.51 ns against 0.5 ns)"),
    ("supply",     81e-6,    80e-6,    "supply (81 uA against 80 uA)"),
    ("freq_typ low", 35e6,   36.4e6,   "freq_typ low (35 MHz against 36.4 MHz)"),
    ("drift ss_cold", 5.2,   5.0,      "drift ss_cold (5.2 % against 5 %)"),
    ("density high", 10.5,   10.0,     "density high (10.5 uA/um against 10 uA/um)"),
    ("spread",     2.3,      2.2,      "spread (2.3 % against 2.2 %)"),
    ("bias width", 10.2,     10.0,     "bias width (10.2 um against 10 um)"),
])
def test_rows_are_shown_in_their_units(kind, value, limit, text):
    assert sizer.shown(Row(kind, value, limit)) == text


# ----------------------------------------------------------------------------
# Target fields
# ----------------------------------------------------------------------------

def stored():
    """The committed design's sensitivities, which the tests of the fields take as given."""
    return sizer.stored_sensitivity(sizer.load_sized(SIZED), SIZED)


def sized(case, folder):
    out = Path(folder) / case.replace(".toml", ".sized.toml")
    sizer.size(CASES / case, out, LIMITS, tables.workers_default(),
               progress=lambda line: None, sensitivity=stored())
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
    def figures(self, corner, supply, density, plan):
        assert supply in stage_tables.SUPPLIES
        assert plan == (3.0, 1.0)
        return supply * 1e-15, supply / 2, -supply / 4


@pytest.mark.parametrize("supply", [1.08, 1.1, 1.2, 1.26, 1.32])
def test_stage_figures_follow_the_supply(supply):
    charge, swing, internal = sizer.stage_figures(LinearStage(), "tt", supply, 5.0, (3.0, 1.0))
    assert charge == pytest.approx(supply * 1e-15)
    assert swing == pytest.approx(supply / 2)
    assert internal == pytest.approx(-supply / 4)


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
def test_load_sizes_the_driver(built, tmp_path):
    light = netlist.load_design(SIZED)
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
def test_supply_range_reaches_the_rows(built, tmp_path):
    # The resistors set the current at tt and the typical supply, and the
    # drift and headroom rows move with the range
    low = netlist.load_design(SIZED)
    raised = sized("field_supply_raised.toml", tmp_path)
    assert raised["sizing"]["bias"]["r_bias"]["l"] > low["sizing"]["bias"]["r_bias"]["l"]
    assert raised["prediction"]["drift_ss_cold_pct"] < low["prediction"]["drift_ss_cold_pct"]
    assert raised["prediction"]["headroom_v"] > low["prediction"]["headroom_v"]


@pytest.mark.ngspice
def test_sleep_field_binds_the_sizes(built, tmp_path):
    # The 40 MHz design sits on its drift row at ss_cold, so a sleep current
    # that needs a narrower inverter cannot be met, and sleep binds
    message = refusal("field_sleep_tight.toml", tmp_path)
    assert "cannot be met" in message
    assert re.search(r"sleep \([\d.]+ nA against 13\.06 nA\)", message.split("bound by")[1])
    assert not BARE.search(message)


@pytest.mark.ngspice
def test_sixty_megahertz_is_met(built, tmp_path):
    design = sized("field_frequency_60mhz.toml", tmp_path)
    predicted = design["prediction"]
    assert predicted["freq_typ_low_mhz"] == pytest.approx(60.0, rel=1e-3)
    assert predicted["spread_pct"] <= sizer.SPREAD_MAX
    assert design["check"]["sleep_na"] <= 20.0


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
               progress=lambda line: None, sensitivity=stored())
    design = sizer.load_sized(out)
    assert out.read_text().splitlines()[3] == \
        f"# Written by `titrate size {CASES / 'field_frequency_30mhz.toml'}`; edit the " \
        f"target file and run it again instead."
    assert sizer.stored_sensitivity(design) == stored()
    assert design["sensitivity"]["rounds"] == 0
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
# Mirror units
# ----------------------------------------------------------------------------

def test_units_of_the_family_carry_their_current_per_square():
    units = sizer.plan_units(4.0, (3.0, 1.0, 1))
    assert units.nmos == pytest.approx((4.0 * 3.0 / (8.0 * 2), 3.0))
    assert units.pmos == pytest.approx((3 * 4.0 * 1.0 / (8.0 * 2), 1.0))
    assert units.down == units.up == units.stage == 1.0


def test_more_bias_units_share_the_reference_among_more_devices():
    units = sizer.plan_units(4.0, (2.0, 1.0, 2))
    assert (units.stage_nmos, units.stage_pmos) == (2, 2)
    assert (units.diode, units.mirror_nmos, units.mirror_pmos) == (4, 4, 4)
    assert units.down == units.up == units.stage == pytest.approx(0.5)
    assert units.nmos == sizer.plan_units(4.0, (2.0, 1.0, 1)).nmos


def test_halved_stage_units_halve_the_pull_down_alone():
    units = Units((0.75, 3.0), (0.75, 1.0), stage_nmos=1)
    assert units.down == pytest.approx(0.5)
    assert units.up == pytest.approx(1.0)
    assert units.stage == pytest.approx(2 / 3)
    assert Units((0.75, 3.0), (0.75, 1.0), mirror_pmos=4).up == pytest.approx(0.5)


@pytest.mark.parametrize("current, inside", [(2.4, True), (2.39, False)])
def test_plan_of_short_units_just_inside_and_outside_the_tables(current, inside):
    # An nmos unit 2 um long carries its share of current at 0.3 um, the
    # narrowest width of the tables, at 2.4 uA over two units
    assert ((2.0, 1.0, 1) in sizer.plans(current)) is inside
    assert (3.0, 1.0, 1) in sizer.plans(current)


def test_plans_run_from_fewest_bias_units_and_least_gate_area():
    found = sizer.plans(4.0)
    assert len(found) == len(sizer.PLANS)
    keys = [(plan[2], sizer.plan_units(4.0, plan).area()) for plan in found]
    assert keys == sorted(keys)
    assert all(length in tables.LENGTHS for plan in found for length in plan[:2])
    assert {plan[:2] for plan in found} == set(stage_tables.PLANS)


class SpreadSearch:
    """Spreads by plan at every point, for the ranking of plans."""
    def __init__(self, spreads):
        self.spreads = spreads

    def evaluate(self, vector, plan, spread=True):
        if plan not in self.spreads:
            return None, None
        return sizer.Prediction({}, (1.08, 1.2, 1.32), spread=self.spreads[plan]), []


@pytest.mark.parametrize("first, second", [(2.0, 2.1), (2.1, 2.0)])
def test_plans_that_hold_the_spread_come_first_by_area(first, second):
    vector = sizer.unscaled({"current_ua": 4.0, "width": 1.0, "plate": 2.0, "ratio": 1.0})
    found = sizer.plans(4.0)
    spreads = {plan: 3.0 for plan in found}
    spreads[found[3]], spreads[found[5]] = first, second
    ranked = sizer.ranked_plans(SpreadSearch(spreads), vector)
    assert ranked[:2] == [found[3], found[5]]
    assert len(ranked) == len(found)


@pytest.mark.parametrize("first, second", [(2.5, 2.4), (2.4, 2.5)])
def test_plans_that_miss_the_spread_follow_by_spread(first, second):
    vector = sizer.unscaled({"current_ua": 4.0, "width": 1.0, "plate": 2.0, "ratio": 1.0})
    found = sizer.plans(4.0)
    spreads = {found[0]: first, found[1]: second}
    ranked = sizer.ranked_plans(SpreadSearch(spreads), vector)
    assert ranked == sorted(found[:2], key=spreads.get)


# ----------------------------------------------------------------------------
# Internal node
# ----------------------------------------------------------------------------

def test_route_against_a_hand_calculation():
    # 5 um of a 0.16 um line: 0.8 um2 at 35 aF/um2 and 10 um of edge at 40 aF/um
    area, edge = sizer.extraction_figures(CASES / "extract_typical.tech")
    assert (area, edge) == (35.0, 40.0)
    route = sizer.route_capacitance(CASES / "extract_typical.tech")
    assert route == pytest.approx((0.8 * 35.0 + 10 * 40.0) * 1e-18)
    assert sizer.route_capacitance(CASES / "extract_typical.tech", length=2.5) == \
        pytest.approx(route / 2)


def test_kit_route_lies_under_half_a_femtofarad():
    assert 0.3e-15 < sizer.route_capacitance() < 0.5e-15


@pytest.mark.parametrize("case, words", [
    ("extract_no_units.tech",     "no line 'units microns'"),
    ("extract_garbled.tech",      "line 5 'defaultareacap     allm1 metal1 thirty-five' "
                                  "cannot be read"),
    ("extract_twice.tech",        "line 7: defaultperimeter of metal1 is given twice"),
    ("extract_no_perimeter.tech", "no defaultperimeter line for metal1"),
    ("extract_absent.tech",       "extraction rules of the kit not found"),
])
def test_bad_extraction_rules_fail(case, words):
    with pytest.raises(SizerError) as error:
        sizer.extraction_figures(CASES / case)
    assert words in str(error.value)


# The design review's run: 3 fF on each stage's internal node moved the
# frequency at tt by 8.6 % and widened the drift at tt by 1.2 points, from
# 5.5 to 6.7 %, on a design with large units
REVIEW_RISE  = 8.6
REVIEW_DRIFT = 1.2


def test_internal_node_capacitance_moves_frequency_and_drift_as_the_review_saw(built):
    design = sizer.load_sized(SIZED)
    route = design["sizing"]["ring_stage"]["route_ff"] * 1e-15
    found = []
    for extra in (0.0, 3e-15):
        model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER,
                            driver=design["sizing"]["driver"], route=route + extra)
        found.append(sizer.predict_sized(model, design, spread=False))
    rise = 100 * (found[1].frequency[("tt", 1.2)] / found[0].frequency[("tt", 1.2)] - 1)
    wider = abs(found[1].drift("tt")) - abs(found[0].drift("tt"))
    assert 0.5 * REVIEW_RISE < rise < 1.5 * REVIEW_RISE
    assert 0.5 * REVIEW_DRIFT < wider < 2 * REVIEW_DRIFT


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_spread_reads_the_mismatch_model_at_tt_and_the_typical_supply(built, monkeypatch):
    seen = []

    def stub(design, nmos, pmos, corner, supply, reference, sensitivity):
        seen.append((nmos.process, pmos.process, corner.name, supply, reference, sensitivity))
        return mismatch.Spread(corner.name, supply, 1.7, (), sensitivity)
    monkeypatch.setattr(mismatch, "predict", stub)
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER, route=0.0)
    assert model.spread(design, 4e-6) == 1.7
    measured = mismatch.Sensitivity(0.6, 0.5, -0.7, -0.4)
    model.sensitivity = measured
    assert model.spread(design, 4e-6) == 1.7
    assert seen == [("tt", "tt", "tt", 1.2, 4e-6, None), ("tt", "tt", "tt", 1.2, 4e-6, measured)]


def test_spread_that_cannot_be_predicted_fails(built, monkeypatch):
    def stub(*args, **kwargs):
        raise mismatch.MismatchError("a kit file is garbled")
    monkeypatch.setattr(mismatch, "predict", stub)
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER, route=0.0)
    with pytest.raises(SizerError, match="spread: a kit file is garbled"):
        model.spread(design, 4e-6)


# ----------------------------------------------------------------------------
# Measured sensitivity
# ----------------------------------------------------------------------------

MEASURED = mismatch.Sensitivity(0.6, 0.5, -0.7, -0.4)


@pytest.mark.parametrize("case, words", [
    ("sized_no_sensitivity.toml",      "no [sensitivity] table"),
    ("sized_sensitivity_garbled.toml", "sensitivity pull_down must lie between 0 and 2, "
                                       "got '0.6074'"),
])
def test_sized_file_without_a_readable_sensitivity_fails(case, words):
    with pytest.raises(SizerError) as error:
        sizer.load_sized(CASES / case)
    assert str(error.value).startswith(f"{CASES / case}: ")
    assert words in str(error.value)


@pytest.mark.parametrize("name, value, words", [
    ("pull_up",       None,   "sensitivity.pull_up is missing"),
    ("rounds",        None,   "sensitivity.rounds is missing"),
    ("pull_down",     2.01,   "sensitivity pull_down must lie between 0 and 2, got 2.01"),
    ("inverter_nmos", -20.01, "sensitivity inverter_nmos must lie between -20 and 20"),
    ("inverter_pmos", True,   "sensitivity inverter_pmos must lie between -20 and 20"),
    ("rounds",        -1,     "sensitivity.rounds must be a whole number at or above zero"),
    ("rounds",        1.0,    "sensitivity.rounds must be a whole number at or above zero"),
    ("spread_pct",    2.0,    "sensitivity.spread_pct is not a field of the table"),
])
def test_garbled_sensitivity_table_fails(name, value, words):
    design = sizer.load_sized(SIZED)
    if value is None:
        del design["sensitivity"][name]
    else:
        design["sensitivity"][name] = value
    with pytest.raises(SizerError) as error:
        sizer.stored_sensitivity(design, "x.sized.toml")
    assert str(error.value).startswith(f"x.sized.toml: {words}")


def test_sensitivity_that_is_no_table_fails():
    design = sizer.load_sized(SIZED)
    design["sensitivity"] = 0.6
    with pytest.raises(SizerError, match=r"no \[sensitivity\] table"):
        sizer.stored_sensitivity(design)


@pytest.mark.parametrize("rounds, comment", [
    (2, "# Measured by ngspice on these sizes at tt and 1.2 V, per unit of ln I of the"),
    (0, "# Taken as given, not measured on these sizes"),
])
def test_written_sensitivity_reads_back(tmp_path, rounds, comment):
    design = sizer.load_sized(SIZED)
    measured = mismatch.Sensitivity(0.60744, 0.49613, -0.67583, -0.40671)
    path = sizer.write(design, tmp_path / "x.sized.toml", "titrate size x.toml", None, [],
                       (), measured, rounds)
    found = sizer.load_sized(path)
    assert sizer.stored_sensitivity(found) == mismatch.Sensitivity(0.6074, 0.4961, -0.6758,
                                                                    -0.4067)
    assert found["sensitivity"]["rounds"] == rounds
    assert comment in path.read_text().splitlines()


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", sizer.SENSITIVITY_KEYS)
def test_sensitivity_moved_just_past_its_tolerance_fails(name, sign):
    limit = sizer.SETTLED[name]
    near = dataclasses.replace(MEASURED, **{name: getattr(MEASURED, name) + sign * 0.99 * limit})
    far = dataclasses.replace(MEASURED, **{name: getattr(MEASURED, name) + sign * 1.01 * limit})
    assert sizer.moved(MEASURED, near) == []
    sizer.compare_sensitivity(MEASURED, near)
    assert [entry[0] for entry in sizer.moved(MEASURED, far)] == [name]
    with pytest.raises(SizerError, match=rf"^x.sized.toml: the measured sensitivities differ "
                                         rf"from the stored ones, {name} from "):
        sizer.compare_sensitivity(MEASURED, far, "x.sized.toml")


def test_sensitivity_that_is_not_a_number_has_moved():
    broken = dataclasses.replace(MEASURED, pull_up=math.nan)
    assert [entry[0] for entry in sizer.moved(MEASURED, broken)] == ["pull_up"]


class Rounds:
    """Sizing rounds whose measured sensitivities and spreads are set in advance."""
    def __init__(self, measured, spreads):
        self.measured, self.spreads = list(measured), list(spreads)
        self.used = []

    def size(self, sensitivity):
        self.used.append(sensitivity)
        return {"round": len(self.used)}

    def measure(self, sized, count):
        assert sized["round"] == count
        return self.measured[count - 1]

    def spread(self, sized, sensitivity):
        assert sensitivity is self.measured[sized["round"] - 1]
        return self.spreads[sized["round"] - 1]

    def settle(self, rounds):
        return sizer.settle(self.size, self.measure, self.spread, rounds, lambda line: None,
                            "x.toml")


def drifting(*values):
    return [dataclasses.replace(MEASURED, pull_down=value) for value in values]


def test_rounds_settle_in_their_last_round():
    rounds = Rounds(drifting(0.5, 0.55, 0.6, 0.61), [2.0] * 4)
    found = rounds.settle(4)
    assert (found.rounds, found.sized, found.spread) == (4, {"round": 4}, 2.0)
    assert found.sensitivity is rounds.measured[3]

    # Each round stands on the one before, the first on the stage model
    assert rounds.used == [None, *rounds.measured[:3]]


def test_rounds_one_past_their_count_fail():
    measured = drifting(0.5, 0.55, 0.6, 0.65, 0.66)
    with pytest.raises(SizerError) as error:
        Rounds(measured, [2.0] * 5).settle(4)
    assert str(error.value) == (
        "x.toml: no sizes settled in 4 rounds: the last measured 0.650 and 0.500, inverters "
        "-0.70 and -0.40 per V, the spread predicted on them is 2.00 % against 2.2 % and "
        "they moved since the round before, pull_down from 0.600 to 0.650 (tolerance 0.02)")
    assert Rounds(measured, [2.0] * 5).settle(5).rounds == 5


@pytest.mark.parametrize("spread, settles", [(2.2, True), (2.21, False)])
def test_spread_on_measured_sensitivities_just_inside_and_outside(spread, settles):
    rounds = Rounds([MEASURED, MEASURED], [spread, spread])
    if settles:
        assert rounds.settle(2).rounds == 2
    else:
        with pytest.raises(SizerError, match=r"in 2 rounds: .* the spread predicted on them "
                                             r"is 2\.21 % against 2\.2 %$"):
            rounds.settle(2)


def test_one_round_on_the_stage_model_never_settles():
    with pytest.raises(SizerError, match="and the round stood on the stage model$"):
        Rounds([MEASURED], [2.0]).settle(1)


@pytest.mark.parametrize("count", [0, -1, 1.0, True, "2"])
def test_bad_round_count_fails_before_a_round(count):
    rounds = Rounds([MEASURED], [2.0])
    with pytest.raises(SizerError, match="^x.toml: rounds must be a whole number of 1 or more"):
        rounds.settle(count)
    assert rounds.used == []


def test_given_sensitivity_out_of_range_is_refused_before_a_sweep(unswept, tmp_path):
    with pytest.raises(SizerError) as error:
        sizer.size(DESIGN, tmp_path / "out.toml", LIMITS, progress=lambda line: None,
                   sensitivity=mismatch.Sensitivity(0.6, 2.01))
    assert str(error.value).startswith(f"{DESIGN}: sensitivity pull_up must lie between 0 "
                                       f"and 2")


def tried(plan, supply, held):
    prediction = sizer.Prediction({}, (1.08, 1.2, 1.32), supply={("tt", 1.2): supply})
    return sizer.Tried(plan, np.zeros(3), prediction, [], held)


@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_plan_that_holds_in_both_orders(order):
    low = tried((3.0, 1.0, 1), 23e-6, True)
    high = tried((3.0, 1.0, 2), 33e-6, True)
    missed = tried((2.0, 1.0, 1), 20e-6, False)
    assert sizer.cheapest([low, high, missed][::order], 1.2) is low
    assert sizer.cheapest([missed], 1.2) is None


@pytest.mark.ngspice
def test_committed_sensitivities_match_a_fresh_measurement(built, tmp_path):
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER,
                        driver=design["sizing"]["driver"],
                        route=design["sizing"]["ring_stage"]["route_ff"] * 1e-15)
    measured = sizer.measure(model, design, tmp_path, tables.workers_default())
    sizer.compare_sensitivity(stored(), measured, SIZED)

    # The committed spread is predicted on the stored sensitivities
    assert sizer.spread_with(model, design, stored()) == \
        pytest.approx(design["prediction"]["spread_pct"], abs=1e-3)


# ----------------------------------------------------------------------------
# Stage delay against ngspice
# ----------------------------------------------------------------------------

def starving_units(stage, names):
    """Each named stage's starving units on its np_NAME and nn_NAME, as the banks hold them."""
    nmos, pmos = stage["starve_nmos"], stage["starve_pmos"]
    return [
        *(f"xmps_{name}{unit}  np_{name}  vbp  vdd  vdd  sg13_lv_pmos  w={pmos['w']:g}u "
          f"l={pmos['l']:g}u  ng=1" for name in names for unit in range(pmos["units"])),
        *(f"xmns_{name}{unit}  nn_{name}  vbn  vss  vss  sg13_lv_nmos  w={nmos['w']:g}u "
          f"l={nmos['l']:g}u  ng=1" for name in names for unit in range(nmos["units"])),
    ]


def chain_deck(design, supply):
    # A driver stage gives the device under test a ring-like input edge, and
    # a load stage gives it the next stage's gate. The reset devices are held
    # off, the low one with rst at vss and the high one with rst at vdd.
    kit = find_kit()
    stage = design["sizing"]["ring_stage"]
    current = stage["starve_current_ua"]
    nmos, pmos = stage["starve_nmos"], stage["starve_pmos"]
    return "\n".join([
        "* stage delay of the sized design",
        *kit.corner_lines("tt"),
        ".temp 27",
        netlist.ring_stage(design, "low", "stage_low"),
        netlist.ring_stage(design, "high", "stage_high"),
        f"vdd   vdd  0  {supply:g}",
        "vss   vss  0  0",
        f"ibn   vdd  vbn  {current:g}u",
        *(f"xmbn{unit}  vbn  vbn  vss  vss  sg13_lv_nmos  w={nmos['w']:g}u l={nmos['l']:g}u  ng=1"
          for unit in range(nmos["units"])),
        f"ibp   vbp  vss  {current:g}u",
        *(f"xmbp{unit}  vbp  vbp  vdd  vdd  sg13_lv_pmos  w={pmos['w']:g}u l={pmos['l']:g}u  ng=1"
          for unit in range(pmos["units"])),
        f"vin   in   0  pwl(0 0 20n 0 20.1n {supply:g} 60n {supply:g} 60.1n 0)",
        "xa    in   a    np_a  nn_a  vdd  vdd  vss  stage_high",
        "xb    a    b    np_b  nn_b  vss  vdd  vss  stage_low",
        "xc    b    c    np_c  nn_c  vdd  vdd  vss  stage_high",
        *starving_units(stage, "abc"),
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
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER, wiring=0.0, route=0.0)
    predicted = 1 / (10 * sizer.predict_sized(model, design).frequency[("tt", 1.2)])

    # The chain's bias is an ideal copy of the sized current
    found = spice.run(chain_deck(design, 1.2), tmp_path / "chain", ("delay",))
    assert found["delay"] == pytest.approx(predicted, rel=DELAY)
    assert math.isfinite(found["delay"])


def test_device_charge_matches_the_tables(built):
    # The stage tables' fitted device charge over V_trip against the gate and
    # drain capacitances of the device tables, a second calculation, for the
    # plan of the shortest units, whose internal nodes share least charge
    design = sizer.load_sized(SIZED)
    model = sizer.Model(design, built, LIMITS, ROOT / tables.FOLDER)
    stage = design["sizing"]["ring_stage"]
    density = stage["starve_current_ua"] / stage["inv_nmos"]["w"]
    charge, swing, _ = built.figures("tt", 1.2, density, stage_tables.PLANS[0])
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


def test_internal_capacitance_sits_in_every_stage_cell():
    cells = {name: f".subckt {name} a b\n.ends {name}\n" for name in stage_tables.STAGES}
    found = stage_tables.with_internal(dict(cells), 3e-15)
    for name in stage_tables.STAGES:
        assert found[name] == (f".subckt {name} a b\ncin  nn  vss  3f\ncip  np  vss  3f\n"
                               f".ends {name}\n")
    assert stage_tables.with_internal(dict(cells), 0.0) == cells


def test_stage_cell_without_its_end_fails():
    cells = {name: f".subckt {name} a b\n.ends {name}\n" for name in stage_tables.STAGES}
    cells["ring_stage_high"] = ".subckt ring_stage_high a b\n"
    with pytest.raises(stage_tables.StageError, match="ring_stage_high cell has no line"):
        stage_tables.with_internal(cells, 3e-15)


# The ring's banks hold the reference diode and the nmos-to-pmos mirror, so
# the fixed source of the stage tables must add none of its own, and every
# stage cell reaches its starving units through np and nn
@pytest.mark.parametrize("plan", stage_tables.PLANS)
def test_stage_table_ring_holds_one_reference(plan):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    candidate = stage_tables.fixed_candidate(sizer.starting_sizes(), 5.0, stage_tables.WIDTH,
                                             stage_tables.PLATES[0], plan)
    text = stage_tables.ring_deck(candidate, corner, 1.2, find_kit(),
                                  stage_tables.timing(5.0, stage_tables.PLATES[0]),
                                  stage_tables.INTERNAL)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    sizes = candidate.design["sizing"]
    for prefix, section, device, count in (("xdn", "bias", "diode", 1),
                                           ("xmm", "bias", "mirror_nmos", 1),
                                           ("xdp", "bias", "mirror_pmos", 1),
                                           ("xmns", "ring_stage", "starve_nmos", 5),
                                           ("xmps", "ring_stage", "starve_pmos", 5)):
        found = [name for name in names if re.fullmatch(rf"{prefix}\d+", name)]
        assert len(found) == count * sizes[section][device]["units"], prefix
    assert sum(line.split()[:1] == ["iref"] for line in text.splitlines()) == 1
    for name in stage_tables.STAGES:
        cell = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
        assert "cin  nn  vss  3f" in cell and " np nn " in cell.splitlines()[0]


PLAN = stage_tables.PLANS[0]


def stage_entries(**changes):
    row = {"device_charge": 10e-15, "swing": 0.6, "internal": -0.2, **changes}
    return {stage_tables.entry_key(PLAN, "tt", supply, density): dict(row)
            for supply in stage_tables.SUPPLIES for density in stage_tables.DENSITIES}


def test_stage_figures_hold_the_internal_nodes():
    table = stage_tables.StageTable(("tt",), stage_entries(), {})
    assert table.figures("tt", 1.2, 4.0, PLAN) == pytest.approx((10e-15, 0.6, -0.2))


def test_stage_table_without_internal_nodes_fails():
    entries = stage_entries()
    del entries[stage_tables.entry_key(PLAN, "tt", 1.2, 5.0)]["internal"]
    table = stage_tables.StageTable(("tt",), entries, {})
    with pytest.raises(stage_tables.StageError, match="lack 'internal' at 2x1, tt and 1.2 V"):
        table.figures("tt", 1.2, 4.0, PLAN)


def test_plan_outside_the_stage_tables_fails():
    table = stage_tables.StageTable(("tt",), stage_entries(), {})
    with pytest.raises(stage_tables.StageError, match="units 4 and 2 um long are no plan"):
        table.figures("tt", 1.2, 4.0, (4.0, 2.0))


def frequencies(swing, device, supply=1.2, density=5.0, internal=-0.2):
    """Ring frequencies of the three runs that give a fit of swing and device charge."""
    current = density * stage_tables.WIDTH * 1e-6
    found = []
    for plate, extra in stage_tables.VARIANTS:
        charge = device + swing * stage_tables.CMIM * plate * plate + internal * extra
        found.append(current / (10 * charge))
    return found


@pytest.mark.parametrize("share, holds", [(0.251, True), (0.249, False), (0.899, True),
                                          (0.901, False)])
def test_fit_swing_just_inside_and_outside(share, holds):
    where = (PLAN, "tt", 1.2, 5.0)
    runs = frequencies(share * 1.2, 6e-15)
    if holds:
        found = stage_tables.fit(where, runs)
        assert found["swing"] == pytest.approx(share * 1.2)
        assert found["device_charge"] == pytest.approx(6e-15)
        assert found["internal"] == pytest.approx(-0.2)
    else:
        with pytest.raises(stage_tables.StageError, match="more than one wavefront"):
            stage_tables.fit(where, runs)


@pytest.mark.parametrize("device, holds", [(0.01e-15, True), (-0.01e-15, False)])
def test_fit_device_charge_just_above_and_below_zero(device, holds):
    where = (PLAN, "ss_cold", 1.08, 10.0)
    runs = frequencies(0.6, device, 1.08, 10.0)
    if holds:
        assert stage_tables.fit(where, runs)["device_charge"] == pytest.approx(device)
    else:
        with pytest.raises(stage_tables.StageError, match="^2x1/ss_cold/1.08/10: the fit"):
            stage_tables.fit(where, runs)


def test_mirror_leak_follows_the_units():
    units = Units((0.75, 3.0), (0.75, 1.0))
    assert sizer.mirror_leak(units) == pytest.approx(2 * 0.75 * 0.82e-9)
    more = Units((0.75, 3.0), (0.75, 1.0), diode=4, mirror_nmos=4, mirror_pmos=4)
    assert sizer.mirror_leak(more) == pytest.approx(2 * sizer.mirror_leak(units))
    assert sizer.mirror_leak(Units((0.5, 2.0), (0.75, 1.0))) == pytest.approx(2 * 0.5 * 1.19e-9)


def test_mirror_unit_without_a_sleep_figure_fails():
    with pytest.raises(SizerError, match="no sleep figure for a mirror unit 4 um long"):
        sizer.mirror_leak(Units((1.0, 4.0), (0.75, 1.0)))


class LineSearch:
    """A typical frequency that rises with the first variable, whose supply row holds to
    0.6 of it."""
    def __init__(self, rising=True):
        self.rising = rising

    def evaluate(self, vector, plan, spread=True):
        share = float(vector[0]) if self.rising else 1 - float(vector[0])
        prediction = sizer.Prediction({}, (1.08, 1.2, 1.32),
                                      frequency={("tt", 1.2): 30e6 * (1 + share)})
        return prediction, [Row("freq_typ low", 0.0, 1.0), Row("supply", share, 0.6)]


@pytest.mark.parametrize("rising", [True, False])
def test_reach_stops_where_the_other_rows_stop_holding(rising):
    start = np.array([0.1 if rising else 0.9, 0.5])
    point = sizer.furthest(LineSearch(rising), (2.0, 1.0, 1), start, 80e6)
    share = point[0] if rising else 1 - point[0]
    assert 0.59 < share <= 0.6 * (1 + sizer.TOLERANCE)


def test_reach_without_a_point_that_holds_gives_the_missed_rows():
    class Missing(LineSearch):
        def evaluate(self, vector, plan, spread=True):
            prediction, _ = super().evaluate(vector, plan)
            return prediction, [Row("supply", 0.7, 0.6), Row("headroom", 0.06, 0.05,
                                                                upper=False)]
    start = np.array([0.1, 0.5])
    tried = [((2.0, 1.0, 1), start, *Missing().evaluate(start, None))]
    found = sizer.reach(Missing(), tried, start, 80e6)
    assert not found.holds
    assert [row.name for row in found.bound] == ["supply"]
