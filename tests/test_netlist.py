# ============================================================================
# test_netlist.py    ring stage netlists from the template
# ============================================================================

import copy
import importlib.util
import re
from pathlib import Path

import pytest

from titrate import netlist

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
CASES  = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
PORTS  = "in out np nn rst vdd vss"
STAGES = 5

# Unit devices of each bank, by instance prefix and section and key of the
# design file
BANK_UNITS = {
    "nmos_bank": {"xdn": ("bias", "diode"), "xmm": ("bias", "mirror_nmos"),
                  "xmns": ("ring_stage", "starve_nmos")},
    "pmos_bank": {"xdp": ("bias", "mirror_pmos"), "xmps": ("ring_stage", "starve_pmos")},
}
STAGE_PREFIXES = ("xmns", "xmps")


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
    assert sorted(found) == ["xct", "xmni", "xmpi", "xmr"]


def test_stage_inverter_runs_between_its_internal_nodes():
    for text in (netlist.ring_stage(netlist.load_design(DESIGN), "low"),
                 netlist.ring_nand_stage(netlist.load_design(DESIGN))):
        found = devices(text)
        assert found["xmpi"][1:5] == ["out", "in", "np", "vdd"]
        assert found["xmni"][3:5] == ["nn", "vss"]
        assert not any(name.startswith(STAGE_PREFIXES) for name in found)


def test_sizes_follow_design():
    design = netlist.load_design(DESIGN)
    found = devices(netlist.ring_stage(design, "low"))
    sizes = design["sizing"]["ring_stage"]
    assert f"w={sizes['inv_nmos']['w']:g}u" in found["xmni"]
    assert f"l={sizes['inv_pmos']['l']:g}u" in found["xmpi"]
    assert found["xct"][1:4] == ["out", "vss", "cap_cmim"]
    assert f"w={sizes['timing_cap']['w']:g}u" in found["xct"]


def test_build_writes_every_cell(tmp_path):
    written = netlist.build(DESIGN, tmp_path)
    assert sorted(path.name for path in written) == sorted(
        f"{name}.spice" for name in
        ("ring_stage", "ring_stage_high", "ring_nand_stage", "tap_buffer", "nmos_bank",
         "pmos_bank", "ring", "bias_core", "clock_gate", "wakeup_clock"))


def test_macro_holds_every_cell_it_instantiates(tmp_path):
    text = netlist.wakeup_clock(netlist.load_design(DESIGN))
    defined = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert defined[-1] == "wakeup_clock" and len(defined) == len(set(defined))
    used = {line.split()[-1] for line in text.splitlines()
            if line.startswith("x") and "=" not in line}
    assert used <= set(defined)
    assert text.splitlines()[0] == "* wakeup_clock"


# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------

def with_units(stage=1, bias=1):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    for section, count in (("ring_stage", stage), ("bias", bias)):
        for device in netlist.UNIT_DEVICES[section]:
            design["sizing"][section][device]["units"] = count
    return design


def units_of(found, prefix):
    return sorted(name for name in found if name[len(prefix):].isdigit()
                  and name.startswith(prefix))


