# ============================================================================
# test_layout.py    cell layouts from the kit's PCells
# ============================================================================

import ast
import copy
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from titrate import netlist
from titrate.layout import block, channel, primitives, stage_frame
from titrate.layout.cells import bias_core, clock_gate, nand_stage, ring_stage, tap_buffer
from titrate.rules import guard_ring, shielding
from titrate.rules.gds import read_cell

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "titrate" / "starting_sizes.toml"
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
DBU    = 0.001

LOGIC_CELLS = ("tap_buffer", "clock_gate")
LOGIC_DRAWINGS = {"tap_buffer": tap_buffer.tap_buffer, "clock_gate": clock_gate.clock_gate}
RING_STAGES = (*sorted(netlist.STAGE_CELLS), "ring_nand_stage")
BANK_CELLS  = ("nmos_bank", "pmos_bank")
LEAF_CELLS  = sorted([*RING_STAGES, *LOGIC_CELLS, "bias_core", *BANK_CELLS])
CELLS       = sorted([*LEAF_CELLS, "ring"])


def port_metals(signals, rails=("vdd", "vss")):
    return {**{port: "Metal2" for port in signals.split()}, **{rail: "Metal1" for rail in rails}}


PORTS = {
    "ring_stage":      port_metals("in out np nn rst"),
    "ring_stage_high": port_metals("in out np nn rst"),
    "ring_nand_stage": port_metals("in en en_b out np nn"),
    "tap_buffer":      port_metals("tap ring_en clk_ring"),
    "clock_gate":      port_metals("clk_ring gate_en gate_open clk_out"),
    "bias_core":       port_metals("vbn vbp bias_en bias_ok"),
    "nmos_bank":       port_metals("vbn vbp nn1 nn2 nn3 nn4 nn5", ("vss",)),
    "pmos_bank":       port_metals("vbp np1 np2 np3 np4 np5", ("vdd",)),
    "ring":            port_metals("vbn vbp ring_en clk_ring"),
}

# Kit PCells each cell must instance
PCELLS = {
    "ring_stage":      {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "ring_stage_high": {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "ring_nand_stage": {"nmos", "pmos", "cmim", "ptap1", "ntap1"},
    "tap_buffer":      {"nmos", "pmos", "ptap1", "ntap1"},
    "clock_gate":      {"nmos", "pmos", "ptap1", "ntap1"},
    "bias_core":       {"nmos", "pmos", "rppd", "cmim", "ptap1", "ntap1"},
    "nmos_bank":       {"nmos", "ptap1"},
    "pmos_bank":       {"pmos", "ntap1"},
}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# PCell instances by variant: inverter pair, reset and np hold, or the
# NAND's inverter pair, enable pair and nn hold
DEVICES = {
    "ring_stage":      {"nmos": 3, "pmos": 1},
    "ring_stage_high": {"nmos": 1, "pmos": 2},
    "ring_nand_stage": {"nmos": 3, "pmos": 2},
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


@pytest.mark.parametrize("name", LEAF_CELLS)
def test_devices_are_kit_pcells(built, name):
    _, read = built
    loaded = read[name]
    children = {loaded.cell(index).name.split("$")[0]
                for index in top(loaded).each_child_cell()}
    assert PCELLS[name] <= children


@pytest.mark.parametrize("name", LEAF_CELLS)
def test_device_counts_match_netlist(built, name):
    _, read = built
    text = netlist.cells(netlist.load_design(DESIGN))[name]
    assert drawn_devices(read[name]) == netlist_devices(text)


def test_logic_device_counts():
    texts = netlist.cells(netlist.load_design(DESIGN))
    totals = {name: sum(netlist_devices(texts[name]).values()) for name in LOGIC_CELLS}
    assert totals == {"tap_buffer": 10, "clock_gate": 22}


@pytest.mark.parametrize("name", RING_STAGES)
def test_capacitor_plates_reach_stacks(built, name):
    db, read = built
    loaded = read[name]
    cell = top(loaded)
    for via in ("Via4", "TopVia1"):
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[via])))
        assert not region.is_empty(), f"{name}: no {via}"


@pytest.mark.parametrize("name", RING_STAGES)
def test_hold_nmos_only_in_low_reset(built, name):
    _, read = built
    assert drawn_devices(read[name]) == DEVICES[name]


