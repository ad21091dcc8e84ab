# ============================================================================
# primitives.py    kit PCells, drawing helpers and shared placement
# ============================================================================

import math
import sys

from titrate.kit import KitError, find_kit

# ----------------------------------------------------------------------------
# Kit PCell library
# ----------------------------------------------------------------------------


class LayoutError(Exception):
    pass


def load_pcells():
    try:
        kit = find_kit()
    except KitError as error:
        raise LayoutError(str(error)) from None
    python = kit.root / "libs.tech" / "klayout" / "python"
    api = python / "pycell4klayout-api" / "source" / "python"
    for folder in (python, api):
        if not folder.is_dir():
            raise LayoutError(f"{folder}: kit PCell folder not found")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")
    return db


# GDS layer and datatype
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
    "pSD":       (14, 0),
}
PIN_LAYERS = {"Metal1": ((8, 2), (8, 25)), "Metal2": ((10, 2), (10, 25))}

# ----------------------------------------------------------------------------
# Grid and rules
# ----------------------------------------------------------------------------

GRID     = 0.005
CUT      = 0.16    # Cont
VIA      = 0.19    # Via1 to Via4
TOPVIA   = 0.42    # TopVia1
PAD      = 0.34    # Metal1 landing of a contact and a via
ISLAND   = 0.40    # Metal2 to Metal4 islands in a stack, Mn.d area
TRACK    = 0.34    # Metal2 track width
STRAP    = 0.16    # Metal1 strap width, M1.a
M1_SPACE = 0.18    # M1.b
M2_SPACE = 0.21    # M2.b
GAP      = 0.21    # Act.b
TOP_WIDE = 1.64    # TM1.a
PLATE_IN = 0.60    # Mim.c, Metal5 beyond MIM

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

CONTACT  = 0.15    # contact column centre from an active edge of a PCell
HEAD     = 0.34    # active from its edge to the gate
NARROW   = 0.30    # below this width the kit's PCell moves its contacts out
NARROW_HEAD = 0.37 # active edge to the gate of such a narrow device
RAIL     = 0.78    # rail height, one tap
PITCH    = 0.60    # Metal2 track pitch
MARGIN   = 0.40
NMOS_Y   = 1.20    # clears the substrate taps' pSD and poly end caps

# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------


