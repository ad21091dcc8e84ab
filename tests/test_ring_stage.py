# ============================================================================
# test_ring_stage.py    starved ring stage against ngspice at tt
# ============================================================================

import copy
import re
from pathlib import Path

import pytest

from titrate import netlist
from titrate.kit import find_kit
from titrate.spice import run

ROOT            = Path(__file__).resolve().parents[1]
DESIGN_PATH     = ROOT / "designs" / "wakeup_40mhz.sized.toml"
EXTRACTED       = ROOT / "build" / "signoff" / "wakeup_clock" / "netlists"
VDD             = 1.2
SLEEP_VDD       = 1.32
TEMP            = 27
CMIM_FF_PER_UM2 = 1.5
DELAY_TOLERANCE = 0.25
RAIL_TOLERANCE  = 0.05
EDGE_TIME       = 20e-12
RISE_AT         = 5e-9
FALL_AT         = 25e-9
STOP_TIME       = 45e-9
STAGE           = "stage"
CELL            = "stage_cell"

# Reset rail and rst level by variant
RESET_RAIL   = {"low": 0.0, "high": VDD}
RST_ACTIVE   = {"low": VDD, "high": 0.0}
RST_INACTIVE = {"low": 0.0, "high": VDD}


def design():
    return netlist.load_design(DESIGN_PATH)


def sizes():
    return design()["sizing"]["ring_stage"]


def deck(title, reset, body, control, cell=None, supply=VDD, stage=None):
    if cell is None:
        cell = netlist.ring_stage(design(), reset, CELL, DESIGN_PATH.name)
    return "\n".join([
        title,
        *find_kit().corner_lines(process="tt", res="typ", cap="typ"),
        cell,
        starved(stage),
        f".temp {TEMP}",
        f"vdd   vdd  0  {supply}",
        "vss   vss  0  0",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
    ])


# The starving units sit in the ring's mirror banks, so the bench places a
# stage's own units beside the cell, in a stage of the former ports whose
# np and nn are the cell's internal nodes.
def starved(stage=None):
    stage = sizes() if stage is None else stage
    nmos, pmos = stage["starve_nmos"], stage["starve_pmos"]
    return "\n".join([
        f".subckt {STAGE} in out vbn vbp rst vdd vss",
        f"xcell in   out  np   nn   rst  vdd  vss  {CELL}",
        *(f"xmps{unit} np   vbp  vdd  vdd  sg13_lv_pmos  w={pmos['w']:g}u  l={pmos['l']:g}u  "
          f"ng=1" for unit in range(pmos["units"])),
        *(f"xmns{unit} nn   vbn  vss  vss  sg13_lv_nmos  w={nmos['w']:g}u  l={nmos['l']:g}u  "
          f"ng=1" for unit in range(nmos["units"])),
        f".ends {STAGE}",
    ])


# The bench diodes repeat the stage's units, so each stage carries the bench
# current whatever its units.
def bias_lines(stage=None, diode_units=None):
    stage = sizes() if stage is None else stage
    starve_nmos, starve_pmos = stage["starve_nmos"], stage["starve_pmos"]
    current = stage["starve_current_ua"]
    n_units = starve_nmos["units"] if diode_units is None else diode_units
    p_units = starve_pmos["units"] if diode_units is None else diode_units
    return [
        f"ibn   vdd  vbn  {current:g}u",
        *(f"xmbn{unit} vbn  vbn  vss  vss  sg13_lv_nmos  "
          f"w={starve_nmos['w']:g}u  l={starve_nmos['l']:g}u  ng=1" for unit in range(n_units)),
        f"ibp   vbp  vss  {current:g}u",
        *(f"xmbp{unit} vbp  vbp  vdd  vdd  sg13_lv_pmos  "
          f"w={starve_pmos['w']:g}u  l={starve_pmos['l']:g}u  ng=1" for unit in range(p_units)),
    ]


def charge_delay(wiring=False):
    stage = sizes()
    capacitor = stage["timing_cap"]
    node_ff = CMIM_FF_PER_UM2 * capacitor["w"] * capacitor["l"] + stage["device_ff"]
    if wiring:
        node_ff += stage["wiring_ff"]
    swing = stage["vtrip_fraction"] * VDD
    return node_ff * 1e-15 * swing / (stage["starve_current_ua"] * 1e-6)