def labels(loaded, cell, metal):
    return {shape.text_string: shape.text.trans.disp
            for shape in cell.shapes(loaded.layer(*TEXT[metal])).each() if shape.is_text()}


def test_ring_stages_share_rails_and_in_out_track(built):
    _, read = built
    found = set()
    for name in RING_STAGES:
        loaded = read[name]
        cell = top(loaded)
        rails, tracks = labels(loaded, cell, "Metal1"), labels(loaded, cell, "Metal2")
        found.add((rails["vss"].y, rails["vdd"].y, tracks["in"].y, tracks["out"].y,
                   cell.bbox().height()))
    assert len(found) == 1, found


# ----------------------------------------------------------------------------
# Stage drawings at other sizes
# ----------------------------------------------------------------------------

# A long inverter nmos and a small plate put the output right of the plate's
# own via place.
LONG = {
    "inv_nmos":   {"w": 0.625, "l": 3.0},
    "timing_cap": {"w": 1.2,   "l": 1.2},
}
SIZES = {"design": {}, "wide": WIDE, "long": LONG}


def sized_design(sizes):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    design["sizing"]["ring_stage"].update(copy.deepcopy(sizes))
    return design


def drawn_stage(design, name):
    db = primitives.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    if name == "ring_nand_stage":
        return db, loaded, nand_stage.ring_nand_stage(db, loaded, design, name)
    return db, loaded, ring_stage.ring_stage(db, loaded, design, netlist.STAGE_CELLS[name], name)


def drawn_top_metal(sizes):
    found = {}
    for name in RING_STAGES:
        db, loaded, cell = drawn_stage(sized_design(sizes), name)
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


@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("name", RING_STAGES)
def test_stage_metal_meets_width_and_space(sizes, name):
    db, loaded, cell = drawn_stage(sized_design(SIZES[sizes]), name)
    for metal, (width, space) in METAL_RULES.items():
        region = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS[metal]))).merged()
        assert region.width_check(round(width / DBU)).is_empty(), f"{name}: {metal} width"
        assert region.space_check(round(space / DBU)).is_empty(), f"{name}: {metal} space"


@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("name", RING_STAGES)
def test_top_plate_lands_on_the_out_track(sizes, name):
    db, loaded, cell = drawn_stage(sized_design(SIZES[sizes]), name)
    metal = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Metal2"]))).merged()
    stack = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Via2"])))
    pins = labels(loaded, cell, "Metal2")
    pieces = {}
    for port in ("in", "out"):
        point = db.Point(pins[port].x, pins[port].y)
        found = [piece for piece in metal.each() if piece.inside(point)]
        assert len(found) == 1, f"{name}: port {port} on {len(found)} Metal2 pieces"
        pieces[port] = db.Region(found[0])
    assert not (pieces["out"] & stack).is_empty(), f"{name}: no plate stack on out"
    assert (pieces["in"] & stack).is_empty(), f"{name}: the plate stack touches in"


# ----------------------------------------------------------------------------
# Internal nodes for the banks
# ----------------------------------------------------------------------------

def units_design(stage, bias=2):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    for section, count in (("ring_stage", stage), ("bias", bias)):
        for device in netlist.UNIT_DEVICES[section]:
            design["sizing"][section][device]["units"] = count
    return design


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
@pytest.mark.parametrize("name", RING_STAGES)
def test_starving_units_left_to_the_banks(units, name):
    design = units_design(units)
    _, _, cell = drawn_stage(design, name)
    found = drawn_sizes(cell)
    stage = design["sizing"]["ring_stage"]
    for key, kind in (("starve_nmos", "nmos"), ("starve_pmos", "pmos")):
        unit = (kind, f"{stage[key]['w']:g}u", f"{stage[key]['l']:g}u")
        assert unit not in found, f"{name}: {key} drawn in the stage"
    text = netlist.cells(design)[name]
    counted = {kind: sum(1 for entry in found if entry[0] == kind) for kind in ("nmos", "pmos")}
    assert counted == netlist_devices(text)


