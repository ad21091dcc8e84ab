# ============================================================================
# test_layout.py    cell layouts from the kit's PCells
# ============================================================================

import copy
import re
from pathlib import Path

import pytest

from titrate import cell_layout, layout, netlist

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
DBU    = 0.001

LOGIC_CELLS = ("tap_buffer", "clock_gate")
CELLS       = sorted([*netlist.STAGE_CELLS, *LOGIC_CELLS])


def port_metals(signals):
    return {**{port: "Metal2" for port in signals.split()}, "vdd": "Metal1", "vss": "Metal1"}


PORTS = {
    "ring_stage":      port_metals("in out vbn vbp rst"),
    "ring_stage_high": port_metals("in out vbn vbp rst"),
    "tap_buffer":      port_metals("tap ring_en clk_ring"),
    "clock_gate":      port_metals("clk_ring gate_en gate_open clk_out"),
}

# Kit PCells each cell must instance
PCELLS = {
    "ring_stage":      {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "ring_stage_high": {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "tap_buffer":      {"nmos", "pmos", "ptap1", "ntap1"},
    "clock_gate":      {"nmos", "pmos", "ptap1", "ntap1"},
}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# PCell instances by variant: starving pair, inverter pair, reset and np hold
DEVICES = {
    "ring_stage":      {"nmos": 4, "pmos": 2},
    "ring_stage_high": {"nmos": 2, "pmos": 3},
}

# Wide inverter and small plate, where the PCell's TopMetal1 is under TM1.a
WIDE = {
    "inv_nmos":   {"w": 1.0, "l": 0.13},
    "inv_pmos":   {"w": 2.0, "l": 0.13},
    "timing_cap": {"w": 2.2, "l": 2.2},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = layout.build(DESIGN, folder)
    db = layout.load_pcells()
    read = {}
    for path in paths:
        loaded = db.Layout()
        loaded.read(str(path))
        read[path.stem] = loaded
    return db, read


def top(loaded):
    cells = list(loaded.top_cells())
    assert len(cells) == 1
    return cells[0]


def drawn_devices(loaded):
    counted = {"nmos": 0, "pmos": 0}
    for instance in top(loaded).each_inst():
        kind = loaded.cell(instance.cell_index).name.split("$")[0]
        if kind in counted:
            counted[kind] += 1
    return counted


def netlist_devices(text):
    counted = {"nmos": 0, "pmos": 0}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            for model, kind in MODELS.items():
                if model in fields:
                    counted[kind] += 1
    return counted


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def test_every_cell_is_drawn(built):
    _, read = built
    assert sorted(read) == CELLS
    for name, loaded in read.items():
        assert top(loaded).name == name


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled_on_metal_in_top_cell(built, name):
    db, read = built
    loaded = read[name]
    cell = top(loaded)
    for port, metal in PORTS[name].items():
        text_layer = loaded.layer(*TEXT[metal])
        drawn = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS[metal])))
        texts = [shape for shape in cell.shapes(text_layer).each() if shape.is_text()
                 and shape.text_string == port]
        assert len(texts) == 1, f"{name}: port {port} not labelled once on {metal}"
        point = texts[0].text.trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (drawn & probe).is_empty(), f"{name}: label {port} is off its metal"


@pytest.mark.parametrize("name", CELLS)
def test_devices_are_kit_pcells(built, name):
    _, read = built
    loaded = read[name]
    children = {loaded.cell(index).name.split("$")[0]
                for index in top(loaded).each_child_cell()}
    assert PCELLS[name] <= children


@pytest.mark.parametrize("name", CELLS)
def test_device_counts_match_netlist(built, name):
    _, read = built
    text = netlist.cells(netlist.load_design(DESIGN))[name]
    assert drawn_devices(read[name]) == netlist_devices(text)


def test_logic_device_counts():
    texts = netlist.cells(netlist.load_design(DESIGN))
    totals = {name: sum(netlist_devices(texts[name]).values()) for name in LOGIC_CELLS}
    assert totals == {"tap_buffer": 10, "clock_gate": 22}


@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_capacitor_plates_reach_stacks(built, name):
    db, read = built
    loaded = read[name]
    cell = top(loaded)
    for via in ("Via4", "TopVia1"):
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS[via])))
        assert not region.is_empty(), f"{name}: no {via}"


@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_hold_nmos_only_in_low_reset(built, name):
    _, read = built
    assert drawn_devices(read[name]) == DEVICES[name]


# ----------------------------------------------------------------------------
# Top plate metal
# ----------------------------------------------------------------------------

def drawn_top_metal(sizes):
    db = layout.load_pcells()
    design = copy.deepcopy(netlist.load_design(DESIGN))
    design["sizing"]["ring_stage"].update(sizes)
    found = {}
    for name, reset in netlist.STAGE_CELLS.items():
        loaded = db.Layout()
        loaded.dbu = DBU
        cell = layout.ring_stage(db, loaded, design, reset, name)
        metal = loaded.layer(*layout.LAYERS["TopMetal1"])
        found[name] = db.Region(cell.begin_shapes_rec(metal)).merged()
    return found


