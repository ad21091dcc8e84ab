# ============================================================================
# stage_frame.py    rows, inverter and capacitor shared by the ring stages
# ============================================================================

from titrate.layout.primitives import (ISLAND, LayoutError, MARGIN, NMOS_Y, PAD, PITCH, PLATE_IN,
                                       RAIL, STRAP, TOPVIA, TOP_WIDE, active_length, gate_centre,
                                       gate_contact, gate_line, on_grid, rail_pins, rails, source,
                                       track, track_pin)

# ----------------------------------------------------------------------------
# Ring stage frame
# ----------------------------------------------------------------------------

PLATE_X    = 0.20    # timing capacitor's Metal5 from the cell's left edge
STUB       = 0.60    # Metal2 stub of an np or nn pin
DROP       = 0.40    # Metal3 drop from a bank onto an np or nn pin
M3_SPACE   = 0.21    # M3.b
RING_NMOS  = ("inv_nmos", "reset_nmos", "enable_nmos")
RING_PMOS  = ("inv_pmos", "reset_pmos", "enable_pmos")


def stage_rows(plan, sizes):
    """Rows shared by every stage cell of the ring: the nmos row, the nn,
    in and out, control and np tracks, and the pmos row."""
    n_width = max(sizes[name]["w"] for name in RING_NMOS)
    p_width = max(sizes[name]["w"] for name in RING_PMOS)
    plan.nn_y = on_grid(NMOS_Y + n_width + 0.35)
    plan.io_y = on_grid(plan.nn_y + PITCH)
    plan.control_y = on_grid(plan.io_y + PITCH)
    plan.np_y = on_grid(plan.control_y + PITCH)
    plan.pmos_y = on_grid(plan.np_y + 0.55)
    plan.vdd_y = on_grid(plan.pmos_y + p_width + 0.60)
    plan.height = on_grid(plan.vdd_y + RAIL)


def stage_inverter(plan, x):
    """Inverter nmos and pmos centred on one gate line from x, with the
    input contact left of the gate. Returns the column's right edge."""
    inv_n, inv_p = plan.inv_n, plan.inv_p
    column = max(active_length(inv_n), active_length(inv_p))
    plan.inv_xn = on_grid(x + (column - active_length(inv_n)) / 2)
    plan.inv_xp = on_grid(x + (column - active_length(inv_p)) / 2)
    plan.in_x = on_grid(gate_centre(plan.inv_xn, inv_n) - max(inv_n["l"], inv_p["l"]) / 2
                        - 0.385)
    plan.nn_x = on_grid(source(plan.inv_xn))
    plan.np_x = on_grid(source(plan.inv_xp))
    return on_grid(x + column)


def stage_plate(plan, last_edge, name):
    """Timing capacitor left in the cell and its top plate's via right of
    it, which set the cell's width with the last device."""
    cap = plan.cap
    plan.plate_right = on_grid(PLATE_X + cap["w"] + 2 * PLATE_IN)
    plan.via_x = on_grid(max(plan.plate_right + 0.30 + (TOPVIA + 0.40) / 2,
                             plan.out_x - PAD / 2))
    plan.width = on_grid(max(last_edge, plan.via_x + TOP_WIDE / 2) + MARGIN)
    if cap["l"] + 2 * PLATE_IN > plan.height:
        raise LayoutError(f"{name}: timing capacitor of {cap['l']:g} um does not fit "
                          f"a cell {plan.height:.2f} um high")

    # The bottom plate's vss stacks keep M3.b to a drop onto nn from below.
    # A stack in the drop's way steps to the nearer side that still lies
    # under the plate, and one that would meet the other stack is left out.
    clear = DROP / 2 + M3_SPACE + ISLAND / 2
    first, last = PLATE_X + 0.8, plan.plate_right - 0.6
    plan.stacks = []
    for x in (first, last):
        if abs(x - plan.nn_x) < clear:
            sides = sorted((on_grid(plan.nn_x - clear), on_grid(plan.nn_x + clear)),
                           key=lambda side: abs(side - x))
            x = next((side for side in sides if first <= side <= last), None)
        if x is not None and all(abs(x - other) >= PITCH for other in plan.stacks):
            plan.stacks.append(x)
    if not plan.stacks:
        raise LayoutError(f"{name}: no room under the timing capacitor for a vss stack "
                          f"clear of the nn drop at x = {plan.nn_x:.2f} um")


# ----------------------------------------------------------------------------
# Ring stage drawing
# ----------------------------------------------------------------------------

def stage_rails(draw, plan):
    tie_x = on_grid((plan.width - 0.78) / 2)
    rails(draw, plan.width, plan.vdd_y, plan.pmos_y, (0.4, tie_x, plan.width - 1.18),
          tie_x, 1)


def stage_input(draw, plan):
    # Input gate shared by both inverter devices, contacted left of the gate
    # so that the output strap clears it.
    inv_n, inv_p, io_y = plan.inv_n, plan.inv_p, plan.io_y
    ix = gate_centre(plan.inv_xn, inv_n)
    gate_line(draw, ix, inv_n, NMOS_Y + inv_n["w"], io_y + 0.15)
    gate_line(draw, ix, inv_p, io_y - 0.15, plan.pmos_y)
    half = max(inv_n["l"], inv_p["l"]) / 2
    draw.box("GatPoly", plan.in_x - 0.15, io_y - 0.15, ix + half, io_y + 0.15)
    gate_contact(draw, plan.in_x, io_y)


def stage_io(draw, plan):
    # in from the left edge and out to the right edge on one track, so that
    # the out of a stage meets the in of the next
    track(draw, plan.io_y, 0, plan.in_x + PAD / 2)
    track(draw, plan.io_y, plan.out_x - PAD / 2, plan.width)
    track_pin(draw, "in", plan.io_y, 0, 0.6)
    track_pin(draw, "out", plan.io_y, plan.width - 0.6, plan.width)
    rail_pins(draw, plan.width, plan.vdd_y)


def stage_nodes(draw, plan):
    # np and nn on stubs over the inverter sources at the channel's top and
    # bottom tracks, where a bank's Metal3 drop lands from above the vdd rail
    # or from below the vss rail.
    for port, x, y, row_y in (("nn", plan.nn_x, plan.nn_y, NMOS_Y + 0.1),
                              ("np", plan.np_x, plan.np_y, plan.pmos_y + 0.1)):
        draw.box("Metal1", x - STRAP / 2, row_y, x + STRAP / 2, y)
        draw.via1(x, y)
        track(draw, y, x - STUB / 2, x + STUB / 2)
        track_pin(draw, port, y, x - STUB / 2, x + STUB / 2)


def stage_cap(draw, plan):
    # Timing capacitor over the devices. Its bottom plate sits on stacks
    # from the vss rail, because vss is the quiet plate.
    cap = plan.cap
    plate = draw.device("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"},
                        PLATE_X + PLATE_IN, PLATE_IN)
    for x in plan.stacks:
        draw.stack(x, RAIL / 2, "Metal1", "Metal5")
    return plate


def stage_top_plate(draw, plan, plate):
    # The PCell's TopMetal1 over a plate under 2.4 um is 1.26 um wide, below
    # TM1.a, so it is widened about its centre. The strap starts at the pad's
    # left edge, so that the joint forms no step narrower than TM1.a.
    io_y, via_x = plan.io_y, plan.via_x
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
