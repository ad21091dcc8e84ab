# ============================================================================
# test_mismatch.py    kit mismatch coefficients and the predicted spread
# ============================================================================

import copy
import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from titrate import cli, macro_bench, mismatch, netlist, tables
from titrate.kit import find_kit
from titrate.mismatch import MismatchError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
LIMITS  = ROOT / tables.LIMITS
PRESENT = CASES / "mismatch_present_40mhz.toml"
SIZED   = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIBRARIES = (mismatch.MOS_LIBRARY, mismatch.MOS_MODEL, mismatch.RES_LIBRARY,
             mismatch.CAP_LIBRARY)

# The rppd sheet at tt of the sizer's stage tables, ohm per square
SHEET_TT = 257.7


@pytest.fixture
def kit_copy(tmp_path):
    """The kit's four mismatch libraries in a folder of their own."""
    models = find_kit().models
    for name in LIBRARIES:
        shutil.copyfile(models / name, tmp_path / name)
    return tmp_path


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert text.count(old) >= 1
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def test_coefficients_are_the_kits():
    found = mismatch.coefficients()

    # A_VT of 3.9 and 2.2 mV um and A_beta of 0.5 and 0.33 % um, in SI units
    assert found.nmos.delvto == pytest.approx(3.9e-9)
    assert found.pmos.delvto == pytest.approx(2.2e-9)
    assert found.nmos.factuo == pytest.approx(5e-9)
    assert found.pmos.factuo == pytest.approx(3.3e-9)
    assert (found.nmos.dw, found.nmos.dl) == pytest.approx((4e-9, 2e-9))
    assert (found.pmos.dw, found.pmos.dl) == pytest.approx((4e-9, 2e-9))
    assert found.rppd.rsh == pytest.approx(1.5e-8)
    assert (found.rppd.w, found.rppd.l) == pytest.approx((1e-11, 1e-11))
    assert found.cap_cmim == pytest.approx(1e-8)


def test_copied_libraries_read_alike(kit_copy):
    found = mismatch.read_coefficients(find_kit().models)
    assert mismatch.read_coefficients(kit_copy) == dataclasses.replace(found, folder=kit_copy)


def test_scaled_number_reads_alike(kit_copy):
    edit(kit_copy, mismatch.MOS_LIBRARY, "= 0.0039", "= 3.9m")
    assert mismatch.read_coefficients(kit_copy).nmos.delvto == pytest.approx(3.9e-9)


def test_missing_library_fails(kit_copy):
    (kit_copy / mismatch.MOS_LIBRARY).unlink()
    with pytest.raises(MismatchError, match=rf"{mismatch.MOS_LIBRARY}: mismatch library"):
        mismatch.read_coefficients(kit_copy)


@pytest.mark.parametrize("case, message", [
    ("mismatch_missing_parameter.lib", r"parameter sg13g2_lv_pmos_dl_mm is missing"),
    ("mismatch_garbled_line.lib", r"line 3 '\.param sg13g2_lv_nmos_delvto_mm  = = 0\.0039'"),
    ("mismatch_text_value.lib", r"line 7: sg13g2_lv_pmos_delvto_mm = 'delvto_pmos' is not"),
])
def test_bad_library_fails_by_file_and_parameter(kit_copy, case, message):
    shutil.copyfile(CASES / case, kit_copy / mismatch.MOS_LIBRARY)
    with pytest.raises(MismatchError, match=rf"{mismatch.MOS_LIBRARY}: .*{message}"):
        mismatch.read_coefficients(kit_copy)


def test_parameter_set_twice_fails(kit_copy):
    path = kit_copy / mismatch.MOS_LIBRARY
    path.write_text(path.read_text() + ".param sg13g2_lv_nmos_dw_mm = 8e-9\n")
    with pytest.raises(MismatchError, match="sg13g2_lv_nmos_dw_mm is set a second time"):
        mismatch.read_coefficients(kit_copy)


def test_negative_coefficient_fails(kit_copy):
    edit(kit_copy, mismatch.MOS_LIBRARY, "= 0.005", "= -0.005")
    with pytest.raises(MismatchError, match="sg13g2_lv_nmos_factuo_mm = -0.005 must be"):
        mismatch.read_coefficients(kit_copy)


def test_model_with_another_law_fails(kit_copy):
    edit(kit_copy, mismatch.MOS_MODEL, "sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
         "sg13g2_lv_pmos_delvto_mm/(m*l*w*1e12)")
    with pytest.raises(MismatchError, match=rf"{mismatch.MOS_MODEL}: parameter "
                                            r"sg13g2_lv_pmos_delvto_mm is used other than"):
        mismatch.read_coefficients(kit_copy)


