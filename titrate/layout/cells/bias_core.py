# ============================================================================
# bias_core.py    summed bias, resistor pair and loop capacitor
# ============================================================================

from titrate import netlist
from titrate.layout.channel import draw_channel, place_columns, port_pins, route
from titrate.layout.primitives import (HEAD_METAL, ISLAND, PLATE_IN, RAIL, RES_PITCH,
                                       TOP_WIDE, TOPVIA, TRACK, Canvas, LayoutError,
                                       ResistorPair, guard_ring, head_reach, on_grid,
                                       resistor_pair)

PORTS = ("vbn", "vbp", "bias_en", "bias_ok")

# The loop's high-impedance node y keeps off the tracks next to the loop
# gate pg and the enable, because either coupling moves the loop's step.
APART = (("y", "pg"), ("y", "bias_en"), ("pg", "bias_en"), ("pg", "en_b"))

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# One column a gate line, as in the logic cells, with None for an empty row.
# The reference diode and the mirrors are units of the banks, not of this cell.
ENABLE = (
    # gate        pmos             left    right      nmos           left    right
    ("bias_en",   "logic_pmos",    "vdd",  "en_b",    "logic_nmos",  "vss",  "en_b"),
    ("en_b",      "switch",        "vdd",  "rt",      "logic_nmos",  "vss",  "vbn"),
    ("en_b",      None,            None,   None,      "logic_nmos",  "vss",  "y"),
    ("bias_en",   "logic_pmos",    "vdd",  "vbp",     None,          None,   None),
    ("bias_en",   "logic_pmos",    "vdd",  "pg",      None,          None,   None),
)

LOOP = (
    ("x",         None,            None,   None,      "loop_nmos",   "y",    "vss"),
    ("y",         None,            None,   None,      "follower",    "x",    "pg"),
    ("pg",        "loop_pmos",     "vdd",  "pg",      None,          None,   None),
    ("pg",        "loop_pmos",     "vdd",  "y",       None,          None,   None),
    ("pg",        "sum_pmos",      "vdd",  "vbn",     None,          None,   None),
    ("su_b",      "startup",       "vdd",  "y",       None,          None,   None),
)

# The comparator node ok carries the small difference of two currents, so
# its source, pull-down, inverter and sink sit side by side to keep its
# track short, with the source next to the loop to keep pg short too.
COMPARATOR = (
    ("pg",        "ok_source",     "vdd",  "ok",      None,          None,   None),
    ("en_b",      None,            None,   None,      "logic_nmos",  "ok",   "vss"),
    ("ok",        "logic_pmos",    "vdd",  "ok_b",    "logic_nmos",  "vss",  "ok_b"),
    ("vbn",       None,            None,   None,      "ok_sink",     "ok",   "vss"),
    ("ok_b",      "logic_pmos",    "su_b", "vdd",     "logic_nmos",  "vss",  "sn"),
    ("bias_en",   "logic_pmos",    "vdd",  "su_b",    "logic_nmos",  "sn",   "su_b"),
    ("ok_b",      "release_delay", "vdd",  "ok_d",    None,          None,   None),
    ("ok_b",      None,            None,   None,      "logic_nmos",  "vss",  "ok_d"),
    ("ok_d",      "logic_pmos",    "vdd",  "bias_n",  "logic_nmos",  "bias_n", "on"),
    ("su_b",      "logic_pmos",    "bias_n", "vdd",   "logic_nmos",  "on",   "vss"),
    ("bias_n",    "logic_pmos",    "vdd",  "bias_ok", "logic_nmos",  "vss",  "bias_ok"),
)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

SEGMENTS    = 6       # rppd segments of each resistor
RES_TOP_GAP = 1.50    # top dummy centre under the vss rail
RISER_STEP  = 0.80    # Metal3 risers of the resistor ends, left of the lanes
FIRST_RISER = 0.60    # leftmost riser from the cell origin
RING_GAP    = 1.00    # guard ring inner edge from anything inside
NWELL_OVER  = 0.24    # NWell above the vdd rail, as the rails draw it
CAP_RISER_GAP = 0.60  # capacitor riser past the last device on y


def resistor_floorplan(sizes):
    r_bias, r_vt = sizes["r_bias"], sizes["r_vt"]
    if r_bias["w"] != r_vt["w"] or r_bias["l"] != r_vt["l"]:
        raise LayoutError("R_bias and R_vt must be equal to share one interleaved array, "
                          f"not {r_bias['w']:g}/{r_bias['l']:g} and "
                          f"{r_vt['w']:g}/{r_vt['l']:g} um")
    risers = {net: on_grid(FIRST_RISER + index * RISER_STEP)
              for index, net in enumerate(("x", "vbn", "rt"))}
    left = max(risers.values()) + RISER_STEP + 2 * 0.70
    top_row = on_grid(-RES_TOP_GAP)
    rows = 2 * SEGMENTS + 2
    pair = ResistorPair(on_grid(left + 0.43), on_grid(top_row - (rows - 1) * RES_PITCH),
                        r_bias["l"], r_bias["w"], SEGMENTS)
    return pair, risers


