# ============================================================================
# layout.py    cell layouts from the kit's PCells
# ============================================================================

import sys
from pathlib import Path

from titrate import netlist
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
# Drawing helpers
# ----------------------------------------------------------------------------

CUT      = 0.16    # Cont
VIA      = 0.19    # Via1 to Via4
TOPVIA   = 0.42    # TopVia1
PAD      = 0.34    # Metal1 landing of a contact and a via
ISLAND   = 0.40    # Metal2 to Metal4 islands in a stack, Mn.d area
TRACK    = 0.34    # Metal2 track width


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

    def device(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise LayoutError(f"SG13_dev has no PCell {name}")
        self.cell.insert(self.db.DCellInstArray(
            pcell.cell_index(), self.db.DTrans(x, y)))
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


def size(entry):
    return {"w": f"{entry['w']:g}u", "l": f"{entry['l']:g}u", "ng": "1"}


# ----------------------------------------------------------------------------
# Ring stage
# ----------------------------------------------------------------------------

CONTACT  = 0.15    # contact column centre from an active edge of a PCell
HEAD     = 0.34    # active from its edge to the gate
GAP      = 0.21    # Act.b
RAIL     = 0.78    # rail height, one tap
PITCH    = 0.60    # Metal2 track pitch
MARGIN   = 0.40
NMOS_Y   = 1.20    # clears the substrate taps' pSD and poly end caps
PLATE_X  = 0.20
PLATE_IN = 0.60    # Mim.c, Metal5 beyond MIM
TOP_WIDE = 1.64    # TM1.a
GRID     = 0.005


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def active_length(entry):
    return round(HEAD + entry["l"] + HEAD, 3)


def gate_centre(x, entry):
    return x + HEAD + entry["l"] / 2


def source(x):
    return x + CONTACT


def drain(x, entry):
    return x + active_length(entry) - CONTACT


def unit_columns(x, entry):
    """Left edges of a device's unit devices, side by side from x."""
    pitch = active_length(entry) + GAP
    return [on_grid(x + unit * pitch) for unit in range(entry["units"])]


def join_units(draw, columns, entry, via_x, y):
    """Metal2 from the drain of every unit but the last to the strap's via."""
    if len(columns) < 2:
        return
    for x in columns[:-1]:
        draw.via1(drain(x, entry), y)
    draw.via1(via_x, y)
    draw.box("Metal2", drain(columns[0], entry), y - TRACK / 2, via_x, y + TRACK / 2)


def ring_stage(db, layout, design, reset="low", name="ring_stage"):
    sizes = netlist.stage_sizes(design)
    netlist.check_reset(reset)
    reset_device = sizes["reset_nmos"] if reset == "low" else sizes["reset_pmos"]
    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]
    inv_n, inv_p = sizes["inv_nmos"], sizes["inv_pmos"]
    cap = sizes["timing_cap"]

    # Rows follow the widest device of each row, and the bias, input and
    # reset tracks sit in the channel between them.
    n_top = NMOS_Y + max(starve_n["w"], inv_n["w"],
                         reset_device["w"] if reset == "low" else 0)
    vbn_y = n_top + 0.35
    io_y = vbn_y + PITCH
    rst_y = io_y + PITCH
    vbp_y = rst_y + PITCH
    pmos_y = vbp_y + 0.55
    p_top = pmos_y + max(starve_p["w"], inv_p["w"],
                         reset_device["w"] if reset == "high" else 0)
    vdd_y = p_top + 0.60
    height = vdd_y + RAIL

    # Columns: starving units, inverter pair, reset device, np hold
    starve_x = MARGIN + 0.1
    n_units = unit_columns(starve_x, starve_n)
    p_units = unit_columns(starve_x, starve_p)
    inv_x = max(n_units[-1] + active_length(starve_n),
                p_units[-1] + active_length(starve_p)) + GAP
    # Both inverter devices are centred on one gate line, so the shorter one
    # sits in a wider column.
    column = max(active_length(inv_n), active_length(inv_p))
    inv_xn = on_grid(inv_x + (column - active_length(inv_n)) / 2)
    inv_xp = on_grid(inv_x + (column - active_length(inv_p)) / 2)
    reset_x = inv_x + column + GAP
    hold_x = reset_x + active_length(reset_device) + GAP
    last_x = hold_x if reset == "low" else reset_x

    # The top plate's stack lands on the out track, which starts at the
    # inverter's drain, so that it stays clear of the in track when starving
    # units push the inverter right of the plate.
    plate_right = PLATE_X + cap["w"] + 2 * PLATE_IN
    plate_top = cap["l"] + 2 * PLATE_IN
    via_x = max(plate_right + 0.30 + (TOPVIA + 0.40) / 2, drain(inv_xn, inv_n) - PAD / 2)
    width = max(last_x + active_length(reset_device), via_x + TOP_WIDE / 2) + MARGIN
    if plate_top > height:
        raise LayoutError(f"{name}: timing capacitor of {cap['l']:g} um does not fit "
                          f"a cell {height:.2f} um high")

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)

    # devices
    for x in n_units:
        draw.device("nmos", size(starve_n), x, NMOS_Y)
    draw.device("nmos", size(inv_n), inv_xn, NMOS_Y)
    for x in p_units:
        draw.device("pmos", size(starve_p), x, pmos_y)
    draw.device("pmos", size(inv_p), inv_xp, pmos_y)
    reset_y = NMOS_Y if reset == "low" else pmos_y
    draw.device("nmos" if reset == "low" else "pmos", size(reset_device), reset_x, reset_y)
    if reset == "low":
        draw.device("nmos", size(reset_device), hold_x, NMOS_Y)

    # rails with substrate and well ties
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, vdd_y, width, height)
    tie_x = (width - 0.78) / 2
    for x in (0.4, tie_x, width - 1.18):
        draw.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x, 0)
    draw.device("ntap1", {"w": "1u", "l": "0.78u"}, tie_x, vdd_y)
    draw.box("NWell", 0, pmos_y - 0.4, width, height + 0.24)

    # starving sources to the rails
    for x in n_units:
        sx = source(x)
        draw.box("Metal1", sx - 0.08, RAIL - 0.1, sx + 0.08, NMOS_Y + 0.1)
    for x in p_units:
        sx = source(x)
        draw.box("Metal1", sx - 0.08, pmos_y + starve_p["w"] - 0.1, sx + 0.08, vdd_y + 0.1)

    # nn and np between the last starving unit and the inverter devices
    draw.box("Metal1", drain(n_units[-1], starve_n) - 0.08, NMOS_Y + 0.05,
             source(inv_xn) + 0.08, NMOS_Y + min(starve_n["w"], inv_n["w"]) - 0.05)
    draw.box("Metal1", drain(p_units[-1], starve_p) - 0.08, pmos_y + 0.05,
             source(inv_xp) + 0.08, pmos_y + min(starve_p["w"], inv_p["w"]) - 0.05)

    # The other units reach nn and np on Metal2, through a via in the middle
    # of the strap, so that no two Metal1 via pads stand closer than M1.b.
    nn_x = on_grid((drain(n_units[-1], starve_n) + source(inv_xn)) / 2)
    nn_y = on_grid(NMOS_Y + min(starve_n["w"], inv_n["w"]) / 2)
    np_x = on_grid((drain(p_units[-1], starve_p) + source(inv_xp)) / 2)
    np_y = on_grid(pmos_y + min(starve_p["w"], inv_p["w"]) / 2)
    join_units(draw, n_units, starve_n, nn_x, nn_y)
    join_units(draw, p_units, starve_p, np_x, np_y)

    # starving gates, one poly contact a unit
    for x in n_units:
        nx = gate_centre(x, starve_n)
        draw.box("GatPoly", nx - starve_n["l"] / 2, NMOS_Y + starve_n["w"],
                 nx + starve_n["l"] / 2, vbn_y + 0.15)
        draw.poly_contact(nx, vbn_y)
        draw.via1(nx, vbn_y)
    for x in p_units:
        px = gate_centre(x, starve_p)
        draw.box("GatPoly", px - starve_p["l"] / 2, vbp_y - 0.15, px + starve_p["l"] / 2,
                 pmos_y)
        draw.poly_contact(px, vbp_y)
        draw.via1(px, vbp_y)

    # input gate, shared by both inverter devices, contacted beside the gate
    # so that the output strap clears it
    ix = gate_centre(inv_xn, inv_n)
    half_n, half_p = inv_n["l"] / 2, inv_p["l"] / 2
    draw.box("GatPoly", ix - half_n, NMOS_Y + inv_n["w"], ix + half_n, io_y + 0.15)
    draw.box("GatPoly", ix - half_p, io_y - 0.15, ix + half_p, pmos_y)
    in_x = on_grid(ix - max(half_n, half_p) - 0.385)
    draw.box("GatPoly", in_x - 0.15, io_y - 0.15, ix + max(half_n, half_p), io_y + 0.15)
    draw.poly_contact(in_x, io_y)
    draw.via1(in_x, io_y)

    # output strap from nmos drain to pmos drain
    out_x = drain(inv_xn, inv_n)
    out_xp = drain(inv_xp, inv_p)
    draw.box("Metal1", out_x - 0.08, NMOS_Y + 0.1, out_x + 0.08, io_y + 0.08)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_xp + 0.08, pmos_y + inv_p["w"] - 0.1)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_x + 0.08, io_y + 0.08)
    draw.via1(out_x, io_y)

    # reset device from the output to its rail
    w = reset_device["w"]
    rx = gate_centre(reset_x, reset_device)
    dx = drain(reset_x, reset_device)
    reset_from = out_x if reset == "low" else out_xp
    draw.box("Metal1", reset_from - 0.08, reset_y + 0.05, source(reset_x) + 0.08,
             reset_y + w - 0.05)
    if reset == "low":
        draw.box("GatPoly", rx - reset_device["l"] / 2, NMOS_Y + w,
                 rx + reset_device["l"] / 2, rst_y + 0.15)
        draw.box("Metal1", dx - 0.08, RAIL - 0.1, dx + 0.08, NMOS_Y + 0.1)
    else:
        draw.box("GatPoly", rx - reset_device["l"] / 2, rst_y - 0.15,
                 rx + reset_device["l"] / 2, pmos_y)
        draw.box("Metal1", dx - 0.08, pmos_y + w - 0.1, dx + 0.08, vdd_y + 0.1)
    draw.poly_contact(rx, rst_y)
    draw.via1(rx, rst_y)

    # np hold from the pmos stack to vss. Its poly is contacted left of the
    # gate, so that the np riser on Metal1 clears the contact.
    if reset == "low":
        half = reset_device["l"] / 2
        hx = gate_centre(hold_x, reset_device)
        hold_contact = hx - 0.45
        draw.box("GatPoly", hx - half, NMOS_Y + w, hx + half, rst_y + 0.15)
        draw.box("GatPoly", hold_contact - 0.15, rst_y - 0.15, hx + half, rst_y + 0.15)
        draw.poly_contact(hold_contact, rst_y)
        draw.via1(hold_contact, rst_y)

        hold_source = source(hold_x)
        draw.box("Metal1", hold_source - 0.08, RAIL - 0.1, hold_source + 0.08, NMOS_Y + 0.1)

        riser = drain(hold_x, reset_device)
        draw.box("Metal1", riser - 0.08, NMOS_Y + 0.1, riser + 0.08, np_y)
        draw.via1(riser, np_y)
        draw.via1(np_x, np_y)
        draw.box("Metal2", np_x, np_y - TRACK / 2, riser, np_y + TRACK / 2)

    # Metal2 tracks: bias and reset across the cell, in and out to the edges
    for y in (vbn_y, rst_y, vbp_y):
        draw.box("Metal2", 0, y - TRACK / 2, width, y + TRACK / 2)
    draw.box("Metal2", 0, io_y - TRACK / 2, in_x + PAD / 2, io_y + TRACK / 2)
    draw.box("Metal2", out_x - PAD / 2, io_y - TRACK / 2, width, io_y + TRACK / 2)

    # Timing capacitor over the devices. Its bottom plate sits on stacks
    # from the vss rail, because vss is the quiet plate.
    plate = draw.device("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"},
                        PLATE_X + PLATE_IN, PLATE_IN)
    for x in (PLATE_X + 0.8, plate_right - 0.6):
        draw.stack(x, RAIL / 2, "Metal1", "Metal5")

    # The PCell's TopMetal1 over a plate under 2.4 um is 1.26 um wide, below
    # TM1.a, so it is widened about its centre. The strap starts at the pad's
    # left edge, so that the joint forms no step narrower than TM1.a.
    pad = plate.dbbox_per_layer(draw.index["TopMetal1"])
    pad_x = PLATE_X + PLATE_IN + pad.center().x
    pad_y = PLATE_IN + pad.center().y
    pad_half_x = on_grid(max(pad.width(), TOP_WIDE) / 2)
    pad_half_y = on_grid(max(pad.height(), TOP_WIDE) / 2)
    pad_left, pad_right = pad_x - pad_half_x, pad_x + pad_half_x
    pad_bottom, pad_top = pad_y - pad_half_y, pad_y + pad_half_y
    strap_bottom, strap_top = io_y - TOP_WIDE / 2, io_y + TOP_WIDE / 2
    pad_top = pad_top if pad_top > strap_bottom else strap_top
    pad_bottom = pad_bottom if pad_bottom < strap_top else strap_bottom
    draw.box("TopMetal1", pad_left, pad_bottom, pad_right, pad_top)

    # top plate out over a Metal5 island and down to the out track
    draw.box("TopMetal1", pad_left, strap_bottom, via_x + TOP_WIDE / 2, strap_top)
    draw.square("Metal5", via_x, io_y, TOPVIA + 0.40)
    draw.square("TopVia1", via_x, io_y, TOPVIA)
    draw.stack(via_x, io_y, "Metal2", "Metal5")

    # ports
    draw.label("Metal1", "vss", 0, 0, width, RAIL)
    draw.label("Metal1", "vdd", 0, vdd_y, width, height)
    for port, y in (("vbn", vbn_y), ("rst", rst_y), ("vbp", vbp_y), ("in", io_y)):
        draw.label("Metal2", port, 0, y - TRACK / 2, 0.6, y + TRACK / 2)
    draw.label("Metal2", "out", width - 0.6, io_y - TRACK / 2, width, io_y + TRACK / 2)
    return cell


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(design_path, out_dir):
    # The logic cells draw with this module's helpers, so they load late
    from titrate import cell_layout

    db = load_pcells()
    design = netlist.load_design(design_path)
    netlist.unit_sizes(design, Path(design_path).name)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    drawings = [(name, ring_stage, {"reset": reset, "name": name})
                for name, reset in netlist.STAGE_CELLS.items()]
    drawings += [("tap_buffer", cell_layout.tap_buffer, {}),
                 ("clock_gate", cell_layout.clock_gate, {})]
    written = []
    for name, draw, options in drawings:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        draw(db, layout, design, **options)
        target = out_dir / f"{name}.gds"
        layout.write(str(target))
        written.append(target)
    return written