def test_resistor_without_width_draw_fails(kit_copy):
    path = kit_copy / mismatch.RES_LIBRARY
    text = path.read_text()
    start = text.index(".subckt rppd")
    body = text[start:].replace("+smm_w=0.01", "+smm_x=0.01", 1)
    path.write_text(text[:start] + body)
    with pytest.raises(MismatchError, match=rf"{mismatch.RES_LIBRARY}: parameter smm_w of "
                                            r"rppd is missing"):
        mismatch.read_coefficients(kit_copy)


def test_capacitor_without_draw_fails(kit_copy):
    edit(kit_copy, mismatch.CAP_LIBRARY, "agauss(1, 0.01,", "(1 +")
    with pytest.raises(MismatchError, match=rf"{mismatch.CAP_LIBRARY}: cap_carea_mm"):
        mismatch.read_coefficients(kit_copy)


# ----------------------------------------------------------------------------
# Group sigma
# ----------------------------------------------------------------------------

def test_nmos_group_sigma_by_hand():
    # nmos 0.53 um by 1 um at gm/ID 12 /V, one unit:
    #   threshold    3.9 mV um / sqrt(0.53 um2) = 5.357 mV, times 12 /V = 6.428 %
    #   factor       0.5 % um / sqrt(0.53 um2)                          = 0.687 %
    #   width        4 nm / 530 nm                                      = 0.755 %
    #   length       2 nm / 1000 nm                                     = 0.200 %
    #   root of the sum of squares                                      = 6.512 %
    found = mismatch.group_sigma(mismatch.coefficients(), "nmos", 0.53, 1.0, 1, 12.0)
    assert 100 * found == pytest.approx(6.512, abs=1e-3)


def test_pmos_group_sigma_by_hand():
    # pmos 1.5 um by 1 um at gm/ID 7.65 /V, one unit:
    #   threshold    2.2 mV um / sqrt(1.5 um2) = 1.796 mV, times 7.65 /V = 1.374 %
    #   factor       0.33 % um / sqrt(1.5 um2)                          = 0.269 %
    #   width        4 nm / 1500 nm                                     = 0.267 %
    #   length       2 nm / 1000 nm                                     = 0.200 %
    #   root of the sum of squares                                      = 1.439 %
    found = mismatch.group_sigma(mismatch.coefficients(), "pmos", 1.5, 1.0, 1, 7.65)
    assert 100 * found == pytest.approx(1.4395, abs=1e-3)


def test_more_units_or_a_larger_unit_lower_sigma_by_the_root_of_the_area():
    found = mismatch.coefficients()
    one = mismatch.group_sigma(found, "nmos", 0.5, 1.0, 1, 10.0)
    assert mismatch.group_sigma(found, "nmos", 0.5, 1.0, 4, 10.0) == pytest.approx(one / 2)
    assert mismatch.group_sigma(found, "nmos", 1.0, 2.0, 1, 10.0) == pytest.approx(one / 2)
    assert mismatch.group_sigma(found, "nmos", 0.5, 1.0, 2, 10.0) == \
        pytest.approx(one / math.sqrt(2))


def test_higher_gm_id_raises_sigma():
    found = mismatch.coefficients()
    assert mismatch.group_sigma(found, "nmos", 0.5, 1.0, 1, 20.0) > \
        mismatch.group_sigma(found, "nmos", 0.5, 1.0, 1, 10.0)