def unit_lines(text, prefixes):
    """Lines of the unit devices, with the unit number taken off each name."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.startswith("x") else ""
        for prefix in prefixes:
            if name.startswith(prefix) and name[len(prefix):].isdigit():
                lines.append(line.replace(name, prefix, 1))
    return lines


def bank_prefixes(cell):
    return tuple(BANK_UNITS[cell])


@pytest.mark.parametrize("stage, bias", [(1, 1), (2, 3), (3, 2)])
def test_units_are_repeated_instances(stage, bias):
    design = with_units(stage, bias)
    texts = netlist.cells(design)
    for cell, units in BANK_UNITS.items():
        found = devices(texts[cell])
        for prefix, (section, key) in units.items():
            count = stage * STAGES if section == "ring_stage" else bias
            names = units_of(found, prefix)
            assert names == sorted(f"{prefix}{unit}" for unit in range(count)), cell
            entry = design["sizing"][section][key]
            assert f"w={entry['w']:g}u" in found[names[0]]
            assert f"l={entry['l']:g}u" in found[names[0]]
        assert units_of(found, "xdum") == ["xdum0", "xdum1"]
    assert not any("m=" in word for text in texts.values()
                   for line in text.splitlines() if line.startswith("x")
                   for word in line.split())


@pytest.mark.parametrize("cell, prefix, rail", [("nmos_bank", "xmns", "nn"),
                                                ("pmos_bank", "xmps", "np")])
def test_each_stage_takes_its_own_units(cell, prefix, rail):
    found = devices(netlist.cells(with_units(3, 2))[cell])
    drains = [found[f"{prefix}{unit}"][1] for unit in range(3 * STAGES)]
    assert drains == [f"{rail}{stage}" for stage in range(1, STAGES + 1) for _ in range(3)]


def test_bank_dummies_sit_on_the_off_rail():
    texts = netlist.cells(with_units())
    for cell, rail in (("nmos_bank", "vss"), ("pmos_bank", "vdd")):
        found = devices(texts[cell])
        for name in ("xdum0", "xdum1"):
            assert found[name][1:5] == [rail] * 4, cell


def test_reference_devices_left_the_bias_core():
    found = devices(netlist.cells(with_units())["bias_core"])
    assert not any(name.startswith(("xdn", "xmm", "xdp")) for name in found)


def test_ring_joins_stages_to_their_bank_units():
    found = devices(netlist.cells(with_units())["ring"])
    assert found["xnb"][1:] == ["vbn", "vbp", "nn1", "nn2", "nn3", "nn4", "nn5", "vss",
                                "nmos_bank"]
    assert found["xpb"][1:] == ["vbp", "np1", "np2", "np3", "np4", "np5", "vdd", "pmos_bank"]
    for stage in range(2, STAGES + 1):
        assert found[f"xs{stage}"][3:5] == [f"np{stage}", f"nn{stage}"]
    assert found["xs1"][5:7] == ["np1", "nn1"]


def test_units_change_only_the_unit_devices():
    single, double = netlist.cells(with_units(1, 1)), netlist.cells(with_units(2, 2))
    for cell in BANK_UNITS:
        prefixes = bank_prefixes(cell)
        doubled = [line for line in unit_lines(single[cell], prefixes) for _ in range(2)]
        assert sorted(unit_lines(double[cell], prefixes)) == sorted(doubled)
        rest = [[line for line in text.splitlines() if line not in unit_lines(text, prefixes)
                 and not any(line.startswith(prefix) for prefix in prefixes)]
                for text in (single[cell], double[cell])]
        assert rest[0] == rest[1]
    for cell in ("ring_stage", "ring_nand_stage", "bias_core"):
        assert single[cell] == double[cell]


def bad_units(section, device, value):
    design = with_units()
    if value is None:
        del design["sizing"][section][device]["units"]
    else:
        design["sizing"][section][device]["units"] = value
    return design


@pytest.mark.parametrize("section, device", [
    ("ring_stage", "starve_nmos"), ("ring_stage", "starve_pmos"), ("bias", "diode"),
    ("bias", "mirror_nmos"), ("bias", "mirror_pmos"),
])
@pytest.mark.parametrize("value", [None, 0, -1, 1.5, 2.0, "2", True])
def test_bad_units_are_refused_by_name(section, device, value):
    design = bad_units(section, device, value)
    with pytest.raises(netlist.NetlistError, match=f"sizing.{section}.{device}.units"):
        netlist.cells(design, "bad.toml")


def test_one_unit_is_the_least_taken():
    design = bad_units("ring_stage", "starve_nmos", 1)
    found = devices(netlist.nmos_bank(design))
    assert units_of(found, "xmns") == sorted(f"xmns{unit}" for unit in range(STAGES))


@pytest.mark.parametrize("section, device", [("ring_stage", "inv_nmos"), ("bias", "ok_sink")])
def test_units_on_another_device_are_refused(section, device):
    design = with_units()
    design["sizing"][section][device]["units"] = 2
    with pytest.raises(netlist.NetlistError, match=f"sizing.{section}.{device}.units is set"):
        netlist.cells(design)


# Each pair differs in one dimension, once with the reference larger and once
# with the other device larger
@pytest.mark.parametrize("section, device, reference", [
    ("ring_stage", "starve_nmos", "sizing.bias.diode"),
    ("bias", "mirror_nmos", "sizing.bias.diode"),
    ("ring_stage", "starve_pmos", "sizing.bias.mirror_pmos"),
])
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_unshared_unit_is_refused(section, device, reference, key, factor):
    design = with_units()
    entry = design["sizing"][section][device]
    entry[key] = entry[key] * factor
    with pytest.raises(netlist.NetlistError) as error:
        netlist.cells(design, "unshared.toml")
    assert f"sizing.{section}.{device}" in str(error.value)
    assert reference in str(error.value)
    assert "unshared.toml" in str(error.value)


def test_unshared_diode_is_refused_against_the_stage():
    design = with_units()
    design["sizing"]["bias"]["diode"]["w"] *= 2
    with pytest.raises(netlist.NetlistError, match="sizing.bias.mirror_nmos .* and "
                                                   "sizing.bias.diode .* one nmos unit"):
        netlist.cells(design)


def test_shared_units_of_each_kind():
    units = netlist.unit_sizes(with_units(2, 3))
    stage = netlist.load_design(DESIGN)["sizing"]["ring_stage"]
    assert units == {"nmos": (stage["starve_nmos"]["w"], stage["starve_nmos"]["l"]),
                     "pmos": (stage["starve_pmos"]["w"], stage["starve_pmos"]["l"])}


def test_build_refuses_unshared_units(tmp_path):
    path = tmp_path / "unshared.toml"
    text, count = re.subn(r"^(mirror_pmos\s*=\s*\{\s*w\s*=\s*)[0-9.]+", r"\g<1>9.99",
                          DESIGN.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="one pmos unit"):
        netlist.build(path, tmp_path / "out")
    assert not (tmp_path / "out" / "ring_stage.spice").exists()


# ----------------------------------------------------------------------------
# Fault patch of the starving units
# ----------------------------------------------------------------------------

def fault_generator():
    spec = importlib.util.spec_from_file_location("halve_starving_nmos",
                                                  FAULTS / "halve_starving_nmos.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# A sized file cut down to the tables the patch reads, every mirror at units
SIZED = """\
[target]
frequency  = "40 MHz"

