# ============================================================================
# test_sizer.py    sizer rows, sized files, stage delay and the stage tables
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from titrate import netlist, sizer, spice, stage_tables, tables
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
    first = sizer.Prediction({}, frequency={("tt", 1.08): 38.0, ("tt", 1.2): 40.0,
                                            ("tt", 1.32): 41.0})
    second = sizer.Prediction({}, frequency={("tt", 1.08): 41.0, ("tt", 1.2): 40.0,
                                             ("tt", 1.32): 38.0})
    assert first.drift("tt") == pytest.approx(-5.0)
    assert second.drift("tt") == pytest.approx(-5.0)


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


@pytest.mark.ngspice
def test_sizer_rerun_matches_the_committed_file(built, tmp_path):
    out = tmp_path / "rerun.sized.toml"
    sizer.size(DESIGN, out, LIMITS, tables.workers_default(), progress=lambda line: None)
    rerun = out.read_text().splitlines()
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