def drop_clearance(db, loaded, cell, port, edge):
    """Metal3 of the cell within M3.b of a bank's drop from the edge onto the
    port, and whether the port's Metal2 encloses the drop's Via2."""
    point = labels(loaded, cell, "Metal2")[port]
    half, space = round(stage_frame.DROP / 2 / DBU), round(stage_frame.M3_SPACE / DBU)
    drop = db.Box(point.x - half, min(point.y, edge), point.x + half, max(point.y, edge))
    metal3 = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Metal3"])))
    near = metal3 & db.Region(drop.enlarged(space - 1, space - 1))
    landing = round((primitives.VIA / 2 + 0.05) / DBU)
    metal2 = db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Metal2"])))
    square = db.Region(db.Box(point.x - landing, point.y - landing,
                              point.x + landing, point.y + landing))
    return near, (square - metal2).is_empty()


@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("name", RING_STAGES)
def test_np_and_nn_take_a_metal3_drop_from_the_banks(sizes, name):
    db, loaded, cell = drawn_stage(sized_design(SIZES[sizes]), name)
    box = cell.bbox()
    for port, edge in (("np", box.top), ("nn", box.bottom)):
        near, landed = drop_clearance(db, loaded, cell, port, edge)
        assert near.is_empty(), f"{name}: Metal3 in the {port} drop at {near[0]}"
        assert landed, f"{name}: {port} Metal2 does not enclose a Via2"


def test_metal3_beside_a_drop_is_found():
    db = primitives.load_pcells()
    loaded = db.Layout()
    loaded.dbu = DBU
    cell = loaded.create_cell("probe")
    draw = primitives.Canvas(db, loaded, cell)
    primitives.track(draw, 1.0, 0.5, 1.5)
    primitives.track_pin(draw, "nn", 1.0, 0.5, 1.5)
    gap = stage_frame.DROP / 2 + stage_frame.M3_SPACE
    for x, clear in ((1.0 + gap - 0.005, False), (1.0 + gap, True)):
        loaded.clear_layer(loaded.layer(*primitives.LAYERS["Metal3"]))
        draw.box("Metal3", x, 0.2, x + 0.2, 0.4)
        near, landed = drop_clearance(db, loaded, cell, "nn", 0)
        assert near.is_empty() == clear and landed


@pytest.mark.parametrize("name", RING_STAGES)
def test_capacitor_taller_than_the_stage_fails(name):
    plan = SimpleNamespace()
    stage_frame.stage_rows(plan, netlist.load_design(DESIGN)["sizing"]["ring_stage"])
    limit = plan.height - 2 * primitives.PLATE_IN
    drawn_stage(sized_design({"timing_cap": {"w": 2.23, "l": round(limit - 0.05, 3)}}), name)
    with pytest.raises(primitives.LayoutError, match="does not fit"):
        drawn_stage(sized_design({"timing_cap": {"w": 2.23, "l": round(limit + 0.05, 3)}}),
                    name)


def test_plate_too_narrow_for_a_stack_clear_of_nn_fails():
    drawn_stage(sized_design({"timing_cap": {"w": 0.5, "l": 2.23}}), "ring_stage")
    with pytest.raises(primitives.LayoutError, match="clear of the nn drop"):
        drawn_stage(sized_design({"timing_cap": {"w": 0.45, "l": 2.23}}), "ring_stage")


def test_unequal_enable_lengths_fail():
    design = sized_design({"enable_pmos": {"w": 0.3, "l": 0.2}})
    with pytest.raises(primitives.LayoutError, match="one poly line"):
        drawn_stage(design, "ring_nand_stage")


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
# Channel tracks kept apart
# ----------------------------------------------------------------------------

SPANS = {"a": (0.0, 10.0), "b": (1.0, 9.0), "c": (20.0, 30.0)}
LOWER = {"a": set(), "b": set(), "c": set()}


def test_overlapping_nets_take_neighbouring_tracks_unless_kept_apart():
    tracks, count = channel.assign_tracks("case", SPANS, LOWER)
    assert (tracks, count) == ({"a": 0, "c": 0, "b": 1}, 2)
    tracks, count = channel.assign_tracks("case", SPANS, LOWER, (("b", "a"),))
    assert (tracks, count) == ({"a": 0, "c": 0, "b": 2}, 3)