def extracted_stage(reset):
    # The sign-off run leaves the R-C netlist of each cell; make test runs
    # the sign-off before pytest.
    cell = next(name for name, rail in netlist.STAGE_CELLS.items() if rail == reset)
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no extracted netlist, make signoff writes it")
    text = path.read_text()
    if not re.search(rf"^\.subckt {cell} ", text, re.MULTILINE | re.IGNORECASE):
        pytest.fail(f"{path}: no subcircuit {cell}")
    text = re.sub(rf"^\.subckt {cell} ", f".subckt {CELL} ", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^\.ends {cell}\b", f".ends {CELL}", text,
                  flags=re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------------------
# Inversion
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("reset", ["low", "high"])
def test_stage_inverts(tmp_path, reset):
    body = [
        f"vrst  rst  0  {RST_INACTIVE[reset]}",
        *bias_lines(),
        "vlow  in_low   0  0",
        f"vhigh in_high  0  {VDD}",
        f"xlow  in_low   out_in_low   vbn  vbp  rst  vdd  vss  {STAGE}",
        f"xhigh in_high  out_in_high  vbn  vbp  rst  vdd  vss  {STAGE}",
    ]
    control = ["op", "print v(out_in_low) v(out_in_high)"]
    figures = run(deck("ring stage inversion", reset, body, control), tmp_path / "inverts",
                  figures=("v(out_in_low)", "v(out_in_high)"))

    assert figures["v(out_in_low)"] > VDD - RAIL_TOLERANCE
    assert figures["v(out_in_high)"] < RAIL_TOLERANCE


# ----------------------------------------------------------------------------
# Starved delay
# ----------------------------------------------------------------------------

def delay_figure(tmp_path, reset, edge, cell=None):
    trigger = "rise" if edge == "fall" else "fall"
    half = VDD / 2
    body = [
        f"vrst  rst  0  {RST_INACTIVE[reset]}",
        *bias_lines(),
        f"vin   in   0  pwl(0 0  {RISE_AT:g} 0  {RISE_AT + EDGE_TIME:g} {VDD}  "
        f"{FALL_AT:g} {VDD}  {FALL_AT + EDGE_TIME:g} 0)",
        f"xdut  in   out   vbn  vbp  rst  vdd  vss  {STAGE}",
        f"xload out  next  vbn  vbp  rst  vdd  vss  {STAGE}",
    ]
    control = [
        f"tran 5p {STOP_TIME:g}",
        f"meas tran delay trig v(in) val={half:g} {trigger}=1 targ v(out) val={half:g} {edge}=1",
    ]
    figures = run(deck(f"ring stage {edge} delay", reset, body, control, cell),
                  tmp_path / f"delay_{edge}", figures=("delay",))
    return figures["delay"]


FALL_FAST_MISS = ("titrate:miss:stage_fall_faster_than_charge_estimate: with two 0.81 um by "
                  "3 um starving nmos units the stage falls 35 % faster than C_node * VDD/2 / "
                  "I_starve on the schematic and 37 % on the extracted cell, and the "
                  "estimate leaves out the charge of the internal node")


@pytest.mark.ngspice
@pytest.mark.parametrize("reset", ["low", "high"])
@pytest.mark.parametrize("edge", [
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                 reason=FALL_FAST_MISS)),
    "rise",
])
def test_delay_matches_charge_estimate(tmp_path, reset, edge):
    expected = charge_delay()
    measured = delay_figure(tmp_path, reset, edge)
    assert measured == pytest.approx(expected, rel=DELAY_TOLERANCE), (
        f"{edge} delay {measured * 1e9:.3f} ns against {expected * 1e9:.3f} ns from "
        f"C_node * VDD/2 / I_starve")


EXTRACTED_RISE_MISS = ("titrate:miss:extracted_stage_rise_faster_than_charge_estimate: the "
                       "extracted stage cell without its starving units rises in 1.91 ns "
                       "(low reset) and 1.78 ns (high reset) against 2.59 ns from the "
                       "estimate with the design's 3.2 fF of wiring, 26 and 31 % faster")

# Both stages of the bench are the extracted cell, so the load carries its
# own wiring as a ring neighbour would.
@pytest.mark.ngspice
@pytest.mark.signoff_output
@pytest.mark.parametrize("reset, edge", [
    pytest.param("low", "fall", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                        reason=FALL_FAST_MISS)),
    pytest.param("high", "fall", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                         reason=FALL_FAST_MISS)),
    pytest.param("low", "rise", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                        reason=EXTRACTED_RISE_MISS)),
    pytest.param("high", "rise", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                         reason=EXTRACTED_RISE_MISS)),
])
def test_extracted_delay_matches_charge_estimate(tmp_path, reset, edge):
    expected = charge_delay(wiring=True)
    measured = delay_figure(tmp_path, reset, edge, extracted_stage(reset))
    assert measured == pytest.approx(expected, rel=DELAY_TOLERANCE), (
        f"extracted {edge} delay {measured * 1e9:.3f} ns against {expected * 1e9:.3f} ns "
        f"from C_node * VDD/2 / I_starve with the extracted wiring")


