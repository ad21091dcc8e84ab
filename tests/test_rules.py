# ============================================================================
# test_rules.py    guard-ring rule on small drawn cases
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from titrate.kit import find_kit
from titrate.rules import guard_ring, shielding
from titrate.rules.gds import RuleError, read_cell

ROOT = Path(__file__).resolve().parents[1]
DBU  = 0.001
GRID = 0.005

# Ring of 10 um outside, 0.5 um wide
SIDE   = 10.0
WIDTH  = 0.5
CUT    = 0.16
PITCH  = 0.36
CENTRE = WIDTH / 2

SIDES = {
    "bottom": (0, 0, SIDE, WIDTH),
    "top":    (0, SIDE - WIDTH, SIDE, SIDE),
    "left":   (0, 0, WIDTH, SIDE),
    "right":  (SIDE - WIDTH, 0, SIDE, SIDE),
}


# ----------------------------------------------------------------------------
# Case drawing
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, name="guarded", parent=None):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = DBU
        else:
            self.layout = parent.layout
        self.cell = self.layout.create_cell(name)

    def box(self, name, x0, y0, x1, y1):
        self.boxes(guard_ring.LAYERS[name], [(x0, y0, x1, y1)])

    def boxes(self, spec, boxes):
        shapes = self.cell.shapes(self.layout.layer(*spec))
        for x0, y0, x1, y1 in boxes:
            shapes.insert(db.DBox(x0, y0, x1, y1))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def centres(start=CENTRE, stop=SIDE - CENTRE):
    count = int((stop - start) / PITCH + 1e-9) + 1
    return [round(start + index * PITCH, 3) for index in range(count)]


def contacts(case, side, positions):
    half = CUT / 2
    for along in positions:
        x, y = {"bottom": (along, CENTRE), "top": (along, SIDE - CENTRE),
                "left": (CENTRE, along), "right": (SIDE - CENTRE, along)}[side]
        case.box("Cont", x - half, y - half, x + half, y + half)


def ring(case, gap=None, skip=(), bare=(), label="vss", label_layer=(8, 25)):
    # A gap of one grid step splits the bottom side of one layer
    for name in ("Activ", "pSD", "Metal1"):
        if name in skip:
            continue
        for side, (x0, y0, x1, y1) in SIDES.items():
            if side == "bottom" and name == gap:
                case.box(name, x0, y0, SIDE / 2, y1)
                case.box(name, SIDE / 2 + GRID, y0, x1, y1)
            else:
                case.box(name, x0, y0, x1, y1)

    if "Cont" not in skip:
        for side in SIDES:
            if side not in bare:
                contacts(case, side, centres())

    if label:
        case.boxes((8, 2), [(1.9, 0.15, 2.1, 0.35)])
        case.text(label_layer, label, 2.0, CENTRE)
    return case


def gate(case, x, y, length=0.13, width=1.0):
    case.box("Activ", x - 0.3, y, x + length + 0.3, y + width)
    case.box("GatPoly", x, y - 0.2, x + length, y + width + 0.2)


def standard(name="guarded", **options):
    case = ring(Case(name), **options)
    gate(case, 4.0, 3.5)
    return case


def judge(tmp_path, case, cell=None):
    layout, found = read_cell(case.write(tmp_path / "case.gds"), cell)
    return guard_ring.check(layout, found).violations


def lines(violations):
    return [str(violation) for violation in violations]


# ----------------------------------------------------------------------------
# Closed ring
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert judge(tmp_path, standard()) == []


@pytest.mark.parametrize("layer", ["Activ", "pSD", "Metal1"])
def test_gap_of_one_grid_step_fails(tmp_path, layer):
    found = lines(judge(tmp_path, standard(gap=layer)))
    assert found == ["gate at (4.065, 4.000) um: not enclosed, the cell has no closed ring"]


def test_nwell_over_one_side_fails(tmp_path):
    case = standard()
    case.box("NWell", 3.0, -0.3, 3.5, 0.8)
    assert lines(judge(tmp_path, case)) == [
        "gate at (4.065, 4.000) um: not enclosed, the cell has no closed ring"]


def test_poly_across_one_side_fails(tmp_path):
    case = standard()
    case.box("GatPoly", 6.0, -0.2, 6.13, 0.7)
    found = lines(judge(tmp_path, case))
    assert "gate at (4.065, 4.000) um: not enclosed, the cell has no closed ring" in found
    assert len(found) == 2


