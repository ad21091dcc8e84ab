# ============================================================================
# test_layout.py    cell layouts from the kit's PCells
# ============================================================================

import ast
import copy
import re
import subprocess
from pathlib import Path

import pytest

from titrate import netlist
from titrate.layout import block, primitives
from titrate.layout.cells import bias_core, clock_gate, ring_stage, tap_buffer
from titrate.rules import guard_ring

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
DBU    = 0.001

LOGIC_CELLS = ("tap_buffer", "clock_gate")
LOGIC_DRAWINGS = {"tap_buffer": tap_buffer.tap_buffer, "clock_gate": clock_gate.clock_gate}
CELLS       = sorted([*netlist.STAGE_CELLS, *LOGIC_CELLS, "bias_core"])


def port_metals(signals):
    return {**{port: "Metal2" for port in signals.split()}, "vdd": "Metal1", "vss": "Metal1"}


PORTS = {
    "ring_stage":      port_metals("in out vbn vbp rst"),
    "ring_stage_high": port_metals("in out vbn vbp rst"),
    "tap_buffer":      port_metals("tap ring_en clk_ring"),
    "clock_gate":      port_metals("clk_ring gate_en gate_open clk_out"),
    "bias_core":       port_metals("vbn vbp bias_en bias_ok"),
}

# Kit PCells each cell must instance
PCELLS = {
    "ring_stage":      {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "ring_stage_high": {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "tap_buffer":      {"nmos", "pmos", "ptap1", "ntap1"},
    "clock_gate":      {"nmos", "pmos", "ptap1", "ntap1"},
    "bias_core":       {"nmos", "pmos", "rppd", "cmim", "ptap1", "ntap1"},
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
    paths = block.build(DESIGN, folder)
    db = primitives.load_pcells()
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
        drawn = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[metal])))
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
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[via])))
        assert not region.is_empty(), f"{name}: no {via}"


@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_hold_nmos_only_in_low_reset(built, name):
    _, read = built
    assert drawn_devices(read[name]) == DEVICES[name]


# ----------------------------------------------------------------------------
# Top plate metal
# ----------------------------------------------------------------------------

def drawn_top_metal(sizes):
    db = primitives.load_pcells()
    design = copy.deepcopy(netlist.load_design(DESIGN))
    design["sizing"]["ring_stage"].update(sizes)
    found = {}
    for name, reset in netlist.STAGE_CELLS.items():
        loaded = db.Layout()
        loaded.dbu = DBU
        cell = ring_stage.ring_stage(db, loaded, design, reset, name)
        metal = loaded.layer(*primitives.LAYERS["TopMetal1"])
        found[name] = db.Region(cell.begin_shapes_rec(metal)).merged()
    return found


@pytest.mark.parametrize("sizes", [{}, WIDE], ids=["design", "wide"])
def test_top_plate_metal_meets_tm1_rules(sizes):
    limit = round(primitives.TOP_WIDE / DBU)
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
    db = primitives.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    return db, loaded, ring_stage.ring_stage(db, loaded, design, netlist.STAGE_CELLS[name], name)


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
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[metal]))).merged()
        assert region.width_check(round(width / DBU)).is_empty(), f"{name}: {metal} width"
        assert region.space_check(round(space / DBU)).is_empty(), f"{name}: {metal} space"


# Three units push the inverter right of the plate's own via place
@pytest.mark.parametrize("name", sorted(netlist.STAGE_CELLS))
def test_top_plate_lands_on_the_out_track_with_units(name):
    db, loaded, cell = drawn_stage(units_design(3), name)
    metal = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Metal2"]))).merged()
    stack = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Via2"])))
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
        block.build(path, tmp_path / "gds")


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
    db = primitives.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    cell = LOGIC_DRAWINGS[name](db, loaded, scaled_design(factor))
    for metal, (width, space) in METAL_RULES.items():
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[metal]))).merged()
        assert region.width_check(round(width / DBU)).is_empty(), f"{name}: {metal} width"
        assert region.space_check(round(space / DBU)).is_empty(), f"{name}: {metal} space"


