# ============================================================================
# test_oscillation.py    five-stage gain check of the ring stage
# ============================================================================

import copy
import math
from pathlib import Path

import pytest

from titrate import equations, netlist, oscillation, spice, tables
from titrate.kit import find_kit
from titrate.oscillation import CRITICAL, MARGIN, Result, check_gain, worst
from titrate.tables import Corner, Point

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
LIMITS = ROOT / tables.LIMITS
FOLDER = ROOT / tables.FOLDER
TT     = Corner("tt", "tt", 27.0)


@pytest.fixture(scope="module")
def built():
    tables.build(LIMITS, FOLDER, tables.workers_default(), progress=lambda line: None)
    return FOLDER


def result(corner, supply, gain):
    return Result(corner, supply, 0.45, 0.6, 0.6, 0.1, 1.1, 2e-6, gain)


# ----------------------------------------------------------------------------
# Gain check
# ----------------------------------------------------------------------------

def test_critical_gain_is_1_236():
    assert CRITICAL == pytest.approx(1.2361, abs=1e-4)
    assert oscillation.required() == pytest.approx(MARGIN * 1.2361, abs=1e-3)


@pytest.mark.parametrize("gain", [1.2360, -1.2360, 1.0])
def test_gain_just_below_critical_fails(gain):
    assert not check_gain(gain, margin=1.0)


@pytest.mark.parametrize("gain", [1.2362, -1.2362, 5.0])
def test_gain_just_above_critical_passes(gain):
    assert check_gain(gain, margin=1.0)


def test_gain_against_stated_margin():
    assert not check_gain(0.999 * MARGIN * CRITICAL)
    assert check_gain(1.001 * MARGIN * CRITICAL)
    assert not check_gain(-0.999 * MARGIN * CRITICAL)


@pytest.mark.parametrize("gain", [math.nan, math.inf, "12", None, True])
def test_garbled_gain_fails(gain):
    with pytest.raises(ValueError):
        check_gain(gain)


def test_margin_below_one_is_refused():
    with pytest.raises(ValueError):
        check_gain(5.0, margin=0.5)


def test_worst_corner_in_both_orders():
    low, high = result("ss_cold", 1.08, -3.1), result("ff_hot", 1.32, -9.7)
    assert worst([low, high]) is low
    assert worst([high, low]) is low
    assert worst([result("tt", 1.2, 4.0), result("sf", 1.2, -3.0)]).corner == "sf"
    assert worst([result("sf", 1.2, -3.0), result("tt", 1.2, 4.0)]).corner == "sf"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


# ----------------------------------------------------------------------------
# Small-signal model against the hand formula
# ----------------------------------------------------------------------------

class FixedTable:
    """Table stand-in that returns one small-signal point per device length."""

    def __init__(self, points):
        self.points = points

    def lookup(self, width, length, vgs, vds, vsb=0.0):
        return self.points[length]


def stage_sizes(starve_width):
    return {
        "starve_nmos": {"w": starve_width, "l": 1.0},
        "starve_pmos": {"w": starve_width, "l": 1.0},
        "inv_nmos":    {"w": 1.0, "l": 0.13},
        "inv_pmos":    {"w": 1.0, "l": 0.13},
        "reset_nmos":  {"w": 1.0, "l": 0.5},
    }


def point(gm, gds, gmb=0.0):
    return Point(id_w=1e-6, gm_id=gm / 1e-6, gds_id=gds / 1e-6, gmb_id=gmb / 1e-6,
                 cgate_w=1e-15, cdrain_w=1e-15, cgdol_w=0.5e-15)


def test_unstarved_stage_is_the_push_pull_inverter():
    # A starving device with a huge gds shorts its source node, leaving
    # -(gm_n + gm_p) / (gds_n + gds_p), Section 6.1 of the amplifiers chapter
    nmos = FixedTable({1.0: point(1e-6, 1e3), 0.13: point(60e-6, 4e-6, 9e-6),
                       0.5: point(1e-12, 1e-15)})
    pmos = FixedTable({1.0: point(1e-6, 1e3), 0.13: point(30e-6, 2e-6, 5e-6)})
    gain = oscillation.small_signal_gain(stage_sizes(1.0), nmos, pmos,
                                         0.5, 0.6, 1.2, 0.6, 0.1, 1.1)
    assert gain == pytest.approx(equations.mos_inverter_gain(90e-6, 4e-6, 2e-6), rel=1e-6)
    assert gain == pytest.approx(-15.0, rel=1e-6)


