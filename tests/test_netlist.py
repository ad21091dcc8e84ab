# ============================================================================
# test_netlist.py    ring stage netlists from the template
# ============================================================================

from pathlib import Path

import pytest

from titrate import netlist

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
CASES  = Path(__file__).resolve().parent / "cases"
PORTS  = "in out vbn vbp rst vdd vss"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("x")}


# ----------------------------------------------------------------------------
# Good design
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reset", ["low", "high"])
def test_ports_in_order(reset):
    text = netlist.ring_stage(netlist.load_design(DESIGN), reset, "stage")
    assert f".subckt stage {PORTS}" in text
    assert text.rstrip().endswith(".ends stage")


def test_reset_low_is_nmos_to_vss():
    found = devices(netlist.ring_stage(netlist.load_design(DESIGN), "low"))
    assert found["xmr"][1:5] == ["out", "rst", "vss", "vss"]
    assert found["xmr"][5] == "sg13_lv_nmos"


def test_reset_high_is_pmos_to_vdd():
    found = devices(netlist.ring_stage(netlist.load_design(DESIGN), "high"))
    assert found["xmr"][1:5] == ["out", "rst", "vdd", "vdd"]
    assert found["xmr"][5] == "sg13_lv_pmos"


def test_reset_low_holds_np_at_vss():
    design = netlist.load_design(DESIGN)
    found = devices(netlist.ring_stage(design, "low"))
    reset_nmos = design["sizing"]["ring_stage"]["reset_nmos"]
    assert found["xmh"][1:6] == ["np", "rst", "vss", "vss", "sg13_lv_nmos"]
    assert f"w={reset_nmos['w']:g}u" in found["xmh"]
    assert f"l={reset_nmos['l']:g}u" in found["xmh"]


def test_reset_high_has_no_hold():
    found = devices(netlist.ring_stage(netlist.load_design(DESIGN), "high"))
    assert "xmh" not in found
    assert sorted(found) == ["xct", "xmni", "xmns", "xmpi", "xmps", "xmr"]


def test_sizes_follow_design():
    design = netlist.load_design(DESIGN)
    found = devices(netlist.ring_stage(design, "low"))
    sizes = design["sizing"]["ring_stage"]
    assert f"w={sizes['starve_nmos']['w']:g}u" in found["xmns"]
    assert f"l={sizes['starve_pmos']['l']:g}u" in found["xmps"]
    assert found["xct"][1:4] == ["out", "vss", "cap_cmim"]
    assert f"w={sizes['timing_cap']['w']:g}u" in found["xct"]


def test_build_writes_every_cell(tmp_path):
    written = netlist.build(DESIGN, tmp_path)
    assert sorted(path.name for path in written) == sorted(
        f"{name}.spice" for name in
        ("ring_stage", "ring_stage_high", "ring_nand_stage", "tap_buffer", "ring",
         "bias_core", "clock_gate", "wakeup_clock"))


def test_macro_holds_every_cell_it_instantiates(tmp_path):
    text = netlist.wakeup_clock(netlist.load_design(DESIGN))
    defined = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert defined[-1] == "wakeup_clock" and len(defined) == len(set(defined))
    used = {line.split()[-1] for line in text.splitlines()
            if line.startswith("x") and "=" not in line}
    assert used <= set(defined)
    assert text.splitlines()[0] == "* wakeup_clock"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, field", [
    ("design_missing_cap.toml",     "timing_cap"),
    ("design_text_width.toml",      "starve_nmos.w"),
    ("design_negative_length.toml", "inv_nmos.l"),
])
def test_bad_sizes_name_the_field(case, field):
    design = netlist.load_design(CASES / case)
    with pytest.raises(netlist.NetlistError, match=field):
        netlist.ring_stage(design, "low", source=case)


def test_garbled_design_fails():
    with pytest.raises(netlist.NetlistError, match="design_garbled.toml"):
        netlist.load_design(CASES / "design_garbled.toml")


def test_missing_design_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.load_design(tmp_path / "absent.toml")


def test_unknown_reset_rail_fails():
    with pytest.raises(netlist.NetlistError, match="reset rail"):
        netlist.ring_stage(netlist.load_design(DESIGN), "middle")