@pytest.mark.parametrize("kind, w, l, units, gm_id, message", [
    ("nmos", 0.5, 1.0, 0, 10.0, "units must be a whole number of 1 or more"),
    ("nmos", 0.5, 1.0, 1.0, 10.0, "units must be a whole number"),
    ("nmos", 0.5, 1.0, True, 10.0, "units must be a whole number"),
    ("nmos", 0.0, 1.0, 1, 10.0, "unit width must be a number above zero"),
    ("nmos", 0.5, -1.0, 1, 10.0, "unit length must be a number above zero"),
    ("nmos", 0.5, 1.0, 1, -0.01, "gm/ID must be a number at or above zero"),
    ("nmos", 0.5, 1.0, 1, math.nan, "gm/ID must be a number at or above zero"),
    ("nokit", 0.5, 1.0, 1, 10.0, "device type 'nokit'"),
])
def test_group_outside_its_limits_fails(kind, w, l, units, gm_id, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.group_sigma(mismatch.coefficients(), kind, w, l, units, gm_id)


def test_group_at_its_limits_holds():
    found = mismatch.coefficients()
    assert mismatch.group_sigma(found, "nmos", 0.5, 1.0, 1, 0.0) > 0


def test_resistor_sigma_by_hand():
    # rppd 0.5 um by 522.3 um, 0.506 um wide in the kit's model:
    #   sheet     1.5 % um / sqrt(0.506 um * 522.3 um)     = 0.0923 %
    #   width     0.01 um^1.5 / sqrt(522.3 um) / 0.506 um  = 0.0865 %
    #   length    0.01 um^1.5 / sqrt(0.506 um) / 522.3 um  = 0.0027 %
    #   root of the sum of squares                         = 0.1265 %
    found = mismatch.resistor_sigma(mismatch.coefficients(), 0.5, 522.3)
    assert 100 * found == pytest.approx(0.1265, abs=1e-4)


def test_threshold_sigma_by_hand():
    # 3.9 mV um / sqrt(0.82 um * 0.4 um) = 6.810 mV
    size = mismatch.Size(0.82, 0.4)
    assert 1e3 * mismatch.threshold_sigma(mismatch.coefficients(), "nmos", size) == \
        pytest.approx(6.810, abs=1e-3)


def test_capacitor_sigma_by_hand():
    # 1 % um / 1.2 um for a 1.2 um plate
    found = mismatch.capacitor_sigma(mismatch.coefficients(), 1.2, 1.2)
    assert 100 * found == pytest.approx(1 / 1.2)


# ----------------------------------------------------------------------------
# Breakdown and limits of the model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entries", [
    [("diode", 1.0, 0.02), ("stages", 0.5, 0.03)],
    [("stages", 0.5, 0.03), ("diode", 1.0, 0.02)],
])
def test_breakdown_names_the_largest_in_either_order(entries):
    spread = mismatch.breakdown(entries)
    assert spread.sigma_pct == pytest.approx(2.5)
    assert spread.largest().name == "diode"
    assert spread.group("diode").share == pytest.approx(0.64)
    assert spread.group("stages").share == pytest.approx(0.36)
    assert spread.group("stages").sigma_pct == pytest.approx(1.5)