def test_unequal_lengths_in_a_column_fail():
    design = scaled_design(1)
    design["sizing"]["logic"]["pmos"]["l"] = 0.2
    db = primitives.load_pcells()
    loaded = db.Layout()
    with pytest.raises(primitives.LayoutError, match="one poly line"):
        tap_buffer.tap_buffer(db, loaded, design)


# ----------------------------------------------------------------------------
# Bias core
# ----------------------------------------------------------------------------

def test_bias_core_inside_its_guard_ring(built):
    _, read = built
    loaded = read["bias_core"]
    result = guard_ring.check(loaded, top(loaded))
    assert result.violations == []
    assert result.summary.endswith("1 closed rings")


def test_bias_core_counts_resistor_segments_and_dummies(built):
    _, read = built
    loaded = read["bias_core"]
    rows = sum(1 for instance in top(loaded).each_inst()
               if loaded.cell(instance.cell_index).name.startswith("rppd"))
    assert rows == 2 * bias_core.SEGMENTS + 2


def test_short_bias_resistor_patch_says_it_is_a_test_bug_and_applies():
    patch = ROOT / "tests" / "faults" / "short_bias_resistor.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("resistor, field", [("r_vt", "l"), ("r_bias", "w")])
def test_unequal_bias_resistors_fail(resistor, field):
    design = netlist.load_design(DESIGN)
    design["sizing"]["bias"][resistor][field] *= 1.1
    db = primitives.load_pcells()
    with pytest.raises(primitives.LayoutError, match="must be equal"):
        bias_core.bias_core(db, db.Layout(), design)


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def test_picture_of_a_cell_is_a_png_of_the_set_size(built, tmp_path):
    source = tmp_path / "clock_gate.gds"
    built[1]["clock_gate"].write(str(source))
    written = block.picture(source, tmp_path / "pictures" / "clock_gate.png", (320, 200))
    data = written.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (320, 200)