def test_nets_kept_apart_may_share_a_track_row_where_they_do_not_overlap():
    spans = {"a": (0.0, 10.0), "b": (12.0, 20.0), "c": (0.0, 30.0)}
    tracks, _ = channel.assign_tracks("case", spans, {net: set() for net in spans},
                                      (("a", "c"),))
    assert tracks["a"] == tracks["b"] == 0 and tracks["c"] == 2


def test_the_bias_core_keeps_y_off_the_loop_gate():
    design = netlist.load_design(DESIGN)
    sizes = netlist.bias_sizes(design)
    table = bias_core.ENABLE + bias_core.LOOP + bias_core.COMPARATOR
    found = channel.route("bias_core", table, sizes, bias_core.PORTS, (), bias_core.APART)
    for first, second in bias_core.APART:
        low = max(found.spans[first][0], found.spans[second][0])
        high = min(found.spans[first][1], found.spans[second][1])
        if low < high:
            gap = abs(found.track_y[first] - found.track_y[second])
            assert gap > primitives.PITCH + 1e-9, (first, second)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

ROUTE_LIMIT = 5.0    # um, starving drain to its stage's internal node

# Cells that the ring places, and how many of each
RING_CHILDREN = {"ring_column": 1, "tap_buffer": 1, "ring_enable": 1}
COLUMN_CHILDREN = {"nmos_bank": 1, "pmos_bank": 1, "ring_nand_stage": 1, "ring_stage": 2,
                   "ring_stage_high": 2}


def children(loaded, cell):
    counted = {}
    for instance in cell.each_inst():
        name = loaded.cell(instance.cell_index).name
        counted[name] = counted.get(name, 0) + 1
    return counted


def test_ring_places_its_cells(built):
    _, read = built
    loaded = read["ring"]
    assert children(loaded, top(loaded)) == RING_CHILDREN
    assert children(loaded, loaded.cell("ring_column")) == COLUMN_CHILDREN


def test_ring_column_inside_its_guard_ring(built):
    _, read = built
    loaded = read["ring"]
    assert guard_ring.check(loaded, loaded.cell("ring_column")).violations == []


def placed_labels(loaded, parent, child):
    """Port labels of each placement of a child cell, in the parent's frame."""
    found = []
    for instance in parent.each_inst():
        if loaded.cell(instance.cell_index).name != child:
            continue
        labels = {}
        for metal in TEXT.values():
            for shape in loaded.cell(instance.cell_index).shapes(loaded.layer(*metal)).each():
                if shape.is_text():
                    disp = shape.text.trans.disp
                    point = instance.dcplx_trans * db.DPoint(disp.x * DBU, disp.y * DBU)
                    labels[shape.text_string] = (point.x, point.y)
        found.append(labels)
    return found


def active_edges(loaded, bank):
    """The top and bottom of a bank's unit active, in the bank's frame."""
    region = active_region(loaded, bank)
    boxes = [box for box in (polygon.bbox() for polygon in region.each())
             if box.width() > 2 * 780]
    return min(box.bottom for box in boxes) * DBU, max(box.top for box in boxes) * DBU


def active_region(loaded, cell):
    return db.Region(cell.begin_shapes_rec(loaded.layer(*primitives.LAYERS["Activ"]))).merged()


def internal_routes(loaded):
    """Length of each starving drain's route to its stage, read from the column.

    The route is taken as the vertical distance from the edge of the bank's
    unit active nearest the stage row to the stage's nn or np pin, plus the
    pin's offset across the stage's x centre.
    """
    column = loaded.cell("ring_column")
    stages = sorted((labels for name in ("ring_nand_stage", "ring_stage", "ring_stage_high")
                     for labels in placed_labels(loaded, column, name)),
                    key=lambda labels: labels["nn"][0])
    routes = {}
    for bank, node, edge in (("nmos_bank", "nn", 1), ("pmos_bank", "np", 0)):
        (labels,) = placed_labels(loaded, column, bank)
        instance = next(inst for inst in column.each_inst()
                        if loaded.cell(inst.cell_index).name == bank)
        low, high = active_edges(loaded, loaded.cell(bank))
        reach = instance.dcplx_trans.disp.y + (high if edge else low)
        for index, stage in enumerate(stages, start=1):
            pin_x, _ = labels[f"{node}{index}"]
            x, y = stage[node]
            routes[f"{node}{index}"] = abs(y - reach) + abs(x - pin_x)
    return routes