@pytest.mark.parametrize("entries, message", [
    ([], "no groups"),
    ([("a", 1.0, 0.01), ("a", 1.0, 0.02)], "named twice"),
    ([("a", -0.1, 0.01)], "weight must be a number at or above zero"),
    ([("a", 1.0, math.nan)], "sigma must be a number at or above zero"),
    ([("a", 1.0, "0.01")], "sigma must be a number"),
    ([("a", 0.0, 0.01), ("b", 1.0, 0.0)], "every group has zero variance"),
])
def test_bad_breakdown_fails(entries, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.breakdown(entries)


def test_unknown_group_name_fails():
    spread = mismatch.breakdown([("diode", 1.0, 0.02)])
    with pytest.raises(MismatchError, match="no group 'ring'"):
        spread.group("ring")


@pytest.mark.parametrize("vgs, holds", [(0.101, True), (0.1, False), (0.099, False)])
def test_loop_gain_just_either_side_of_one(vgs, holds):
    # gm/ID of 10 /V times V_GS1 must exceed 1
    if holds:
        assert mismatch.loop_gain(10.0, vgs) == pytest.approx(100.0)
    else:
        with pytest.raises(MismatchError, match="at or below 1"):
            mismatch.loop_gain(10.0, vgs)


@pytest.mark.parametrize("value, message", [
    (mismatch.Sensitivity(2.0, 0.0, -20.0, 20.0), None),
    (mismatch.Sensitivity(2.01, 0.5), "pull_down must lie between 0 and 2"),
    (mismatch.Sensitivity(0.5, -0.01), "pull_up must lie between 0 and 2"),
    (mismatch.Sensitivity(0.5, math.inf), "pull_up must lie between 0 and 2"),
    (mismatch.Sensitivity(0.5, 0.5, -20.01), "inverter_nmos must lie between -20 and 20"),
    (mismatch.Sensitivity(0.5, 0.5, 0.0, 20.01), "inverter_pmos must lie between -20 and 20"),
    ((0.5, 0.5), "must be a Sensitivity"),
])
def test_sensitivity_just_either_side_of_its_range(value, message):
    if message is None:
        assert mismatch.checked_sensitivity(value) is value
    else:
        with pytest.raises(MismatchError, match=message):
            mismatch.checked_sensitivity(value)


def test_inverter_groups_are_shown_in_volts():
    spread = mismatch.breakdown([("inverter nmos", 0.308, 6.81e-3), ("pmos diode", 0.5, 0.0144)])
    assert spread.group("inverter nmos").shown() == ("0.308 /V", "6.81 mV")
    assert spread.group("pmos diode").shown() == ("0.500", "1.440 %")
    assert spread.group("inverter nmos").sigma_pct == pytest.approx(0.2097, abs=1e-4)


def test_stage_sensitivity_splits_by_the_other_edge():
    # Each edge takes charge over its own current, so the slower edge weighs more
    point = mismatch.Operating(4e-6, 4e-6, 2e-6, 1e-6, 257.7, 0.47, 0.59, {}, 9.0, 0.3)
    found = mismatch.stage_sensitivity(point)
    assert (found.pull_down, found.pull_up) == pytest.approx((1 / 3, 2 / 3))


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

@pytest.fixture
def present():
    return netlist.load_design(PRESENT)


def test_design_without_units_fails(present):
    design = copy.deepcopy(present)
    del design["sizing"]["bias"]["mirror_pmos"]["units"]
    with pytest.raises(MismatchError, match=r"sizing\.bias\.mirror_pmos\.units is missing"):
        mismatch.sizes_of(design)


@pytest.mark.parametrize("section, device, key, value, message", [
    ("ring_stage", "starve_nmos", "units", 0, r"starve_nmos\.units must be a whole number"),
    ("ring_stage", "starve_pmos", "w", "1.5", r"starve_pmos\.w must be a number above zero"),
    ("bias", "r_bias", "l", 0, r"r_bias\.l must be a number above zero"),
])
def test_garbled_design_fails(present, section, device, key, value, message):
    design = copy.deepcopy(present)
    design["sizing"][section][device][key] = value
    with pytest.raises(MismatchError, match=message):
        mismatch.sizes_of(design)


def test_design_without_bias_section_fails(present):
    design = copy.deepcopy(present)
    del design["sizing"]["bias"]
    with pytest.raises(MismatchError, match=r"no \[sizing\.bias\] section"):
        mismatch.sizes_of(design)


def test_design_with_negative_wiring_fails(present):
    design = copy.deepcopy(present)
    design["sizing"]["ring_stage"]["wiring_ff"] = -0.1
    with pytest.raises(MismatchError, match="wiring_ff must be a number of fF"):
        mismatch.sizes_of(design)


# ----------------------------------------------------------------------------
# Prediction of the present design
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_tables():
    tables.build(LIMITS, ROOT / tables.FOLDER, tables.workers_default(),
                 progress=lambda line: None)
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    return (corner, tables.load(corner, "nmos", ROOT / tables.FOLDER),
            tables.load(corner, "pmos", ROOT / tables.FOLDER))


def test_reference_and_sheet_agree(present, tt_tables):
    # The sizer set both resistors for 4 uA at tt and 1.2 V
    corner, nmos, pmos = tt_tables
    reference = mismatch.reference_current(present, nmos, 1.2, SHEET_TT)
    assert reference == pytest.approx(4e-6, rel=2e-3)
    point = mismatch.operating_point(mismatch.sizes_of(present), nmos, pmos, 1.2, reference)
    assert point.sheet == pytest.approx(SHEET_TT, rel=1e-5)
    assert point.pull_down == pytest.approx(reference)


def test_present_design_spread(present, tt_tables):
    corner, nmos, pmos = tt_tables
    spread = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6)

    # 100 samples of the macro bench at tt gave 5.09 %, 4.56 to 5.77 % (90 % interval)
    assert 4.56 <= spread.sigma_pct <= 5.77
    assert spread.largest().name == "reference diode"

    # Reference diode, nmos mirror input and pmos diode hold most of the variance
    shared = sum(spread.group(name).share
                 for name in ("reference diode", "nmos mirror input", "pmos diode"))
    assert shared > 0.85
    assert sum(group.share for group in spread.groups) == pytest.approx(1.0)


def test_given_sheet_predicts_alike(present, tt_tables):
    corner, nmos, pmos = tt_tables
    found = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6)
    given = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6, sheet=SHEET_TT)
    assert given.sigma_pct == pytest.approx(found.sigma_pct, rel=1e-4)


