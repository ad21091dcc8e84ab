# ============================================================================
# test_tap_buffer.py    clk_ring of the five-stage ring on the schematic
# ============================================================================

from pathlib import Path

import pytest

from titrate import netlist, sizer, spice
from titrate.kit import find_kit

ROOT   = Path(__file__).resolve().parents[1]
SIZED  = ROOT / "designs" / "wakeup_40mhz.sized.toml"
VDD    = 1.2
RAIL   = 0.05


def deck(current_ua):
    design = sizer.load_sized(SIZED)
    stage = design["sizing"]["ring_stage"]
    starve_n, starve_p = stage["starve_nmos"], stage["starve_pmos"]
    cells = netlist.cells(design)
    if current_ua:
        # one bench diode for every starving unit of a stage
        bias = [
            f"ibn   vdd  vbn  {current_ua:g}u",
            *(f"xmbn{unit} vbn  vbn  vss  vss  sg13_lv_nmos  w={starve_n['w']:g}u  "
              f"l={starve_n['l']:g}u  ng=1" for unit in range(starve_n["units"])),
            f"ibp   vbp  vss  {current_ua:g}u",
            *(f"xmbp{unit} vbp  vbp  vdd  vdd  sg13_lv_pmos  w={starve_p['w']:g}u  "
              f"l={starve_p['l']:g}u  ng=1" for unit in range(starve_p["units"])),
        ]
    else:
        # No starving current: the bias rails sit at their off rails
        bias = ["vbn   vbn  0  0", f"vbp   vbp  0  {VDD}"]
    return "\n".join([
        f"* ring with {current_ua:g} uA a stage",
        *find_kit().corner_lines(),
        ".temp 27",
        cells["ring_stage"], cells["ring_stage_high"], cells["ring_nand_stage"],
        cells["tap_buffer"], cells["ring"],
        f"vdd   vdd  0  {VDD}",
        "vss   vss  0  0",
        *bias,
        f"vring ring_en  0  pwl(0 0 20n 0 20.1n {VDD})",
        "xring vbn  vbp  ring_en  clk_ring  vdd  vss  ring",
        ".control",
        "tran 50p 300n",
        "meas tran ring_max max v(clk_ring) from=0 to=300n",
        ".endc",
        ".end",
    ])


@pytest.mark.ngspice
def test_no_clk_ring_edge_without_starving_current(tmp_path):
    found = spice.run(deck(0), tmp_path / "zero", ("ring_max",))
    assert found["ring_max"] < RAIL


@pytest.mark.ngspice
def test_first_edge_with_starving_current(tmp_path):
    current = sizer.load_sized(SIZED)["sizing"]["ring_stage"]["starve_current_ua"]
    found = spice.run(deck(current), tmp_path / "running", ("ring_max",))
    assert found["ring_max"] > VDD - RAIL
