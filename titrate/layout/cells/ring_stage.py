# ============================================================================
# ring_stage.py    current-starved ring stage with its timing capacitor
# ============================================================================

from types import SimpleNamespace

from titrate import netlist
from titrate.layout.primitives import (GAP, MARGIN, NMOS_Y, PAD, PITCH, PLATE_IN, RAIL,
                                       TOP_WIDE, TOPVIA, Canvas, LayoutError, active_length,
                                       drain, gate_centre, gate_contact, gate_line,
                                       join_units, on_grid, rail_pins, rails, size, source,
                                       track, track_pin, unit_columns, vdd_strap, vss_strap)

PLATE_X = 0.20

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def stage_plan(design, reset):
    sizes = netlist.stage_sizes(design)
    netlist.check_reset(reset)
    return SimpleNamespace(
        reset=reset,
        reset_device=sizes["reset_nmos"] if reset == "low" else sizes["reset_pmos"],
        starve_n=sizes["starve_nmos"], starve_p=sizes["starve_pmos"],
        inv_n=sizes["inv_nmos"], inv_p=sizes["inv_pmos"], cap=sizes["timing_cap"])


def stage_rows(plan):
    # Rows follow the widest device of each row, and the bias, input and
    # reset tracks sit in the channel between them.
    low = plan.reset == "low"
    n_top = NMOS_Y + max(plan.starve_n["w"], plan.inv_n["w"],
                         plan.reset_device["w"] if low else 0)
    plan.vbn_y = n_top + 0.35
    plan.io_y = plan.vbn_y + PITCH
    plan.rst_y = plan.io_y + PITCH
    plan.vbp_y = plan.rst_y + PITCH
    plan.pmos_y = plan.vbp_y + 0.55
    p_top = plan.pmos_y + max(plan.starve_p["w"], plan.inv_p["w"],
                              plan.reset_device["w"] if not low else 0)
    plan.vdd_y = p_top + 0.60
    plan.height = plan.vdd_y + RAIL
    plan.reset_y = NMOS_Y if low else plan.pmos_y


def stage_columns(plan):
    # Columns: starving units, inverter pair, reset device, np hold
    starve_x = MARGIN + 0.1
    n_units = plan.n_units = unit_columns(starve_x, plan.starve_n)
    p_units = plan.p_units = unit_columns(starve_x, plan.starve_p)
    inv_x = max(n_units[-1] + active_length(plan.starve_n),
                p_units[-1] + active_length(plan.starve_p)) + GAP
    # Both inverter devices are centred on one gate line, so the shorter one
    # sits in a wider column.
    column = max(active_length(plan.inv_n), active_length(plan.inv_p))
    plan.inv_xn = on_grid(inv_x + (column - active_length(plan.inv_n)) / 2)
    plan.inv_xp = on_grid(inv_x + (column - active_length(plan.inv_p)) / 2)
    plan.reset_x = inv_x + column + GAP
    plan.hold_x = plan.reset_x + active_length(plan.reset_device) + GAP

    # nn and np midway between the last starving unit and the inverter
    plan.nn_x = on_grid((drain(n_units[-1], plan.starve_n) + source(plan.inv_xn)) / 2)
    plan.nn_y = on_grid(NMOS_Y + min(plan.starve_n["w"], plan.inv_n["w"]) / 2)
    plan.np_x = on_grid((drain(p_units[-1], plan.starve_p) + source(plan.inv_xp)) / 2)
    plan.np_y = on_grid(plan.pmos_y + min(plan.starve_p["w"], plan.inv_p["w"]) / 2)

    # input contact beside the gate, output on the nmos and pmos drains
    plan.in_x = on_grid(gate_centre(plan.inv_xn, plan.inv_n)
                        - max(plan.inv_n["l"] / 2, plan.inv_p["l"] / 2) - 0.385)
    plan.out_x = drain(plan.inv_xn, plan.inv_n)
    plan.out_xp = drain(plan.inv_xp, plan.inv_p)