def test_ring_joined_at_a_corner_only_is_open(tmp_path):
    case = Case()
    for name in ("Activ", "pSD", "Metal1"):
        case.box(name, 0, 0, 5, WIDTH)
        case.box(name, 0, 0, WIDTH, 5)
        case.box(name, 5, WIDTH, 5 + WIDTH, 5)
        case.box(name, WIDTH, 5, 5, 5 + WIDTH)
    contacts(case, "bottom", centres(stop=4.9))
    case.text((8, 25), "vss", 2.0, CENTRE)
    gate(case, 2.0, 2.0)
    assert lines(judge(tmp_path, case)) == [
        "gate at (2.065, 2.500) um: not enclosed, the cell has no closed ring"]


# ----------------------------------------------------------------------------
# Devices at the ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left, verdict", [
    (WIDTH + GRID,   []),
    (WIDTH,          ["gate at (0.565, 4.000) um: touches the ring, clearance 0.000 um"]),
    (WIDTH - GRID,   ["gate at (0.560, 4.000) um: touches the ring, clearance 0.000 um"]),
    (-0.13 - GRID,   ["gate at (-0.070, 4.000) um: not enclosed, reaches 0.635 um "
                      "past the inner edge of the nearest closed ring"]),
])
def test_gate_at_the_inner_and_outer_edge(tmp_path, left, verdict):
    case = ring(Case())
    gate(case, left, 3.5)
    assert lines(judge(tmp_path, case)) == verdict


@pytest.mark.parametrize("kind, layer", [("resistor", "PolyRes"), ("MIM", "MIM")])
def test_resistor_and_mim_inside_pass(tmp_path, kind, layer):
    case = ring(Case())
    case.box(layer, 3.0, 3.0, 5.0, 5.0)
    assert judge(tmp_path, case) == []


# A capacitor over a cell's own tap strip inside the ring, as a ring stage
# draws its timing capacitor over its vss rail
@pytest.mark.parametrize("left, verdict", [
    (3.0, []),
    (0.3, ["MIM at (1.650, 4.000) um: not enclosed, reaches 0.200 um past the inner edge of "
           "the nearest closed ring"]),
])
def test_mim_over_a_tap_strip_inside_the_ring(tmp_path, left, verdict):
    case = ring(Case())
    for name in ("Activ", "pSD", "Metal1"):
        case.box(name, 2.0, 3.5, 8.0, 4.3)
    case.box("MIM", left, 3.0, left + 2.7, 5.0)
    assert lines(judge(tmp_path, case)) == verdict


@pytest.mark.parametrize("kind, layer", [("resistor", "PolyRes"), ("MIM", "MIM")])
def test_resistor_and_mim_outside_fail(tmp_path, kind, layer):
    case = standard()
    case.box(layer, 11.0, 3.0, 13.0, 5.0)
    assert lines(judge(tmp_path, case)) == [
        f"{kind} at (12.000, 4.000) um: not enclosed, reaches 3.500 um "
        f"past the inner edge of the nearest closed ring"]


@pytest.mark.parametrize("order", [(11.0, 14.0), (14.0, 11.0)])
def test_two_devices_outside_both_reported(tmp_path, order):
    case = standard()
    for left in order:
        gate(case, left, 3.5)
    found = lines(judge(tmp_path, case))
    assert sorted(found) == [
        "gate at (11.065, 4.000) um: not enclosed, reaches 1.630 um "
        "past the inner edge of the nearest closed ring",
        "gate at (14.065, 4.000) um: not enclosed, reaches 4.630 um "
        "past the inner edge of the nearest closed ring",
    ]


def test_rppd_of_the_kit_is_a_resistor(tmp_path):
    python = find_kit().root / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    case = standard()
    rppd = case.layout.create_cell("rppd", "SG13_dev", {})
    assert rppd is not None
    case.cell.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(12.0, 4.0)))
    found = lines(judge(tmp_path, case))
    assert len(found) == 1 and found[0].startswith("resistor at (12.250, 4.250) um: not enclosed")


# ----------------------------------------------------------------------------
# Contacts all round
# ----------------------------------------------------------------------------

def test_ring_without_contacts_on_one_side_fails(tmp_path):
    assert lines(judge(tmp_path, standard(bare=("bottom",)))) == [
        "ring at (5.000, 0.250) um: no contact within 1.0 um over 7.340 um "
        "of ring, longest of 1 stretches"]


