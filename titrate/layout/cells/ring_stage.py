# ============================================================================
# ring_stage.py    ring inverter stage with its timing capacitor
# ============================================================================

from types import SimpleNamespace

from titrate import netlist
from titrate.layout.primitives import (GAP, MARGIN, NMOS_Y, Canvas, active_length, drain,
                                       gate_centre, gate_contact, gate_line, on_grid, size,
                                       source, track, track_pin, vdd_strap, vss_strap)
from titrate.layout.stage_frame import (stage_cap, stage_input, stage_inverter, stage_io,
                                        stage_nodes, stage_plate, stage_rails, stage_rows,
                                        stage_top_plate)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def stage_plan(design, reset):
    netlist.check_reset(reset)
    sizes = netlist.section_sizes(design, "ring_stage",
                                  netlist.STAGE_DEVICES + netlist.NAND_DEVICES, "design")
    plan = SimpleNamespace(
        reset=reset,
        reset_device=sizes["reset_nmos"] if reset == "low" else sizes["reset_pmos"],
        inv_n=sizes["inv_nmos"], inv_p=sizes["inv_pmos"], cap=sizes["timing_cap"])
    stage_rows(plan, sizes)
    plan.reset_y = NMOS_Y if reset == "low" else plan.pmos_y
    return plan


def stage_columns(plan, name):
    # Columns: inverter pair, reset device, np hold
    inverter_end = stage_inverter(plan, MARGIN + 0.1)
    plan.reset_x = on_grid(inverter_end + GAP)
    plan.hold_x = on_grid(plan.reset_x + active_length(plan.reset_device) + GAP)
    plan.out_x = drain(plan.inv_xn, plan.inv_n)
    plan.out_xp = drain(plan.inv_xp, plan.inv_p)
    last_x = plan.hold_x if plan.reset == "low" else plan.reset_x
    stage_plate(plan, last_x + active_length(plan.reset_device), name)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def place_devices(draw, plan):
    draw.device("nmos", size(plan.inv_n), plan.inv_xn, NMOS_Y)
    draw.device("pmos", size(plan.inv_p), plan.inv_xp, plan.pmos_y)
    kind = "nmos" if plan.reset == "low" else "pmos"
    draw.device(kind, size(plan.reset_device), plan.reset_x, plan.reset_y)
    if plan.reset == "low":
        draw.device("nmos", size(plan.reset_device), plan.hold_x, NMOS_Y)


def output_strap(draw, plan):
    # output from the nmos drain to the pmos drain, on the out track
    io_y, out_x, out_xp = plan.io_y, plan.out_x, plan.out_xp
    draw.box("Metal1", out_x - 0.08, NMOS_Y + 0.1, out_x + 0.08, io_y + 0.08)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_xp + 0.08,
             plan.pmos_y + plan.inv_p["w"] - 0.1)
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
        gate_line(draw, rx, device, NMOS_Y + w, plan.control_y + 0.15)
        vss_strap(draw, dx)
    else:
        gate_line(draw, rx, device, plan.control_y - 0.15, plan.pmos_y)
        vdd_strap(draw, dx, plan.pmos_y + w, plan.vdd_y)
    gate_contact(draw, rx, plan.control_y)


def np_hold(draw, plan):
    # np hold from the pmos source to vss. Its poly is contacted left of the
    # gate, so that the np riser on Metal1 clears the contact.
    device, hold_x, rst_y, np_y = plan.reset_device, plan.hold_x, plan.control_y, plan.np_y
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
    track(draw, np_y, plan.np_x, riser)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def ring_stage(db, layout, design, reset="low", name="ring_stage"):
    plan = stage_plan(design, reset)
    stage_columns(plan, name)

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place_devices(draw, plan)
    stage_rails(draw, plan)
    stage_input(draw, plan)
    output_strap(draw, plan)
    stage_nodes(draw, plan)
    reset_pull(draw, plan)
    if reset == "low":
        np_hold(draw, plan)
    stage_top_plate(draw, plan, stage_cap(draw, plan))

    # reset across the cell
    track(draw, plan.control_y, 0, plan.width)
    track_pin(draw, "rst", plan.control_y, 0, 0.6)
    stage_io(draw, plan)
    return cell