def test_picture_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(primitives.LayoutError, match="not found"):
        block.picture(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_picture_of_a_garbled_gds_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_text("not a stream file\n")
    with pytest.raises(primitives.LayoutError, match="cannot be read"):
        block.picture(source, tmp_path / "garbled.png")


# ----------------------------------------------------------------------------
# Bad set-up
# ----------------------------------------------------------------------------

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(primitives.LayoutError, match="PDK_ROOT"):
        primitives.load_pcells()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(primitives.LayoutError, match=str(tmp_path)):
        primitives.load_pcells()


# ----------------------------------------------------------------------------
# Package layers
# ----------------------------------------------------------------------------

PACKAGE = ROOT / "titrate" / "layout"

# Layer of each module, primitives lowest. The package files hold their
# banner alone, so they sit in the lowest layer and may import nothing.
MODULE_LAYERS = {
    "titrate.layout":            0,
    "titrate.layout.primitives": 0,
    "titrate.layout.channel":    0,
    "titrate.layout.cells":      0,
    "titrate.layout.block":      2,
}
CELL_LAYER   = 1
SAME_LAYER   = {("titrate.layout.channel", "titrate.layout.primitives")}
CELL_MODULES = ("ring_stage", "tap_buffer", "clock_gate", "bias_core")


def layer_of(module):
    if module in MODULE_LAYERS:
        return MODULE_LAYERS[module]
    if module.startswith("titrate.layout.cells."):
        return CELL_LAYER
    return None


def module_name(path):
    parts = ["titrate", "layout", *path.relative_to(PACKAGE).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def layout_imports(text, module, is_package, modules):
    """Modules of titrate.layout that a source text imports."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                package = module if is_package else module.rpartition(".")[0]
                for _ in range(node.level - 1):
                    package = package.rpartition(".")[0]
                base = f"{package}.{base}" if base else package
            for alias in node.names:
                named = f"{base}.{alias.name}"
                found.add(named if named in modules else base)
    return {name for name in found
            if name == "titrate.layout" or name.startswith("titrate.layout.")}


def package_imports():
    paths = sorted(PACKAGE.rglob("*.py"))
    modules = {module_name(path) for path in paths}
    return {module_name(path): layout_imports(path.read_text(), module_name(path),
                                              path.name == "__init__.py", modules)
            for path in paths}


def upward_imports(graph):
    """Imports from a module's own layer or above, and modules of no layer."""
    wrong = []
    for module, imported in sorted(graph.items()):
        if layer_of(module) is None:
            wrong.append(f"{module} has no layer")
        for target in sorted(imported):
            if (module, target) in SAME_LAYER:
                continue
            if layer_of(target) is None or layer_of(module) is None \
                    or layer_of(target) >= layer_of(module):
                wrong.append(f"{module} imports {target}")
    return wrong


def test_layout_layers_import_only_downward():
    graph = package_imports()
    assert {"titrate.layout.primitives", "titrate.layout.channel", "titrate.layout.block",
            *(f"titrate.layout.cells.{name}" for name in CELL_MODULES)} <= set(graph)
    assert "titrate.layout.primitives" in graph["titrate.layout.channel"]
    assert upward_imports(graph) == []


DOWNWARD = {
    "titrate.layout.primitives":       set(),
    "titrate.layout.channel":          {"titrate.layout.primitives"},
    "titrate.layout.cells.ring_stage": {"titrate.layout.primitives"},
    "titrate.layout.cells.tap_buffer": {"titrate.layout.channel"},
    "titrate.layout.block":            {"titrate.layout.cells.ring_stage",
                                        "titrate.layout.primitives"},
}


@pytest.mark.parametrize("module, target", [
    ("titrate.layout.primitives",       "titrate.layout.cells.ring_stage"),
    ("titrate.layout.primitives",       "titrate.layout.channel"),
    ("titrate.layout.channel",          "titrate.layout.block"),
    ("titrate.layout.cells.tap_buffer", "titrate.layout.cells.ring_stage"),
    ("titrate.layout.cells.ring_stage", "titrate.layout.block"),
    ("titrate.layout.cells",            "titrate.layout.cells.ring_stage"),
    ("titrate.layout.block",            "titrate.layout.block"),
    ("titrate.layout.block",            "titrate.layout.stray"),
])
def test_an_import_back_up_fails(module, target):
    assert upward_imports(DOWNWARD) == []
    graph = copy.deepcopy(DOWNWARD)
    graph.setdefault(module, set()).add(target)
    assert upward_imports(graph) == [f"{module} imports {target}"]


def test_a_module_of_no_layer_fails():
    graph = {**DOWNWARD, "titrate.layout.stray": set()}
    assert upward_imports(graph) == ["titrate.layout.stray has no layer"]


def test_imports_resolve_to_modules():
    modules = {"titrate.layout", "titrate.layout.primitives", "titrate.layout.channel",
               "titrate.layout.cells", "titrate.layout.cells.ring_stage"}
    text = ("import math\n"
            "from titrate import netlist\n"
            "from . import primitives\n"
            "from .primitives import Canvas\n"
            "from ..layout.cells import ring_stage\n"
            "import titrate.layout.channel\n")
    found = layout_imports(text, "titrate.layout.block", False, modules)
    assert found == {"titrate.layout.primitives", "titrate.layout.cells.ring_stage",
                     "titrate.layout.channel"}


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        layout_imports("from titrate.layout import (Canvas\n", "titrate.layout.block",
                       False, set())


# ----------------------------------------------------------------------------
# Function length
# ----------------------------------------------------------------------------

FUNCTION_LINES = 50


def long_functions(text):
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            first = min([node.lineno, *(line.lineno for line in node.decorator_list)])
            lines = node.end_lineno - first + 1
            if lines > FUNCTION_LINES:
                found.append(f"{node.name} spans {lines} lines")
    return found


def test_cell_and_channel_functions_fit_a_screen():
    paths = sorted((PACKAGE / "cells").glob("*.py")) + [PACKAGE / "channel.py"]
    assert {f"{name}.py" for name in CELL_MODULES} <= {path.name for path in paths}
    for path in paths:
        assert long_functions(path.read_text()) == [], path.name


@pytest.mark.parametrize("lines, found", [(50, []), (51, ["padded spans 51 lines"])])
def test_a_function_past_fifty_lines_fails(lines, found):
    body = "".join(f"    step_{line} = {line}\n" for line in range(lines - 3))
    text = f"@staticmethod\ndef padded():\n{body}    return 0\n"
    assert long_functions(text) == found