class Canvas:
    def __init__(self, db, layout, cell):
        self.db = db
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            self.db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, name, params, x, y, rotation=0):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise LayoutError(f"SG13_dev has no PCell {name}")
        self.cell.insert(self.db.DCellInstArray(
            pcell.cell_index(), self.db.DTrans(rotation, False, x, y)))
        return pcell

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, CUT + 2 * 0.07)
        self.square("Cont", x, y, CUT)
        self.square("Metal1", x, y, PAD)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, PAD)

    def stack(self, x, y, bottom, top):
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
        for metal in order[order.index(bottom):order.index(top)]:
            self.square(metal, x, y, ISLAND)
            self.square(cuts[metal], x, y, VIA)
        self.square(top, x, y, ISLAND)

    def label(self, metal, name, x0, y0, x1, y1):
        pin, text = PIN_LAYERS[metal]
        self.cell.shapes(self.layout.layer(*pin)).insert(self.db.DBox(x0, y0, x1, y1))
        self.cell.shapes(self.layout.layer(*text)).insert(
            self.db.DText(name, self.db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def size(entry):
    return {"w": f"{entry['w']:g}u", "l": f"{entry['l']:g}u", "ng": "1"}


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def head(entry):
    """Active from its edge to the gate, wider on a device narrower than a
    contact with its enclosure (the PCell's Cnt.c plus Gat.d)."""
    return NARROW_HEAD if entry["w"] < NARROW else HEAD


def active_length(entry):
    return round(head(entry) + entry["l"] + head(entry), 3)


def gate_centre(x, entry):
    return x + head(entry) + entry["l"] / 2


def source(x):
    return x + CONTACT


def drain(x, entry):
    return x + active_length(entry) - CONTACT


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

def gate_line(draw, x, entry, y0, y1):
    half = entry["l"] / 2
    draw.box("GatPoly", x - half, y0, x + half, y1)


def gate_contact(draw, x, y):
    draw.poly_contact(x, y)
    draw.via1(x, y)


def vss_strap(draw, x):
    draw.box("Metal1", x - STRAP / 2, RAIL - 0.1, x + STRAP / 2, NMOS_Y + 0.1)


def vdd_strap(draw, x, row_top, vdd_y):
    draw.box("Metal1", x - STRAP / 2, row_top - 0.1, x + STRAP / 2, vdd_y + 0.1)


def track(draw, y, x0, x1):
    draw.box("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def rails(draw, width, vdd_y, pmos_y, ptaps, ntap_x, ntap_width):
    height = vdd_y + RAIL
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, vdd_y, width, height)
    for x in ptaps:
        draw.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x, 0)
    draw.device("ntap1", {"w": f"{ntap_width:g}u", "l": "0.78u"}, ntap_x, vdd_y)
    draw.box("NWell", 0, pmos_y - 0.4, width, height + 0.24)


def rail_pins(draw, width, vdd_y):
    draw.label("Metal1", "vss", 0, 0, width, RAIL)
    draw.label("Metal1", "vdd", 0, vdd_y, width, vdd_y + RAIL)


def track_pin(draw, port, y, x0, x1):
    draw.label("Metal2", port, x0, y - TRACK / 2, x1, y + TRACK / 2)


# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------

RING_WIDTH = 0.78    # as a ptap1
RING_CUT   = 0.36    # contact pitch along the ring
SD_OVER    = 0.03    # pSD beyond Activ, as a ptap1


def spaced(start, end, pitch):
    """Points from start to end, both included, no farther apart than pitch."""
    steps = max(1, math.ceil((end - start) / pitch - 1e-9))
    return [on_grid(start + (end - start) * step / steps) for step in range(steps + 1)]


def guard_ring(draw, x0, y0, x1, y1):
    """Closed ring of Activ, pSD, contacts and Metal1 whose inner edge is the box."""
    wide = RING_WIDTH
    sides = ((x0 - wide, y0 - wide, x1 + wide, y0), (x0 - wide, y1, x1 + wide, y1 + wide),
             (x0 - wide, y0, x0, y1), (x1, y0, x1 + wide, y1))
    for left, bottom, right, top in sides:
        draw.box("Activ", left, bottom, right, top)
        draw.box("Metal1", left, bottom, right, top)
        draw.box("pSD", left - SD_OVER, bottom - SD_OVER, right + SD_OVER, top + SD_OVER)

    # contacts on the centre line, each corner once
    half = wide / 2
    for y in (y0 - half, y1 + half):
        for x in spaced(x0 - half, x1 + half, RING_CUT):
            draw.square("Cont", x, y, CUT)
    for x in (x0 - half, x1 + half):
        for y in spaced(y0 - half, y1 + half, RING_CUT)[1:-1]:
            draw.square("Cont", x, y, CUT)
    return (x0 - wide, y0 - wide, x1 + wide, y1 + wide)


# ----------------------------------------------------------------------------
# Interleaved resistor pair
# ----------------------------------------------------------------------------

RES_PITCH  = 0.68    # segment pitch, head Metal1 apart by more than M1.b
RES_HEAD   = 0.43    # rppd head beyond its body
HEAD_METAL = 0.46    # head Metal1 across the segment
RES_LANE   = 0.70    # Metal2 jumper lane pitch beside the heads


class ResistorPair:
    """Two rppd serpentines along x, interleaved segment by segment.

    Row 0 and the last row hold dummies, and segment k of resistor 0 and 1
    lies in rows 2k + 1 and 2k + 2. Jumpers join the segments alternately
    at the right and the left heads, so with an even number of segments both
    ends of each resistor are left heads.
    """

    def __init__(self, x, y, length, width, segments):
        if segments < 2 or segments % 2:
            raise LayoutError(f"a resistor pair needs an even number of segments, "
                              f"not {segments}")
        self.x, self.y, self.width, self.segments = x, y, width, segments
        self.length = on_grid(length / segments)
        self.left = on_grid(x - RES_HEAD)
        self.right = on_grid(x + self.length + RES_HEAD)
        self.rows = 2 * segments + 2

    def row_y(self, row):
        return on_grid(self.y + row * RES_PITCH)

    def segment_y(self, which, index):
        return self.row_y(2 * index + 1 + which)

    def lane(self, which, side):
        step = RES_LANE * which + RES_LANE / 2
        return on_grid(self.right + step if side == "right" else self.left - step)

    def ends(self, which):
        return self.segment_y(which, 0), self.segment_y(which, self.segments - 1)

    def dummies(self):
        return self.row_y(0), self.row_y(self.rows - 1)


def head_reach(draw, x_head, x_to, y):
    draw.box("Metal1", x_head, y - HEAD_METAL / 2, x_to, y + HEAD_METAL / 2)


def resistor_pair(draw, pair):
    for row in range(pair.rows):
        y = pair.row_y(row)
        draw.device("rppd", {"w": f"{pair.width:g}u", "l": f"{pair.length:g}u",
                             "b": 0, "ps": "0.18u"},
                    pair.x + pair.length, y - pair.width / 2, rotation=1)

    # serpentine jumpers beside the heads
    for which in (0, 1):
        for index in range(pair.segments - 1):
            side = "right" if index % 2 == 0 else "left"
            head = pair.right if side == "right" else pair.left
            lane = pair.lane(which, side)
            low, high = pair.segment_y(which, index), pair.segment_y(which, index + 1)
            for y in (low, high):
                head_reach(draw, head, lane, y)
                draw.via1(lane, y)
            draw.box("Metal2", lane - TRACK / 2, low, lane + TRACK / 2, high)