@pytest.mark.parametrize("sizes", [{}, WIDE], ids=["design", "wide"])
def test_top_plate_metal_meets_tm1_rules(sizes):
    limit = round(layout.TOP_WIDE / DBU)
    for name, region in drawn_top_metal(sizes).items():
        assert region.count() == 1, f"{name}: top plate metal is not one piece"
        assert region.width_check(limit).is_empty(), f"{name}: TopMetal1 under TM1.a"
        assert region.space_check(limit).is_empty(), f"{name}: TopMetal1 notch under TM1.b"


# ----------------------------------------------------------------------------
# Starving units
# ----------------------------------------------------------------------------

def units_design(stage, bias=2):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    for section, count in (("ring_stage", stage), ("bias", bias)):
        for device in netlist.UNIT_DEVICES[section]:
            design["sizing"][section][device]["units"] = count
    return design


def drawn_stage(design, name):
    db = layout.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    return db, loaded, layout.ring_stage(db, loaded, design, netlist.STAGE_CELLS[name], name)


def drawn_sizes(cell):
    """(kind, w, l) of every transistor PCell instance of the cell."""
    found = []
    for instance in cell.each_inst():
        kind = instance.cell.name.split("$")[0]
        if kind in MODELS.values():
            params = instance.pcell_parameters_by_name()
            found.append((kind, params["w"], params["l"]))
    return found


@pytest.mark.parametrize("units", [1, 2, 3])
@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_starving_units_drawn_as_separate_devices(units, name):
    design = units_design(units)
    _, _, cell = drawn_stage(design, name)
    found = drawn_sizes(cell)
    stage = design["sizing"]["ring_stage"]
    for key, kind in (("starve_nmos", "nmos"), ("starve_pmos", "pmos")):
        unit = (kind, f"{stage[key]['w']:g}u", f"{stage[key]['l']:g}u")
        assert found.count(unit) == units, f"{name}: {key} drawn {found.count(unit)} times"
    text = netlist.cells(design)[name]
    counted = {kind: sum(1 for entry in found if entry[0] == kind) for kind in ("nmos", "pmos")}
    assert counted == netlist_devices(text)


@pytest.mark.parametrize("units", [1, 2, 3])
@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_stage_metal_meets_width_and_space(units, name):
    db, loaded, cell = drawn_stage(units_design(units), name)
    for metal, (width, space) in METAL_RULES.items():
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS[metal]))).merged()
        assert region.width_check(round(width / DBU)).is_empty(), f"{name}: {metal} width"
        assert region.space_check(round(space / DBU)).is_empty(), f"{name}: {metal} space"


# Three units push the inverter right of the plate's own via place
@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_top_plate_lands_on_the_out_track_with_units(name):
    db, loaded, cell = drawn_stage(units_design(3), name)
    metal = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS["Metal2"]))).merged()
    stack = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS["Via2"])))
    labels = {shape.text_string: shape.text.trans.disp
              for shape in cell.shapes(loaded.layer(*TEXT["Metal2"])).each() if shape.is_text()}
    pieces = {}
    for port in ("in", "out"):
        point = db.Point(labels[port].x, labels[port].y)
        found = [piece for piece in metal.each() if piece.inside(point)]
        assert len(found) == 1, f"{name}: port {port} on {len(found)} Metal2 pieces"
        pieces[port] = db.Region(found[0])
    assert not (pieces["out"] & stack).is_empty(), f"{name}: no plate stack on out"
    assert (pieces["in"] & stack).is_empty(), f"{name}: the plate stack touches in"


def test_layout_build_refuses_unshared_units(tmp_path):
    path = tmp_path / "unshared.toml"
    text, count = re.subn(r"^(diode\s*=\s*\{\s*w\s*=\s*)[0-9.]+", r"\g<1>9.99",
                          DESIGN.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="one nmos unit"):
        layout.build(path, tmp_path / "gds")


# ----------------------------------------------------------------------------
# Logic cells at other widths
# ----------------------------------------------------------------------------

# Width and space of the routing metals in um, M1.a, M1.b, M2.a and M2.b
METAL_RULES = {"Metal1": (0.16, 0.18), "Metal2": (0.20, 0.21)}


def scaled_design(factor):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    for section in ("logic", "driver"):
        for entry in design["sizing"][section].values():
            entry["w"] = round(entry["w"] * factor, 3)
    return design


@pytest.mark.parametrize("factor", [1, 1.5, 2])
@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_logic_metal_meets_width_and_space(factor, name):
    db = layout.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    cell = getattr(cell_layout, name)(db, loaded, scaled_design(factor))
    for metal, (width, space) in METAL_RULES.items():
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS[metal]))).merged()
        assert region.width_check(round(width / DBU)).is_empty(), f"{name}: {metal} width"
        assert region.space_check(round(space / DBU)).is_empty(), f"{name}: {metal} space"


def test_unequal_lengths_in_a_column_fail():
    design = scaled_design(1)
    design["sizing"]["logic"]["pmos"]["l"] = 0.2
    db = layout.load_pcells()
    loaded = db.Layout()
    with pytest.raises(layout.LayoutError, match="one poly line"):
        cell_layout.tap_buffer(db, loaded, design)


# ----------------------------------------------------------------------------
# Bad set-up
# ----------------------------------------------------------------------------

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT"):
        layout.load_pcells()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(layout.LayoutError, match=str(tmp_path)):
        layout.load_pcells()
