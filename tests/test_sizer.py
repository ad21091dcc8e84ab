# ============================================================================
# test_sizer.py    sizer rows, sized files, stage delay and the stage tables
# ============================================================================

import dataclasses
import json
import math
from pathlib import Path

import pytest

from titrate import netlist, sizer, spice, stage_tables, tables, target
from titrate.kit import find_kit
from titrate.sizer import Row, SizerError

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "wakeup_40mhz.toml"
SIZED   = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS  = ROOT / tables.LIMITS
CASES   = Path(__file__).resolve().parent / "cases"
DELAY   = 0.15


@pytest.fixture(scope="module")
def built():
    design = netlist.load_design(DESIGN)
    tables.build(LIMITS, ROOT / tables.FOLDER, tables.workers_default(),
                 progress=lambda line: None)
    return stage_tables.build(design, LIMITS, ROOT / stage_tables.FOLDER,
                              tables.workers_default(), progress=lambda line: None,
                              runs=ROOT / stage_tables.RUNS)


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
    assert "cannot be met" in message and "nearest typical frequency" in message
    assert "bound by" in message


# ----------------------------------------------------------------------------
# Target fields
# ----------------------------------------------------------------------------

def design_with(case, folder):
    """The 40 MHz design file with the target table of a case."""
    text = DESIGN.read_text()
    path = Path(folder) / case
    path.write_text((CASES / case).read_text() + "\n" + text[text.index("\n# ---"):])
    return path


def sized(case, folder):
    out = Path(folder) / case.replace(".toml", ".sized.toml")
    sizer.size(design_with(case, folder), out, LIMITS, tables.workers_default(),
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
    with pytest.raises(SizerError, match=f"target.{field}: "):
        sizer.supplies_of(record)
    inside = dataclasses.replace(record, supply_min=1.08, supply_max=1.32)
    assert sizer.supplies_of(inside) == (1.08, 1.2, 1.32)


def test_supply_over_the_tables_is_refused_by_name(tmp_path):
    message = refusal("field_supply_over_tables.toml", tmp_path)
    assert "target.supply_max: 1.4 V lies outside 1.08 to 1.32 V" in message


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
    assert "target.load: 20000 fF needs an output pmos wider than 10 um" in \
        refusal("field_load_20pf.toml", tmp_path)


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
    assert "cannot be met" in message and "sleep" in message.split("bound by")[1]


@pytest.mark.ngspice
def test_short_startup_is_refused(built, tmp_path):
    message = refusal("field_startup_short.toml", tmp_path)
    assert "cannot be met" in message and "ready" in message.split("bound by")[1]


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
    design = netlist.load_design(DESIGN)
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
    design = netlist.load_design(DESIGN)
    assert stage_tables.stale(tmp_path, design, tables.corners(LIMITS))
    stage_tables.table_path(tmp_path).write_text("{ garbled")
    with pytest.raises(stage_tables.StageError, match="cannot be read"):
        stage_tables.stale(tmp_path, design, tables.corners(LIMITS))


def test_committed_table_matches_the_generator_and_the_design():
    # A clone checks files out with fresh times, so only the key can say
    # whether the committed table is current
    design = netlist.load_design(DESIGN)
    assert not stage_tables.stale(ROOT / stage_tables.FOLDER, design, tables.corners(LIMITS))