def capacitor_place(pair, cap, columns):
    """Loop capacitor over the resistor bodies, its riser just past the last
    device on y, so that the y track stays short."""
    last = max(column.x + column.length for column in columns if "y" in column.nets.values())
    riser = on_grid(last + CAP_RISER_GAP)
    x = on_grid(riser - (TOPVIA + 0.40) / 2 - 0.30 - PLATE_IN - cap["w"])
    if x < pair.x:
        raise LayoutError(f"the loop capacitor starts at {x:g} um, left of the resistor "
                          f"bodies at {pair.x:g} um")
    y = on_grid(pair.y - RES_PITCH / 2)
    return x, y, riser


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def resistor_ends(draw, pair, risers, ring_left, channel):
    """R_bias from rt to vbn and R_vt from x to vss, all at the left heads."""
    start, end = pair.ends(0)
    ends = (("rt", start), ("vbn", end), ("x", pair.ends(1)[0]))
    for net, y in ends:
        x = risers[net]
        head_reach(draw, pair.left, x, y)
        draw.stack(x, y, "Metal1", "Metal3")
        draw.box("Metal3", x - TRACK / 2, y, x + TRACK / 2, channel.track_y[net])

    # R_vt's far end and both dummies tie to the ring
    head_reach(draw, ring_left, pair.left, pair.ends(1)[1])
    for y in pair.dummies():
        head_reach(draw, ring_left, pair.left, y)


def dummy_right_ends(draw, pair, ring_right):
    for y in pair.dummies():
        head_reach(draw, pair.right, ring_right, y)


def loop_capacitor(draw, cap, place, ring_bottom, channel):
    x, y, riser = place
    plate = draw.device("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"}, x, y)

    # bottom plate down to the ring's vss
    ring_y = ring_bottom + RAIL / 2
    draw.box("Metal5", x - PLATE_IN, ring_y - ISLAND / 2, x + cap["w"] + PLATE_IN, y)
    for stack_x in (x, x + cap["w"]):
        draw.stack(stack_x, ring_y, "Metal1", "Metal5")

    # top plate out to a Metal5 island and down a Metal3 riser to y
    pad = plate.dbbox_per_layer(draw.index["TopMetal1"])
    strap_y = on_grid(y + pad.center().y)
    draw.box("TopMetal1", x + pad.left, strap_y - TOP_WIDE / 2, riser + TOP_WIDE / 2,
             strap_y + TOP_WIDE / 2)
    draw.square("Metal5", riser, strap_y, TOPVIA + 0.40)
    draw.square("TopVia1", riser, strap_y, TOPVIA)
    draw.stack(riser, strap_y, "Metal3", "Metal5")
    draw.box("Metal3", riser - TRACK / 2, strap_y, riser + TRACK / 2, channel.track_y["y"])


def ring_box(pair, channel):
    left = FIRST_RISER - TRACK / 2 - RING_GAP
    right = max(channel.width, pair.right + 2 * 0.70 + 0.30) + RING_GAP
    bottom = pair.row_y(0) - HEAD_METAL / 2 - RING_GAP
    top = channel.vdd_y + RAIL + NWELL_OVER + RING_GAP
    return on_grid(min(left, -RING_GAP)), on_grid(bottom), on_grid(right), on_grid(top)


def bias_core(db, layout, design, name="bias_core"):
    sizes = netlist.bias_sizes(design)
    pair, risers = resistor_floorplan(sizes)
    table = ENABLE + LOOP + COMPARATOR
    place = capacitor_place(pair, sizes["loop_cap"], place_columns(name, table, sizes))
    external = [*risers.items(), ("y", place[2])]
    channel = route(name, table, sizes, PORTS, external, APART)

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    draw_channel(draw, channel)
    resistor_pair(draw, pair)

    # guard ring, with the vss rail run out to it
    x0, y0, x1, y1 = ring_box(pair, channel)
    guard_ring(draw, x0, y0, x1, y1)
    draw.box("Metal1", x0 - 0.1, 0, x1 + 0.1, RAIL)
    resistor_ends(draw, pair, risers, x0 - 0.1, channel)
    dummy_right_ends(draw, pair, x1 + 0.1)
    loop_capacitor(draw, sizes["loop_cap"], place, y0 - 0.78, channel)

    port_pins(draw, channel, PORTS)
    return cell