def test_starving_gds_degenerates_the_stage():
    # With gmb = 0 and gds_n = gds_p = 0 the source node divides the input:
    # vns/vin = gm / (gm + gds_s), so each half gives gm gds_s / (gm + gds_s)
    gm, gds_s, gds_out = 60e-6, 20e-6, 1e-6
    nmos = FixedTable({1.0: point(1e-6, gds_s), 0.13: point(gm, 1e-18),
                       0.5: point(1e-12, gds_out)})
    pmos = FixedTable({1.0: point(1e-6, gds_s), 0.13: point(gm, 1e-18)})
    gain = oscillation.small_signal_gain(stage_sizes(1.0), nmos, pmos,
                                         0.5, 0.6, 1.2, 0.6, 0.1, 1.1)
    half = gm * gds_s / (gm + gds_s)
    assert gain == pytest.approx(-2 * half / gds_out, rel=1e-6)
    assert gain == pytest.approx(-30.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def ac_gain(design, supply, folder):
    kit = find_kit()
    sizes = netlist.stage_sizes(design)
    current = sizes["starve_current_ua"]
    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]

    # The inductor closes the loop at DC only, so input equals output and the
    # capacitor drives the input at 10 Hz. The stage's starving units, which
    # the ring's mirror banks hold, sit beside it.
    deck = "\n".join([
        "* ring stage gain at its switching point",
        *kit.corner_lines("tt"),
        ".temp 27",
        netlist.ring_stage(design),
        f"vdd  vdd  0  {supply}",
        f"ibn  vdd  vbn  {current / starve_n['units']}u",
        f"xdn  vbn  vbn  0  0  sg13_lv_nmos  w={starve_n['w']}u  l={starve_n['l']}u  ng=1",
        f"ibp  vbp  0  {current / starve_p['units']}u",
        f"xdp  vbp  vbp  vdd  vdd  sg13_lv_pmos  w={starve_p['w']}u  l={starve_p['l']}u  ng=1",
        "xdut in  out  np  nn  0  vdd  0  ring_stage",
        *(f"xmps{unit} np  vbp  vdd  vdd  sg13_lv_pmos  w={starve_p['w']}u  l={starve_p['l']}u  "
          f"ng=1" for unit in range(starve_p["units"])),
        *(f"xmns{unit} nn  vbn  0  0  sg13_lv_nmos  w={starve_n['w']}u  l={starve_n['l']}u  "
          f"ng=1" for unit in range(starve_n["units"])),
        "lfb  out  in  1e9",
        "cin  in  drive  1",
        "vac  drive  0  0  ac 1",
        ".control",
        "op",
        "let v_switch = v(in)",
        "print v_switch",
        "ac lin 1 10 10",
        "let gain = vm(out) / vm(in)",
        "print gain",
        ".endc",
        ".end",
    ])
    return spice.run(deck, folder, ("v_switch", "gain"), kit)


def in_units(design, units):
    # The same starving current through units devices of 1/units the width
    design = copy.deepcopy(design)
    sections = design["sizing"]
    for section, name in [("ring_stage", "starve_nmos"), ("ring_stage", "starve_pmos"),
                          ("bias", "diode"), ("bias", "mirror_nmos"), ("bias", "mirror_pmos")]:
        device = sections[section][name]
        device["w"], device["units"] = device["w"] / units, units
    return design


@pytest.mark.ngspice
@pytest.mark.parametrize("supply, units", [(1.08, 1), (1.32, 1), (1.2, 2)])
def test_gain_matches_ac_analysis(built, supply, units, tmp_path):
    design = in_units(netlist.load_design(DESIGN), units)
    found = oscillation.stage_gain(design, TT, supply, built)
    direct = ac_gain(design, supply, tmp_path / "ac")
    assert found.vswitch == pytest.approx(direct["v_switch"], abs=0.02)
    assert abs(found.gain) == pytest.approx(direct["gain"], rel=0.10)


@pytest.mark.ngspice
def test_gain_table_covers_every_corner_and_supply(built):
    design = netlist.load_design(DESIGN)
    results = oscillation.gain_table(design, LIMITS, built)
    assert len(results) == 7 * 3
    assert {(entry.corner, entry.supply) for entry in results} == \
        {(corner.name, supply) for corner in tables.corners(LIMITS)
         for supply in oscillation.SUPPLIES}
    failed = [f"{entry.corner} {entry.supply} V {entry.gain:.2f}"
              for entry in results if not entry.passed]
    assert not failed