def stage_plate(plan, name):
    # The top plate's stack lands on the out track, which starts at the
    # inverter's drain, so that it stays clear of the in track when starving
    # units push the inverter right of the plate.
    cap = plan.cap
    plan.plate_right = PLATE_X + cap["w"] + 2 * PLATE_IN
    plate_top = cap["l"] + 2 * PLATE_IN
    plan.via_x = max(plan.plate_right + 0.30 + (TOPVIA + 0.40) / 2, plan.out_x - PAD / 2)
    last_x = plan.hold_x if plan.reset == "low" else plan.reset_x
    plan.width = max(last_x + active_length(plan.reset_device),
                     plan.via_x + TOP_WIDE / 2) + MARGIN
    if plate_top > plan.height:
        raise LayoutError(f"{name}: timing capacitor of {cap['l']:g} um does not fit "
                          f"a cell {plan.height:.2f} um high")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def place_devices(draw, plan):
    for x in plan.n_units:
        draw.device("nmos", size(plan.starve_n), x, NMOS_Y)
    draw.device("nmos", size(plan.inv_n), plan.inv_xn, NMOS_Y)
    for x in plan.p_units:
        draw.device("pmos", size(plan.starve_p), x, plan.pmos_y)
    draw.device("pmos", size(plan.inv_p), plan.inv_xp, plan.pmos_y)
    kind = "nmos" if plan.reset == "low" else "pmos"
    draw.device(kind, size(plan.reset_device), plan.reset_x, plan.reset_y)
    if plan.reset == "low":
        draw.device("nmos", size(plan.reset_device), plan.hold_x, NMOS_Y)


def stage_rails(draw, plan):
    tie_x = (plan.width - 0.78) / 2
    rails(draw, plan.width, plan.vdd_y, plan.pmos_y, (0.4, tie_x, plan.width - 1.18),
          tie_x, 1)


# ----------------------------------------------------------------------------
# Starving devices
# ----------------------------------------------------------------------------

def starving_diffusions(draw, plan):
    starve_n, starve_p, inv_n, inv_p = plan.starve_n, plan.starve_p, plan.inv_n, plan.inv_p

    # starving sources to the rails
    for x in plan.n_units:
        vss_strap(draw, source(x))
    for x in plan.p_units:
        vdd_strap(draw, source(x), plan.pmos_y + starve_p["w"], plan.vdd_y)

    # nn and np between the last starving unit and the inverter devices
    draw.box("Metal1", drain(plan.n_units[-1], starve_n) - 0.08, NMOS_Y + 0.05,
             source(plan.inv_xn) + 0.08, NMOS_Y + min(starve_n["w"], inv_n["w"]) - 0.05)
    draw.box("Metal1", drain(plan.p_units[-1], starve_p) - 0.08, plan.pmos_y + 0.05,
             source(plan.inv_xp) + 0.08,
             plan.pmos_y + min(starve_p["w"], inv_p["w"]) - 0.05)

    # The other units reach nn and np on Metal2, through a via in the middle
    # of the strap, so that no two Metal1 via pads stand closer than M1.b.
    join_units(draw, plan.n_units, starve_n, plan.nn_x, plan.nn_y)
    join_units(draw, plan.p_units, starve_p, plan.np_x, plan.np_y)


def starving_gates(draw, plan):
    # one poly contact a unit
    for x in plan.n_units:
        nx = gate_centre(x, plan.starve_n)
        gate_line(draw, nx, plan.starve_n, NMOS_Y + plan.starve_n["w"], plan.vbn_y + 0.15)
        gate_contact(draw, nx, plan.vbn_y)
    for x in plan.p_units:
        px = gate_centre(x, plan.starve_p)
        gate_line(draw, px, plan.starve_p, plan.vbp_y - 0.15, plan.pmos_y)
        gate_contact(draw, px, plan.vbp_y)


# ----------------------------------------------------------------------------
# Inverter, reset and hold
# ----------------------------------------------------------------------------

def inverter(draw, plan):
    inv_n, inv_p, io_y = plan.inv_n, plan.inv_p, plan.io_y
    out_x, out_xp = plan.out_x, plan.out_xp

    # input gate, shared by both inverter devices, contacted beside the gate
    # so that the output strap clears it
    ix = gate_centre(plan.inv_xn, inv_n)
    gate_line(draw, ix, inv_n, NMOS_Y + inv_n["w"], io_y + 0.15)
    gate_line(draw, ix, inv_p, io_y - 0.15, plan.pmos_y)
    half = max(inv_n["l"] / 2, inv_p["l"] / 2)
    draw.box("GatPoly", plan.in_x - 0.15, io_y - 0.15, ix + half, io_y + 0.15)
    gate_contact(draw, plan.in_x, io_y)

    # output strap from nmos drain to pmos drain
    draw.box("Metal1", out_x - 0.08, NMOS_Y + 0.1, out_x + 0.08, io_y + 0.08)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_xp + 0.08,
             plan.pmos_y + inv_p["w"] - 0.1)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_x + 0.08, io_y + 0.08)
    draw.via1(out_x, io_y)