def test_unit_design_needs_the_measured_sensitivity(tt_tables):
    # Two 1.59 um by 3 um nmos and 3.18 um by 2 um pmos units a device gave
    # 2.60 %, 2.33 to 2.95 % (90 % interval), over 100 samples of the macro
    # bench at tt, and its sensitivity runs the sensitivities below
    corner, nmos, pmos = tt_tables
    design = netlist.load_design(CASES / "mismatch_units_40mhz.toml")
    reference = mismatch.reference_current(design, nmos, 1.2, SHEET_TT)
    measured = mismatch.Sensitivity(0.820, 0.520, -1.97, -1.17)
    found = mismatch.predict(design, nmos, pmos, corner, 1.2, reference, measured)
    assert 2.33 <= found.sigma_pct <= 2.95

    # The stage model's sensitivity reads low here
    assert mismatch.predict(design, nmos, pmos, corner, 1.2, reference).sigma_pct < 2.0


def test_more_units_lower_the_predicted_spread(present, tt_tables):
    corner, nmos, pmos = tt_tables
    design = copy.deepcopy(present)
    for section, device in (("bias", "diode"), ("bias", "mirror_nmos"),
                            ("bias", "mirror_pmos"), ("ring_stage", "starve_nmos"),
                            ("ring_stage", "starve_pmos")):
        design["sizing"][section][device]["units"] = 4
    before = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6)
    after = mismatch.predict(design, nmos, pmos, corner, 1.2, 16e-6)
    assert after.sigma_pct < before.sigma_pct


def test_tables_of_another_corner_fail(present, tt_tables):
    corner, nmos, pmos = tt_tables
    with pytest.raises(MismatchError, match="the nmos table holds 'pmos'"):
        mismatch.predict(present, pmos, nmos, corner, 1.2, 4e-6)
    other = next(entry for entry in tables.corners(LIMITS) if entry.process == "ss")
    with pytest.raises(MismatchError, match="the nmos table is at tt, the corner ss_cold at ss"):
        mismatch.predict(present, nmos, pmos, other, 1.2, 4e-6)


def test_sheet_that_leaves_the_loop_over_the_reference_fails(present, tt_tables):
    # At 257.7 ohm the loop carries 1.27 uA of the 4 uA
    corner, nmos, pmos = tt_tables
    with pytest.raises(MismatchError, match=r"the loop alone carries 1\.27 uA, not less than "
                                            r"the reference of 1\.2 uA"):
        mismatch.predict(present, nmos, pmos, corner, 1.2, 1.2e-6, sheet=SHEET_TT)
    assert mismatch.predict(present, nmos, pmos, corner, 1.2, 1.3e-6, sheet=SHEET_TT)


def test_current_that_no_diode_carries_fails(present, tt_tables):
    corner, nmos, pmos = tt_tables
    with pytest.raises(MismatchError, match="no gate voltage of the reference diode"):
        mismatch.predict(present, nmos, pmos, corner, 1.2, 1.0)


# ----------------------------------------------------------------------------
# Sample bench
# ----------------------------------------------------------------------------

NETLIST = """\
.subckt ring_stage in out np nn rst vdd vss
xmni  out  in   nn   vss  sg13_lv_nmos  w=0.82u  l=0.4u  ng=1
xct   out  vss  cap_cmim  w=1.2u  l=1.2u
.ends ring_stage
.subckt nmos_bank vbn vbp nn1 nn2 vss
xdn0  vbn  vbn  vss  vss  sg13_lv_nmos  w=0.5u  l=1u  ng=1
xmns0 nn1  vbn  vss  vss  sg13_lv_nmos  w=0.5u  l=1u  ng=1
xmns1 nn2  vbn  vss  vss  sg13_lv_nmos  w=0.5u  l=1u  ng=1
xdum0 vss  vss  vss  vss  sg13_lv_nmos  w=0.5u  l=1u  ng=1
.ends nmos_bank
.subckt pmos_bank vbp np1 np2 vdd
xmps0 np1  vbp  vdd  vdd  sg13_lv_pmos  w=1.5u  l=1u  ng=1
.ends pmos_bank
.subckt bias_core vbn vbp bias_en bias_ok vdd vss
xmns0 a    b    vss  vss  sg13_lv_nmos  w=0.5u  l=1u  ng=1
xrb   rt   vbn  vss  rppd  w=0.5u  l=522.3u
.ends bias_core"""


def drawn_names(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")
            and not line.endswith("mm_ok=0")]


def test_confine_keeps_the_group_alone():
    text = mismatch.confine(NETLIST, "starving nmos")
    assert drawn_names(text) == ["xmns0", "xmns1"]
    assert sum(line.endswith("mm_ok=0") for line in text.splitlines()) == 7


# The bank's dummy belongs to no group, and a unit name in another cell
# belongs to none either
def test_confine_others_leaves_every_group_off():
    assert drawn_names(mismatch.confine(NETLIST, mismatch.OTHERS)) == ["xdum0", "xmns0"]