[sizing.ring_stage]
starve_current_ua = 4
starve_nmos       = {{ w = 1.59, l = 3, units = {units} }}
starve_pmos       = {{ w = 3.18, l = 2, units = {units} }}

[sizing.bias]
diode             = {{ w = 1.59, l = 3, units = {units} }}
mirror_nmos       = {{ w = 1.59, l = 3, units = {units} }}
"""
NMOS_LINE = "starve_nmos       = {{ w = 1.59, l = 3, units = {units} }}"


def sized_text(units):
    return SIZED.format(units=units)


@pytest.mark.parametrize("units", [2, 4])
def test_fault_halves_the_stage_units_alone(units):
    generator = fault_generator()
    text = sized_text(units)
    patched = generator.halved(text, "sized")
    before, after = text.splitlines(), patched.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [(NMOS_LINE.format(units=units), NMOS_LINE.format(units=units // 2))]
    patch = generator.patch(text, "sized")
    assert patch.startswith("Deliberate test bug")
    assert f"-{NMOS_LINE.format(units=units)}\n+{NMOS_LINE.format(units=units // 2)}\n" \
        in patch


@pytest.mark.parametrize("text, words", [
    (sized_text(1), "units is 1"),
    (sized_text(3), "units is 3"),
    (sized_text(2).replace(NMOS_LINE.format(units=2), "starve_nmos = { w = 1.59, l = 3 }"),
     "units is None"),
    ("[sizing.ring_stage\nstarve_nmos = 1", "sized: "),
    (sized_text(2).replace(NMOS_LINE.format(units=2) + "\n", "")
     + "\n[sizing.ring_stage.starve_nmos]\nw = 1.59\nl = 3\nunits = 2\n",
     "0 starve_nmos lines"),
])
def test_fault_refuses_what_it_cannot_halve(text, words):
    generator = fault_generator()
    with pytest.raises(generator.FaultError, match=words):
        generator.halved(text, "sized")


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