@pytest.mark.parametrize("spacing, verdict", [
    (2.0, []),
    (2.0 + GRID, ["ring at (4.932, 0.250) um: no contact within 1.0 um over 0.005 um "
                  "of ring, longest of 1 stretches"]),
])
def test_contact_spacing_at_the_limit(tmp_path, spacing, verdict):
    # Contact edges 2.0 um apart leave every point within 1.0 um of one
    case = standard(bare=("bottom",))
    first = centres(stop=4.0)
    restart = first[-1] + CUT + spacing
    contacts(case, "bottom", first + centres(start=round(restart, 3)))
    assert lines(judge(tmp_path, case)) == verdict


@pytest.mark.parametrize("short, long", [("bottom", "top"), ("top", "bottom")])
def test_longest_bare_stretch_reported(tmp_path, short, long):
    case = standard(bare=("bottom", "top"))
    row = centres()
    contacts(case, short, [along for along in row if not 2.0 <= along <= 4.0])
    contacts(case, long, [along for along in row if not 2.0 <= along <= 7.0])
    found = lines(judge(tmp_path, case))
    y = {"bottom": 0.250, "top": 9.750}[long]
    assert found == [f"ring at (4.390, {y:.3f}) um: no contact within 1.0 um over 3.240 um "
                     f"of ring, longest of 2 stretches"]


# ----------------------------------------------------------------------------
# Tie to vss
# ----------------------------------------------------------------------------

def test_label_on_pin_layer_passes(tmp_path):
    assert judge(tmp_path, standard(label_layer=(8, 2))) == []


def test_ring_labelled_vdd_fails(tmp_path):
    assert lines(judge(tmp_path, standard(label="vdd"))) == [
        "ring at (0.000, 0.000) um: Metal1 reaches no vss label, labels reached: vdd"]


def test_vss_on_separate_metal_fails(tmp_path):
    case = standard(label=None)
    case.box("Metal1", 12.0, 0.0, 13.0, 1.0)
    case.text((8, 25), "vss", 12.5, 0.5)
    assert lines(judge(tmp_path, case)) == [
        "ring at (0.000, 0.000) um: Metal1 reaches no vss label, labels reached: none"]


def test_vss_through_a_metal_strap_passes(tmp_path):
    case = standard(label=None)
    case.box("Metal1", SIDE, 4.0, 13.0, 4.5)
    case.text((8, 25), "vss", 12.5, 4.25)
    assert judge(tmp_path, case) == []


# ----------------------------------------------------------------------------
# Cells that cannot be judged
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer", guard_ring.RING_LAYERS)
def test_missing_layer_cannot_be_judged(tmp_path, layer):
    # A MIM, because a gate brings its own Activ
    case = ring(Case(), skip=(layer,))
    case.box("MIM", 3.0, 3.0, 5.0, 5.0)
    with pytest.raises(RuleError, match=f"has no {layer} "):
        judge(tmp_path, case)


def test_cell_without_device_cannot_be_judged(tmp_path):
    with pytest.raises(RuleError, match="holds no gate, resistor body or MIM"):
        judge(tmp_path, ring(Case()))