# The reference diode shares the starving units' gate in the bank, and keeps
# it. Each stage's units take their own source.
def test_shift_gates_of_the_group_alone():
    lines = mismatch.shift_gates(NETLIST, "starving nmos", 0.002).splitlines()
    assert [line.split()[2] for line in lines if line.startswith("xmns")] == \
        ["vbn_n_nn1_shifted", "vbn_n_nn2_shifted", "b"]
    assert next(line for line in lines if line.startswith("xdn0")).split()[2] == "vbn"
    end = lines.index(".ends nmos_bank")
    assert lines[end - 2:end] == ["vshift_vbn_n_nn1  vbn_n_nn1_shifted  vbn  0.002",
                                  "vshift_vbn_n_nn2  vbn_n_nn2_shifted  vbn  0.002"]
    assert sum(line.startswith("vshift") for line in lines) == 2


def test_shift_gates_drives_a_pmos_gate_down():
    lines = mismatch.shift_gates(NETLIST, "starving pmos", 0.002).splitlines()
    assert "vshift_vbp_p_np1  vbp_p_np1_shifted  vbp  -0.002" in lines
    assert next(line for line in lines if line.startswith("xmps0")).split()[2] == \
        "vbp_p_np1_shifted"


# One source a stage in the bank, whatever its units, and one an inverter cell
@pytest.mark.parametrize("group, cells", [
    ("starving nmos", {"nmos_bank": 5}),
    ("starving pmos", {"pmos_bank": 5}),
    ("inverter nmos", {name: 1 for name in mismatch.RING_CELLS}),
])
def test_shift_gates_of_the_sized_macro(group, cells):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    text = mismatch.deck(netlist.load_design(SIZED), corner, 1.2, find_kit(),
                         shift=((group, 0.002),))
    found, cell = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            cell = line.split()[1]
        elif line.startswith("vshift"):
            found[cell] = found.get(cell, 0) + 1
    assert found == cells


def test_shift_gates_of_a_capacitor_fails():
    with pytest.raises(MismatchError, match="xct of ring_stage is cap_cmim, which has no gate"):
        mismatch.shift_gates(NETLIST, "timing capacitors", 0.002)


def test_scale_widths_of_the_group_alone():
    lines = mismatch.scale_widths(NETLIST, "starving nmos", 1.02).splitlines()
    widths = [word for line in lines for word in line.split() if word.startswith("w=")]
    assert widths == ["w=0.82u", "w=1.2u", "w=0.5u", "w=0.51u", "w=0.51u", "w=0.5u",
                      "w=1.5u", "w=0.5u", "w=0.5u"]


