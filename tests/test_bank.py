# ============================================================================
# test_bank.py    mirror bank unit order read back from GDS
# ============================================================================

import copy
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import pytest

from titrate import netlist
from titrate.layout import floorplan, primitives
from titrate.layout.cells import bank

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = ROOT / "designs" / "wakeup_40mhz.sized.toml"
STARTING = ROOT / "titrate" / "starting_sizes.toml"
DBU      = 0.001

REACH     = 5.0      # stage drain port to its units, um
TOLERANCE = 0.003    # below the layout grid
TEXT      = {"Metal1": (8, 25), "Metal2": (10, 25)}
KINDS     = ("nmos", "pmos")
DRAWINGS  = {"nmos": bank.nmos_bank, "pmos": bank.pmos_bank}
CONNECTED = (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"))

# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class ReadUnit:
    left: float
    right: float
    bottom: float
    top: float
    drain: str
    gate: str
    source: str

    @property
    def centre(self):
        return (self.left + self.right) / 2


@dataclass
class ReadBank:
    units: list
    ports: dict = field(default_factory=dict)    # label: [(x, y, metal)]


def write_bank(kind, design, folder):
    db = primitives.load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    DRAWINGS[kind](db, layout, design, name=f"{kind}_bank")
    path = Path(folder) / f"{kind}_bank.gds"
    layout.write(str(path))
    return path


def load_gds(path):
    path = Path(path)
    if not path.is_file():
        raise primitives.LayoutError(f"{path}: GDS not found")
    db = primitives.load_pcells()
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise primitives.LayoutError(f"{path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise primitives.LayoutError(f"{path}: {len(tops)} top cells, not one")
    return db, layout, tops[0]


def connectivity(db, layout, top):
    """Nets of the flattened cell through poly, contacts, Metal1 and Metal2,
    named by the port labels. Activ is left out, so that a unit's source and
    drain stay apart."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*primitives.LAYERS[name]), name)
               for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    for region in regions.values():
        l2n.connect(region)
    for lower, upper in CONNECTED:
        l2n.connect(regions[lower], regions[upper])
    for metal, spec in TEXT.items():
        l2n.connect(regions[metal], l2n.make_text_layer(layout.layer(*spec), f"{metal}.text"))
    l2n.extract_netlist()

    def net(layer, x, y):
        found = l2n.probe_net(regions[layer], db.DPoint(x, y))
        return found.expanded_name() if found is not None else None
    return net


def read_bank(path):
    db, layout, top = load_gds(path)
    activ = layout.layer(*primitives.LAYERS["Activ"])
    boxes = []
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] in ("nmos", "pmos"):
            boxes.append(instance.cell.dbbox_per_layer(activ).transformed(instance.dcplx_trans))
    ports = {}
    for metal, spec in TEXT.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                ports.setdefault(shape.text_string, []).append((point.x, point.y, metal))

    net = connectivity(db, layout, top)
    units = []
    for box in boxes:
        middle = box.center().y
        contact = primitives.CONTACT
        units.append(ReadUnit(box.left, box.right, box.bottom, box.top,
                              drain=net("Metal1", box.right - contact, middle),
                              gate=net("GatPoly", box.center().x, middle),
                              source=net("Metal1", box.left + contact, middle)))
    return ReadBank(sorted(units, key=lambda unit: unit.left), ports)


# ----------------------------------------------------------------------------
# Unit order check
# ----------------------------------------------------------------------------

def role(unit, kind):
    """dummy, reference or the stage number of a unit, from its nets."""
    rail, bias, port, _, _ = floorplan.BANKS[kind]
    references = {drain for _, _, drain in floorplan.REFERENCES[kind]}
    if unit.drain == unit.gate == unit.source == rail:
        return "dummy"
    if unit.gate != bias or unit.source != rail:
        return None
    if unit.drain in references:
        return "reference"
    stages = {f"{port}{stage}": stage for stage in netlist.STAGES}
    return stages.get(unit.drain)


def distance(point, units):
    x, y = point
    left, right = min(unit.left for unit in units), max(unit.right for unit in units)
    bottom, top = min(unit.bottom for unit in units), max(unit.top for unit in units)
    return math.hypot(max(left - x, 0, x - right), max(bottom - y, 0, y - top))


def run_problems(roles, name):
    """Where the units of a role are not side by side, as a list of text."""
    places = [index for index, found in enumerate(roles) if found == name]
    if places and places != list(range(places[0], places[-1] + 1)):
        label = f"stage {name}" if isinstance(name, int) else name
        return [f"{label} units at places {places} are not side by side"]
    return []


def stage_problems(read, kind, design, stage, roles):
    columns = floorplan.stage_columns(design)
    port = f"{floorplan.BANKS[kind][2]}{stage}"
    units = [unit for unit, found in zip(read.units, roles) if found == stage]
    expected = len(floorplan.stage_units(design, kind, stage))
    if len(units) != expected:
        return [f"stage {stage} has {len(units)} units, not {expected}"]
    found = run_problems(roles, stage)
    centre = sum(unit.centre for unit in units) / len(units)
    if abs(centre - columns.stage_x[stage]) > TOLERANCE:
        found.append(f"stage {stage} units centred at {centre:.3f} um, not under "
                     f"{columns.stage_x[stage]:.3f} um")
    labels = [(x, y) for x, y, metal in read.ports.get(port, []) if metal == "Metal2"]
    if len(labels) != 1:
        return found + [f"{port} labelled {len(labels)} times on Metal2"]
    reach = distance(labels[0], units)
    if reach > REACH:
        found.append(f"{port} is {reach:.3f} um from its units, over {REACH:g} um")
    if abs(labels[0][0] - columns.stage_x[stage]) > TOLERANCE:
        found.append(f"{port} at x {labels[0][0]:.3f} um, off its stage's centre")
    return found


def reference_problems(read, kind, design, roles):
    """Reference units side by side, with as many stage units either side
    as the stage count allows, and centred where the floorplan puts them."""
    if "reference" not in roles:
        return ["no reference units"]
    found = run_problems(roles, "reference")
    first = roles.index("reference")
    left = sum(1 for name in roles[:first] if name not in ("dummy", None))
    right = sum(1 for name in roles[first:] if name not in ("dummy", None, "reference"))
    if abs(left - right) > len(floorplan.stage_units(design, kind, 1)):
        found.append(f"reference units off centre, {left} units left and {right} right")
    units = [unit for unit, name in zip(read.units, roles) if name == "reference"]
    centre = sum(unit.centre for unit in units) / len(units)
    expected = floorplan.stage_columns(design).reference_x
    if abs(centre - expected) > TOLERANCE:
        found.append(f"reference units centred at {centre:.3f} um, not {expected:.3f} um")
    return found


def order_problems(read, kind, design):
    if not read.units:
        return ["no unit devices"]
    roles = [role(unit, kind) for unit in read.units]
    found = [f"unit at {unit.left:.3f} um: drain {unit.drain}, gate {unit.gate}, source "
             f"{unit.source} fit no role" for unit, name in zip(read.units, roles) if name is None]
    if roles[0] != "dummy" or roles[-1] != "dummy" or roles.count("dummy") != 2:
        found.append(f"dummies at places {[i for i, n in enumerate(roles) if n == 'dummy']}, "
                     f"not the two ends of {len(roles)}")

    found += reference_problems(read, kind, design, roles)
    for stage in netlist.STAGES:
        found += stage_problems(read, kind, design, stage, roles)
    return found


# ----------------------------------------------------------------------------
# Drawn banks
# ----------------------------------------------------------------------------


def units_design(path, count):
    design = copy.deepcopy(netlist.load_design(path))
    for section, devices in netlist.UNIT_DEVICES.items():
        for device in devices:
            design["sizing"][section][device]["units"] = count
    return design


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    design = netlist.load_design(DESIGN)
    return {kind: write_bank(kind, design, folder) for kind in KINDS}


@pytest.fixture(scope="module")
def read(built):
    return {kind: read_bank(path) for kind, path in built.items()}


@pytest.mark.parametrize("kind", KINDS)
def test_bank_unit_order_reads_back_clean(read, kind):
    assert order_problems(read[kind], kind, netlist.load_design(DESIGN)) == []


@pytest.mark.parametrize("kind", KINDS)
def test_drawn_order_is_the_floorplan(read, kind):
    design = netlist.load_design(DESIGN)
    drawn = [unit.drain for unit in read[kind].units]
    assert drawn == [unit.drain for unit in floorplan.unit_order(design, kind)]
    lefts = [unit.left for unit in read[kind].units]
    assert lefts == pytest.approx([x for _, x in floorplan.unit_columns(design, kind)],
                                  abs=TOLERANCE)


@pytest.mark.parametrize("kind", KINDS)
def test_every_port_labelled_once(read, kind):
    text = netlist.cells(netlist.load_design(DESIGN))[f"{kind}_bank"]
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    rail = floorplan.BANKS[kind][0]
    labels = {name: [metal for _, _, metal in points] for name, points in read[kind].ports.items()}
    assert labels == {port: ["Metal1" if port == rail else "Metal2"] for port in ports}


def test_stages_line_up_across_banks(read):
    for stage in netlist.STAGES:
        centres = {}
        for kind in KINDS:
            units = [unit for unit in read[kind].units if role(unit, kind) == stage]
            centres[kind] = sum(unit.centre for unit in units) / len(units)
        assert centres["nmos"] == pytest.approx(centres["pmos"], abs=TOLERANCE), stage


@pytest.mark.parametrize("path, count", [(STARTING, 1), (STARTING, 3), (DESIGN, 1)],
                         ids=["starting-1", "starting-3", "sized-1"])
@pytest.mark.parametrize("kind", KINDS)
def test_other_unit_counts_read_back_clean(tmp_path, kind, path, count):
    design = units_design(path, count)
    found = read_bank(write_bank(kind, design, tmp_path))
    assert order_problems(found, kind, design) == []
    references = len(floorplan.reference_units(design, kind))
    assert sum(1 for unit in found.units if role(unit, kind) == "reference") == references


# ----------------------------------------------------------------------------
# Cases that must fail
# ----------------------------------------------------------------------------


def nets(unit):
    return {"drain": unit.drain, "gate": unit.gate, "source": unit.source}


def swapped(found, first, second):
    units = list(found.units)
    units[first], units[second] = (replace(units[first], **nets(units[second])),
                                   replace(units[second], **nets(units[first])))
    return ReadBank(units, found.ports)


# places in the sized design: dummy 0, stage 1 at 1 and 2, stage 2 at 3 and
# 4, reference units from 5
@pytest.mark.parametrize("first, second, message", [
    (2, 3, "stage 1 units at places [1, 3] are not side by side"),
    (4, 5, "reference units at places [4, 6"),
    (0, 1, "dummies at places [1, "),
], ids=["stages", "stage-reference", "dummy-stage"])
@pytest.mark.parametrize("kind", KINDS)
def test_two_units_swapped_fail(read, kind, first, second, message):
    design = netlist.load_design(DESIGN)
    found = order_problems(swapped(read[kind], first, second), kind, design)
    assert any(line.startswith(message) for line in found), found


# The check reads a unit's stage from its nets, so two units of one stage
# swap unseen, as they should.
@pytest.mark.parametrize("kind", KINDS)
def test_units_of_one_stage_swapped_pass(read, kind):
    design = netlist.load_design(DESIGN)
    assert order_problems(swapped(read[kind], 1, 2), kind, design) == []


@pytest.mark.parametrize("reach, fails", [(4.99, False), (5.01, True)])
@pytest.mark.parametrize("kind", KINDS)
def test_port_past_reach_fails(read, kind, reach, fails):
    design = netlist.load_design(DESIGN)
    found = read[kind]
    port = f"{floorplan.BANKS[kind][2]}3"
    units = [unit for unit in found.units if role(unit, kind) == 3]
    x, _, metal = found.ports[port][0]
    y = max(unit.top for unit in units) + reach if kind == "pmos" else \
        min(unit.bottom for unit in units) - reach
    moved = ReadBank(found.units, {**found.ports, port: [(x, y, metal)]})
    problems = order_problems(moved, kind, design)
    assert bool(problems) == fails, problems
    if fails:
        assert problems == [f"{port} is {reach:.3f} um from its units, over 5 um"]


@pytest.mark.parametrize("kind", KINDS)
def test_port_off_its_stage_centre_fails(read, kind):
    found = read[kind]
    port = f"{floorplan.BANKS[kind][2]}1"
    x, y, metal = found.ports[port][0]
    moved = ReadBank(found.units, {**found.ports, port: [(x + 0.5, y, metal)]})
    problems = order_problems(moved, kind, netlist.load_design(DESIGN))
    assert problems == [f"{port} at x {x + 0.5:.3f} um, off its stage's centre"]


def test_missing_port_fails(read):
    found = read["nmos"]
    ports = {name: points for name, points in found.ports.items() if name != "nn5"}
    problems = order_problems(ReadBank(found.units, ports), "nmos", netlist.load_design(DESIGN))
    assert problems == ["nn5 labelled 0 times on Metal2"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(primitives.LayoutError, match="not found"):
        read_bank(tmp_path / "absent.gds")


# Written here, because the repository ignores every .gds file
def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(primitives.LayoutError, match="cannot be read"):
        read_bank(garbled)


def test_truncated_gds_fails(built, tmp_path):
    source = built["nmos"].read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(source[:len(source) // 2])
    with pytest.raises(primitives.LayoutError, match="cannot be read"):
        read_bank(cut)


def test_gds_without_units_fails(tmp_path):
    db = primitives.load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("nmos_bank")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert order_problems(read_bank(path), "nmos", netlist.load_design(DESIGN)) == \
        ["no unit devices"]


# ----------------------------------------------------------------------------
# Floorplan limits
# ----------------------------------------------------------------------------


def nmos_length(length):
    design = copy.deepcopy(netlist.load_design(DESIGN))
    for section, device in netlist.SHARED_UNITS["nmos"]:
        design["sizing"][section][device]["l"] = length
    return design


# Two units of 3.31 um with Act.b between and beside fill the 8.40 um pitch
def test_units_filling_the_pitch_fit():
    columns = floorplan.stage_columns(nmos_length(3.31))
    assert columns.stage_x[2] - columns.stage_x[1] == pytest.approx(floorplan.STAGE_PITCH)


def test_units_past_the_pitch_fail():
    with pytest.raises(primitives.LayoutError, match="more than a stage pitch"):
        floorplan.stage_columns(nmos_length(3.32))
