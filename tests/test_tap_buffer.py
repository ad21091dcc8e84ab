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
    starve_n = design["sizing"]["ring_stage"]["starve_nmos"]
    diode = design["sizing"]["bias"]["diode"]
    cells = netlist.cells(design)
    if current_ua:
        # The reference diode of the nmos bank mirrors the bench current into
        # every stage, and the bank's nmos-to-pmos mirror sets vbp
        bias = [f"ibn   vdd  vbn  {current_ua * diode['units'] / starve_n['units']:g}u"]
    else:
        # No starving current: the bias rails sit at their off rails
        bias = ["vbn   vbn  0  0", f"vbp   vbp  0  {VDD}"]
    return "\n".join([
        f"* ring with {current_ua:g} uA a stage",
        *find_kit().corner_lines(),
        ".temp 27",
        cells["ring_stage"], cells["ring_stage_high"], cells["ring_nand_stage"],
        cells["tap_buffer"], cells["nmos_bank"], cells["pmos_bank"], cells["ring"],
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