def test_missing_file_cannot_be_judged(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        read_cell(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", bytes(range(256)) * 4])
def test_unreadable_file_cannot_be_judged(tmp_path, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    with pytest.raises(RuleError, match="unreadable layout"):
        read_cell(path)


def test_truncated_file_cannot_be_judged(tmp_path):
    whole = standard().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RuleError, match="unreadable layout"):
        read_cell(path)


def test_empty_gds_cannot_be_judged(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(RuleError, match="holds no cell"):
        read_cell(path)


def test_several_top_cells_need_a_name(tmp_path):
    case = standard()
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    with pytest.raises(RuleError, match=r"2 top cells \(guarded, other\)"):
        judge(tmp_path, case)
    assert judge(tmp_path, case, cell="guarded") == []
    with pytest.raises(RuleError, match="holds no cell absent"):
        judge(tmp_path, case, cell="absent")


def test_instances_are_read_flat(tmp_path):
    case = Case("top")
    inner = ring(Case("guarded", parent=case))
    gate(inner, 4.0, 3.5)
    case.cell.insert(db.DCellInstArray(inner.cell.cell_index(), db.DTrans(20.0, 0.0)))
    assert judge(tmp_path, case) == []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "titrate.rules", "guard-ring", *arguments],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_command_line_verdicts(tmp_path):
    passing = standard().write(tmp_path / "passing.gds")
    failing = standard(gap="Activ").write(tmp_path / "failing.gds")

    result = run(str(passing))
    assert result.returncode == 0
    assert result.stdout == f"{passing} guarded: guard-ring pass, 1 devices, 1 closed rings\n"

    result = run(str(failing))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"{failing} guarded: gate at (4.065, 4.000) um: not enclosed, the cell has no closed ring",
        f"{failing} guarded: guard-ring FAIL, 1 violations, 1 devices, 0 closed rings",
    ]

    assert run(str(passing), str(failing)).returncode == 1
    assert run(str(failing), str(passing)).returncode == 1


def test_command_line_fails_what_it_cannot_judge(tmp_path):
    passing = standard().write(tmp_path / "passing.gds")
    absent = tmp_path / "absent.gds"

    result = run(str(passing), str(absent))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == f"{absent}: guard-ring FAIL, cannot judge: no such file"

    result = run("--cell", "absent", str(passing))
    assert result.returncode == 1
    assert "cannot judge: the file holds no cell absent" in result.stdout


# ----------------------------------------------------------------------------
# Shielding of the bias nets
# ----------------------------------------------------------------------------

def boxes(*found):
    region = db.Region()
    for x0, y0, x1, y1 in found:
        region.insert(db.DBox(x0, y0, x1, y1).to_itype(DBU))
    return region


BIAS_LINE = (0.0, 0.0, 20.0, 0.2)


@pytest.mark.parametrize("clock, shield, count", [
    ((2.0, 0.7, 8.0, 0.9), (), 1),                     # 6 um at 0.5 um
    ((2.0, 0.7, 7.005, 0.9), (), 1),                   # one grid step past 5 um
    ((2.0, 0.7, 7.0, 0.9), (), 0),                     # 5 um, not past it
    ((2.0, 1.19, 8.0, 1.39), (), 1),                   # 0.99 um apart
    ((2.0, 1.21, 8.0, 1.41), (), 0),                   # 1.01 um apart
    ((2.0, 0.7, 8.0, 0.9), ((0.0, 0.35, 20.0, 0.55),), 0),   # vss line between
    ((2.0, 0.7, 8.0, 0.9), ((12.0, 0.35, 20.0, 0.55),), 1),  # vss line elsewhere
])
def test_clock_beside_a_bias_line(clock, shield, count):
    found = shielding.unshielded(boxes(BIAS_LINE), boxes(clock), boxes(*shield), DBU)
    assert len(found) == count


def shielding_case(clock_y, shield_y=None, labels=("vbp", "out", "vss")):
    case = Case("banked")
    metal = guard_ring.LAYERS["Metal1"]
    case.boxes(metal, [BIAS_LINE, (2.0, clock_y, 8.0, clock_y + 0.2)])
    case.text((8, 25), labels[0], 1.0, 0.1)
    case.text((8, 25), labels[1], 3.0, clock_y + 0.1)
    shield = [] if shield_y is None else [(0.0, shield_y, 20.0, shield_y + 0.2)]
    case.boxes(metal, shield + [(0.0, -3.0, 20.0, -2.6)])
    case.text((8, 25), labels[2], 1.0, -2.8)
    return case


def test_clock_beside_a_bias_net_is_reported(tmp_path):
    layout, cell = read_cell(shielding_case(0.7).write(tmp_path / "case.gds"))
    assert lines(shielding.check(layout, cell).violations) == [
        "Metal1 at (5.000, 0.450) um: a clock net runs 6.000 um beside vbp at 0.500 um with "
        "no vss between"]


def test_clock_with_vss_between_passes(tmp_path):
    case = shielding_case(1.2, shield_y=0.6)
    layout, cell = read_cell(case.write(tmp_path / "case.gds"))
    assert shielding.check(layout, cell).violations == []


@pytest.mark.parametrize("labels, missing", [
    (("vbx", "out", "vss"), "vbn or vbp"),
    (("vbp", "data", "vss"), "in, out"),
    (("vbp", "out", "gnd"), "vss"),
])
def test_shielding_without_its_nets_cannot_be_judged(tmp_path, labels, missing):
    layout, cell = read_cell(shielding_case(0.7, labels=labels).write(tmp_path / "case.gds"))
    with pytest.raises(RuleError, match=missing):
        shielding.check(layout, cell)


def test_the_command_line_runs_the_shielding_rule(tmp_path):
    failing = shielding_case(0.7).write(tmp_path / "failing.gds")
    result = subprocess.run([sys.executable, "-m", "titrate.rules", "shielding", str(failing)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith(f"{failing} banked: shielding FAIL, 1 ")
