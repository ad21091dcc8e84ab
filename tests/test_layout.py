# ============================================================================
# test_layout.py    ring stage layout from the kit's PCells
# ============================================================================

import copy
from pathlib import Path

import pytest

from titrate import layout, netlist

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wakeup_40mhz.toml"
PORTS  = {"in": "Metal2", "out": "Metal2", "vbn": "Metal2", "vbp": "Metal2",
          "rst": "Metal2", "vdd": "Metal1", "vss": "Metal1"}
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
DBU    = 0.001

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


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def test_every_stage_is_drawn(built):
    _, read = built
    assert sorted(read) == sorted(netlist.STAGE_CELLS)
    for name, loaded in read.items():
        assert top(loaded).name == name


@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_ports_labelled_on_metal_in_top_cell(built, name):
    db, read = built
    loaded = read[name]
    cell = top(loaded)
    for port, metal in PORTS.items():
        text_layer = loaded.layer(*TEXT[metal])
        drawn = db.Region(cell.begin_shapes_rec(loaded.layer(*layout.LAYERS[metal])))
        texts = [shape for shape in cell.shapes(text_layer).each() if shape.is_text()
                 and shape.text_string == port]
        assert len(texts) == 1, f"{name}: port {port} not labelled once on {metal}"
        point = texts[0].text.trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (drawn & probe).is_empty(), f"{name}: label {port} is off its metal"


@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_devices_are_kit_pcells(built, name):
    _, read = built
    loaded = read[name]
    children = {loaded.cell(index).name.split("$")[0]
                for index in top(loaded).each_child_cell()}
    assert {"nmos", "pmos", "cmim", "ptap1", "ntap1"} <= children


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
    loaded = read[name]
    counted = {"nmos": 0, "pmos": 0}
    for instance in top(loaded).each_inst():
        kind = loaded.cell(instance.cell_index).name.split("$")[0]
        if kind in counted:
            counted[kind] += 1
    assert counted == DEVICES[name]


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