@pytest.mark.parametrize("group, message", [
    ("pmos diode", "group pmos diode matches no device"),
    ("ring", "no group 'ring'"),
])
def test_group_that_matches_nothing_fails(group, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.confine(NETLIST, group)


def test_continued_instance_fails():
    text = NETLIST.replace("w=1.5u  l=1u  ng=1", "w=1.5u\n+ l=1u  ng=1")
    with pytest.raises(MismatchError, match=r"xmps0 of pmos_bank continues on a \+ line"):
        mismatch.confine(text, "starving nmos")


def macro_devices(path):
    design = netlist.load_design(path)
    text = macro_bench.macro_text(design, macro_bench.wiring_of(design),
                                  macro_bench.route_of(design))
    return design, mismatch.instance_lines(text)


# The reference and starving units of the sized macro are bank units, one
# line a unit, and the stage devices sit once in each stage cell
@pytest.mark.parametrize("group, cells, section, device, stages", [
    ("reference diode",   ("nmos_bank",), "bias", "diode", 1),
    ("nmos mirror input", ("nmos_bank",), "bias", "mirror_nmos", 1),
    ("pmos diode",        ("pmos_bank",), "bias", "mirror_pmos", 1),
    ("starving nmos",     ("nmos_bank",), "ring_stage", "starve_nmos", 5),
    ("starving pmos",     ("pmos_bank",), "ring_stage", "starve_pmos", 5),
    ("timing capacitors", mismatch.RING_CELLS, None, None, 3),
    ("inverter nmos",     mismatch.RING_CELLS, None, None, 3),
])
def test_groups_of_the_sized_macro(group, cells, section, device, stages):
    design, found = macro_devices(SIZED)
    members = [(cell, name) for _, cell, name in found if mismatch.belongs(cell, name, group)]
    units = 1 if section is None else design["sizing"][section][device]["units"]
    assert sorted({cell for cell, _ in members}) == sorted(cells)
    assert len(members) == units * stages


def test_bank_dummies_are_other_devices():
    _, found = macro_devices(SIZED)
    dummies = [(cell, name) for _, cell, name in found if name.startswith("xdum")]
    assert dummies == [("nmos_bank", "xdum0"), ("nmos_bank", "xdum1"),
                       ("pmos_bank", "xdum0"), ("pmos_bank", "xdum1")]
    assert all(mismatch.belongs(cell, name, mismatch.OTHERS) for cell, name in dummies)


def test_deck_draws_from_its_seed_alone(present):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    kit = find_kit()
    drawn = mismatch.deck(present, corner, 1.2, kit, seed=7, group="reference diode")
    assert ".option seed=7" in drawn and "mos_tt_mismatch" in drawn
    assert drawn.count("mm_ok=0") > 50
    plain = mismatch.deck(present, corner, 1.2, kit)
    assert "seed" not in plain.split(".control")[0] and "_mismatch" not in plain
    assert "mm_ok" not in plain


def test_deck_without_route_fails(present):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    design = copy.deepcopy(present)
    del design["sizing"]["ring_stage"]["route_ff"]
    with pytest.raises(MismatchError, match=r"no sizing\.ring_stage\.route_ff"):
        mismatch.deck(design, corner, 1.2, find_kit())


@pytest.mark.parametrize("seed, group, message", [
    (0, "reference diode", "group reference diode needs a seed"),
    (-1, None, "seed must be a whole number"),
    (True, None, "seed must be a whole number"),
])
def test_bad_seed_fails(present, seed, group, message):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    with pytest.raises(MismatchError, match=message):
        mismatch.deck(present, corner, 1.2, find_kit(), seed=seed, group=group)


# ----------------------------------------------------------------------------
# Sample statistics
# ----------------------------------------------------------------------------

def test_statistics_by_hand():
    # 39, 40 and 41 MHz: mean 40, sigma 1, 2.5 %; chi-square with 2 degrees of
    # freedom at 0.95 and 0.05 is 5.9915 and 0.10259, so the interval is
    # 2.5 % times sqrt(2 / 5.9915) and sqrt(2 / 0.10259), 1.444 to 11.04 %
    found = mismatch.statistics([39.0, 40.0, 41.0])
    assert (found.mean, found.sigma, found.ratio_pct) == pytest.approx((40.0, 1.0, 2.5))
    assert (found.low, found.high) == pytest.approx((1.4444, 11.038), abs=1e-3)


@pytest.mark.parametrize("values, message", [
    ([40.0], "1 samples, the spread needs 2 or more"),
    ([], "0 samples"),
    ([40.0, math.nan], "not a frequency above zero"),
    ([40.0, 0.0], "not a frequency above zero"),
    ([40.0, "41"], "not a frequency above zero"),
])
def test_bad_samples_fail(values, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.statistics(values)


@pytest.mark.parametrize("predicted, inside", [
    (4.0, True), (3.0, True), (5.0, True), (2.99, False), (5.01, False),
])
def test_prediction_just_inside_and_outside_the_interval(predicted, inside):
    sampled = mismatch.Statistics(100, 40.0, 1.6, 3.0, 5.0)
    spread = mismatch.breakdown([("all", 1.0, predicted / 100)])
    found = mismatch.Check("tt", 1.2, "macro", tuple(range(1, 101)), sampled, spread, spread,
                           (), {})
    assert found.inside() is inside


def test_report_holds_every_figure():
    sampled = mismatch.Statistics(100, 39.66, 2.02, 4.56, 5.77)
    model = mismatch.breakdown([("reference diode", 0.9, 0.0566)],
                               sensitivity=mismatch.Sensitivity(0.5, 0.5))
    measured = mismatch.breakdown([("reference diode", 0.93, 0.0566)],
                                  sensitivity=mismatch.Sensitivity(0.569, 0.483))
    group = mismatch.GroupCheck("reference diode", 5.26,
                                mismatch.Statistics(40, 39.7, 2.1, 4.4, 6.4))
    found = mismatch.Check("tt", 1.2, "macro", tuple(range(1, 101)), sampled, model,
                           measured, (group,), {"reference diode": -0.912})
    text = mismatch.report(found, "titrate mismatch-check x.toml")
    for figure in ("seeds 1 to 100", "39.660 MHz", "2.020 MHz", "5.09 %", "4.56 to 5.77 %",
                   "(0.500 and 0.500) | 5.09 %",
                   "(0.569 and 0.483, inverters 0.00 and 0.00 per V) | 5.26 %",
                   "| reference diode | -0.930 | -0.912 |",
                   "| reference diode | 5.26 % | 40 | 5.29 % | 4.40 to 6.40 % |"):
        assert figure in text


def test_bad_bench_fails(present):
    corner = next(entry for entry in tables.corners(LIMITS) if entry.name == "tt")
    with pytest.raises(MismatchError, match="bench 'signoff' is not one of macro, run"):
        mismatch.samples(present, corner, 1.2, [1], "unused", 1, bench="signoff")
    with pytest.raises(MismatchError, match="seeds must be whole numbers of 1 or more"):
        mismatch.samples(present, corner, 1.2, [0, 1], "unused", 1)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_garbled_design_is_one_line_and_non_zero(capsys):
    status = cli.main(["mismatch-check", str(CASES / "design_garbled.toml")])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "design_garbled.toml" in error[0]


def test_design_without_units_is_refused_before_any_run(tmp_path, capsys):
    text = PRESENT.read_text().replace("w = 0.5, l = 1, units = 1 }", "w = 0.5, l = 1 }", 1)
    path = tmp_path / "no_units.toml"
    path.write_text(text)
    status = cli.main(["mismatch-check", str(path), "--folder", str(tmp_path / "runs")])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "starve_nmos.units is missing" in error[0]
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("option, value, message", [
    ("--group-samples", "-1", "group samples must be 0 or a whole number of 2 or more"),
    ("--group-samples", "1", "group samples must be 0 or a whole number of 2 or more"),
    ("--samples", "1", "samples must be a whole number of 2 or more"),
])
def test_too_few_samples_fail_before_any_run(tmp_path, capsys, option, value, message):
    status = cli.main(["mismatch-check", str(PRESENT), option, value,
                       "--folder", str(tmp_path / "runs")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Sensitivity runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weights, runs", [
    (True,  {"nominal", "pull_down", "pull_up", "inverter_nmos", "inverter_pmos",
             "reference_diode", "nmos_mirror_input", "pmos_diode"}),
    (False, {"nominal", "pull_down", "pull_up", "inverter_nmos", "inverter_pmos"}),
])
def test_runs_without_weights_leave_out_the_bias_groups(present, tt_tables, monkeypatch,
                                                         weights, runs):
    # Each step's run is 1 % faster than the nominal, which no ngspice run gives
    seen = []

    def frequency(text, folder, name, kit):
        seen.append(name.removeprefix("step_"))
        return 40.0 if name == "step_nominal" else 40.4
    monkeypatch.setattr(mismatch, "frequency", frequency)
    corner, nmos, pmos = tt_tables
    found = mismatch.sensitivity_runs(present, nmos, pmos, corner, 1.2, 4e-6, "unused",
                                      workers=1, weights=weights)
    assert set(seen) == runs
    assert set(found.weights) == (set(mismatch.SIGNS) if weights else set())
    assert found.sensitivity.inverter_nmos == pytest.approx(math.log(1.01) / mismatch.INVERT)


# ----------------------------------------------------------------------------
# Sensitivity against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_sensitivity_and_weights_against_ngspice(present, tt_tables, tmp_path):
    corner, nmos, pmos = tt_tables
    point = mismatch.operating_point(mismatch.sizes_of(present), nmos, pmos, 1.2, 4e-6)
    model = mismatch.stage_sensitivity(point)
    runs = mismatch.sensitivity_runs(present, nmos, pmos, corner, 1.2, 4e-6, tmp_path)
    found = runs.frequencies

    # Wider starving devices run faster, each type near half of the whole
    assert found["pull_down"] > found["nominal"] < found["pull_up"]
    assert runs.sensitivity.pull_down == pytest.approx(model.pull_down, rel=0.25)
    assert runs.sensitivity.pull_up == pytest.approx(model.pull_up, rel=0.25)

    # Each bias group moves the frequency by its weight, with its sign
    spread = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6, runs.sensitivity)
    for name, weight in runs.weights.items():
        assert weight == pytest.approx(mismatch.SIGNS[name] * spread.group(name).weight,
                                       rel=0.15)

    # A stronger inverter device slowed the ring of this design, by under 2 % per 10 mV
    assert -2.0 < runs.sensitivity.inverter_nmos < 0
    assert -2.0 < runs.sensitivity.inverter_pmos < 0

    # The spread moves less than the sensitivity does
    stage = mismatch.predict(present, nmos, pmos, corner, 1.2, 4e-6)
    assert spread.sigma_pct == pytest.approx(stage.sigma_pct, rel=0.1)