# ----------------------------------------------------------------------------
# Starving units
# ----------------------------------------------------------------------------

UNIT_TOLERANCE = 0.05


def stage_current(tmp_path, units, edge):
    """Current of a stage with the given starving units from a one-unit diode.

    The output is held at mid-rail by a source, with the input set so that
    the edge's starving device alone conducts."""
    stage = copy.deepcopy(sizes())
    for key in ("starve_nmos", "starve_pmos"):
        stage[key]["units"] = units
    level = VDD if edge == "fall" else 0.0
    body = [
        f"vrst  rst  0  {RST_INACTIVE['low']}",
        *bias_lines(stage, diode_units=1),
        f"vin   in   0  {level}",
        f"vout  out  0  {VDD / 2}",
        f"xdut  in   out   vbn  vbp  rst  vdd  vss  {STAGE}",
    ]
    figures = run(deck(f"ring stage current, {units} units", "low", body,
                       ["op", "let stage_ua = abs(i(vout)) * 1e6", "print stage_ua"],
                       stage=stage),
                  tmp_path / f"{edge}_{units}", figures=("stage_ua",))
    return figures["stage_ua"]


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_stage_current_follows_its_units(tmp_path, edge):
    single = stage_current(tmp_path, 1, edge)
    triple = stage_current(tmp_path, 3, edge)
    current = sizes()["starve_current_ua"]
    assert single == pytest.approx(current, rel=UNIT_TOLERANCE)
    assert triple == pytest.approx(3 * single, rel=UNIT_TOLERANCE), (
        f"{edge}: {triple:.3f} uA with three units against {single:.3f} uA with one")


# ----------------------------------------------------------------------------
# Reset hold
# ----------------------------------------------------------------------------

# A held input drives the inverter toward the reset rail, the opposite input
# makes it fight the reset device through the starving devices, which are off.
INPUT_LEVEL = {
    ("low", "held"):      VDD,
    ("low", "opposite"):  0.0,
    ("high", "held"):     0.0,
    ("high", "opposite"): VDD,
}


@pytest.mark.ngspice
@pytest.mark.parametrize("reset", ["low", "high"])
@pytest.mark.parametrize("input_state", ["held", "opposite"])
def test_reset_holds_output_on_rail(tmp_path, reset, input_state):
    body = [
        f"vrst  rst  0  {RST_ACTIVE[reset]}",
        "vbn   vbn  0  0",
        f"vbp   vbp  0  {VDD}",
        f"vin   in   0  {INPUT_LEVEL[(reset, input_state)]}",
        f"xdut  in   out  vbn  vbp  rst  vdd  vss  {STAGE}",
    ]
    control = ["op", "print v(out)"]
    figures = run(deck("ring stage reset", reset, body, control),
                  tmp_path / f"reset_{input_state}", figures=("v(out)",))

    assert abs(figures["v(out)"] - RESET_RAIL[reset]) < RAIL_TOLERANCE


# ----------------------------------------------------------------------------
# Sleep operating point
# ----------------------------------------------------------------------------

# Every enable is low, so both starving devices are off and rst and the input
# sit at the held level. Internal nodes of the device models are counted too.
@pytest.mark.ngspice
@pytest.mark.parametrize("reset", ["low", "high"])
def test_sleep_holds_every_node_on_a_rail(tmp_path, reset):
    held = SLEEP_VDD if reset == "low" else 0.0
    body = [
        f"vrst  rst  0  {held}",
        "vbn   vbn  0  0",
        f"vbp   vbp  0  {SLEEP_VDD}",
        f"vin   in   0  {held}",
        f"xdut  in   out  vbn  vbp  rst  vdd  vss  {STAGE}",
    ]
    figures = run(deck("ring stage sleep", reset, body, ["op", "print all"], supply=SLEEP_VDD),
                  tmp_path / "sleep", figures=("xdut.np", "xdut.nn", "out"))

    voltages = {name: value for name, value in figures.items()
                if not name.endswith("#branch")}
    off_rail = {name: value for name, value in voltages.items()
                if min(abs(value), abs(value - SLEEP_VDD)) >= RAIL_TOLERANCE}
    assert off_rail == {}, f"nodes off both rails in sleep: {off_rail}"