def reset_pull(draw, plan):
    # reset device from the output to its rail
    device, reset_x, reset_y = plan.reset_device, plan.reset_x, plan.reset_y
    w = device["w"]
    rx = gate_centre(reset_x, device)
    dx = drain(reset_x, device)
    reset_from = plan.out_x if plan.reset == "low" else plan.out_xp
    draw.box("Metal1", reset_from - 0.08, reset_y + 0.05, source(reset_x) + 0.08,
             reset_y + w - 0.05)
    if plan.reset == "low":
        gate_line(draw, rx, device, NMOS_Y + w, plan.rst_y + 0.15)
        vss_strap(draw, dx)
    else:
        gate_line(draw, rx, device, plan.rst_y - 0.15, plan.pmos_y)
        vdd_strap(draw, dx, plan.pmos_y + w, plan.vdd_y)
    gate_contact(draw, rx, plan.rst_y)


def np_hold(draw, plan):
    # np hold from the pmos stack to vss. Its poly is contacted left of the
    # gate, so that the np riser on Metal1 clears the contact.
    device, hold_x, rst_y, np_y = plan.reset_device, plan.hold_x, plan.rst_y, plan.np_y
    half = device["l"] / 2
    hx = gate_centre(hold_x, device)
    hold_contact = hx - 0.45
    gate_line(draw, hx, device, NMOS_Y + device["w"], rst_y + 0.15)
    draw.box("GatPoly", hold_contact - 0.15, rst_y - 0.15, hx + half, rst_y + 0.15)
    gate_contact(draw, hold_contact, rst_y)

    vss_strap(draw, source(hold_x))

    riser = drain(hold_x, device)
    draw.box("Metal1", riser - 0.08, NMOS_Y + 0.1, riser + 0.08, np_y)
    draw.via1(riser, np_y)
    draw.via1(plan.np_x, np_y)
    track(draw, np_y, plan.np_x, riser)


def stage_tracks(draw, plan):
    # bias and reset across the cell, in and out to the edges
    for y in (plan.vbn_y, plan.rst_y, plan.vbp_y):
        track(draw, y, 0, plan.width)
    track(draw, plan.io_y, 0, plan.in_x + PAD / 2)
    track(draw, plan.io_y, plan.out_x - PAD / 2, plan.width)


# ----------------------------------------------------------------------------
# Timing capacitor
# ----------------------------------------------------------------------------

def timing_cap(draw, plan):
    # Timing capacitor over the devices. Its bottom plate sits on stacks
    # from the vss rail, because vss is the quiet plate.
    cap = plan.cap
    plate = draw.device("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"},
                        PLATE_X + PLATE_IN, PLATE_IN)
    for x in (PLATE_X + 0.8, plan.plate_right - 0.6):
        draw.stack(x, RAIL / 2, "Metal1", "Metal5")
    return plate


def top_plate(draw, plan, plate):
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


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def stage_ports(draw, plan):
    rail_pins(draw, plan.width, plan.vdd_y)
    for port, y in (("vbn", plan.vbn_y), ("rst", plan.rst_y), ("vbp", plan.vbp_y),
                    ("in", plan.io_y)):
        track_pin(draw, port, y, 0, 0.6)
    track_pin(draw, "out", plan.io_y, plan.width - 0.6, plan.width)


def ring_stage(db, layout, design, reset="low", name="ring_stage"):
    plan = stage_plan(design, reset)
    stage_rows(plan)
    stage_columns(plan)
    stage_plate(plan, name)

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place_devices(draw, plan)
    stage_rails(draw, plan)
    starving_diffusions(draw, plan)
    starving_gates(draw, plan)
    inverter(draw, plan)
    reset_pull(draw, plan)
    if reset == "low":
        np_hold(draw, plan)
    stage_tracks(draw, plan)
    top_plate(draw, plan, timing_cap(draw, plan))
    stage_ports(draw, plan)
    return cell