def long_routes(routes, limit=ROUTE_LIMIT):
    return sorted(name for name, length in routes.items() if not length < limit)


def test_every_internal_node_route_is_short(built):
    _, read = built
    routes = internal_routes(read["ring"])
    assert sorted(routes) == sorted([*(f"nn{k}" for k in range(1, 6)),
                                     *(f"np{k}" for k in range(1, 6))])
    assert long_routes(routes) == [], routes


@pytest.mark.parametrize("lengths, found", [
    ({"nn1": 4.99, "np1": 3.0}, []),
    ({"nn1": 5.0, "np1": 3.0}, ["nn1"]),
    ({"nn1": 3.0, "np1": 5.01}, ["np1"]),
    ({"nn1": 6.0, "np1": 5.5}, ["nn1", "np1"]),
])
def test_a_route_at_or_past_the_limit_fails(lengths, found):
    assert long_routes(lengths) == found


def test_a_lengthened_route_is_found(built):
    # The stage row moved up by 2 um stretches every nn route by as much
    _, read = built
    loaded = read["ring"].dup()
    column = loaded.cell("ring_column")
    for instance in list(column.each_inst()):
        if loaded.cell(instance.cell_index).name.startswith("ring_"):
            instance.transform(db.DTrans(0, 2.0))
    routes = internal_routes(loaded)
    assert [name for name in long_routes(routes) if name.startswith("nn")] == \
        [f"nn{k}" for k in range(1, 6)]


def vbp_riser_case(tmp_path, built, shield):
    """The ring with a clock line planted 0.5 um beside the vbp riser, 6 um long."""
    _, read = built
    path = tmp_path / "ring.gds"
    read["ring"].write(str(path))
    layout, cell = read_cell(path)
    # the lowest vbp label sits on the nmos bank, where the riser starts
    x, y = min(((text.text.x * DBU, text.text.y * DBU)
                for text in cell.shapes(layout.layer(*TEXT["Metal2"])).each()
                if text.is_text() and text.text_string == "vbp"), key=lambda point: point[1])
    metal3, label = layout.layer(30, 0), layout.layer(30, 25)
    cell.shapes(metal3).insert(db.DBox(x + 0.65, y + 0.5, x + 0.85, y + 6.5))
    cell.shapes(label).insert(db.DText("out", db.DTrans(x + 0.75, y + 1.0)))
    if shield:
        cell.shapes(metal3).insert(db.DBox(x + 0.35, y + 0.3, x + 0.45, y + 7.1))
        cell.shapes(metal3).insert(db.DBox(x + 0.35, y + 6.9, x + 3.0, y + 7.1))
        cell.shapes(label).insert(db.DText("vss", db.DTrans(x + 2.0, y + 7.0)))
    return layout, cell


def test_ring_keeps_clock_nets_off_the_bias_lines(built, tmp_path):
    _, read = built
    path = tmp_path / "ring.gds"
    read["ring"].write(str(path))
    assert shielding.check(*read_cell(path)).violations == []


@pytest.mark.parametrize("shield, count", [(False, 1), (True, 0)])
def test_a_clock_line_beside_vbp_is_found(built, tmp_path, shield, count):
    result = shielding.check(*vbp_riser_case(tmp_path, built, shield))
    assert len(result.violations) == count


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
    "titrate.layout":             0,
    "titrate.layout.primitives":  0,
    "titrate.layout.channel":     0,
    "titrate.layout.floorplan":   0,
    "titrate.layout.stage_frame": 0,
    "titrate.layout.cells":       0,
    "titrate.layout.ring":        2,
    "titrate.layout.block":       2,
}
CELL_LAYER   = 1
SAME_LAYER   = {("titrate.layout.channel", "titrate.layout.primitives"),
                ("titrate.layout.floorplan", "titrate.layout.primitives"),
                ("titrate.layout.stage_frame", "titrate.layout.primitives"),
                ("titrate.layout.block", "titrate.layout.ring")}
CELL_MODULES = ("ring_stage", "nand_stage", "tap_buffer", "clock_gate", "bias_core")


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
