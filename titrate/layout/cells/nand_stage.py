# ============================================================================
# nand_stage.py    ring NAND enable stage with its timing capacitor
# ============================================================================

from types import SimpleNamespace

from titrate import netlist
from titrate.layout.primitives import (GAP, MARGIN, NMOS_Y, PAD, Canvas, LayoutError,
                                       active_length, drain, gate_centre, gate_contact, gate_line,
                                       on_grid, size, source, track, track_pin, vdd_strap,
                                       vss_strap)
from titrate.layout.stage_frame import (stage_cap, stage_input, stage_inverter, stage_io,
                                        stage_nodes, stage_plate, stage_rails, stage_rows,
                                        stage_top_plate)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def nand_plan(design, name):
    sizes = netlist.section_sizes(design, "ring_stage",
                                  netlist.STAGE_DEVICES + netlist.NAND_DEVICES, "design")
    plan = SimpleNamespace(
        hold=sizes["reset_nmos"], inv_n=sizes["inv_nmos"], inv_p=sizes["inv_pmos"],
        enable_n=sizes["enable_nmos"], enable_p=sizes["enable_pmos"],
        cap=sizes["timing_cap"])
    if plan.enable_n["l"] != plan.enable_p["l"]:
        raise LayoutError(f"{name}: the enable pair has lengths of {plan.enable_n['l']:g} "
                          f"and {plan.enable_p['l']:g} um, which one poly line cannot share")
    stage_rows(plan, sizes)
    return plan


def nand_columns(plan, name):
    # Columns: nn hold, inverter pair, enable pair. The hold sits left of the
    # inverter nmos, so that nn joins them in the nmos row.
    plan.hold_x = MARGIN + 0.1
    inverter_end = stage_inverter(plan, plan.hold_x + active_length(plan.hold) + GAP)
    enable = max(active_length(plan.enable_n), active_length(plan.enable_p))
    enable_x = on_grid(inverter_end + GAP)
    plan.enable_xn = on_grid(enable_x + (enable - active_length(plan.enable_n)) / 2)
    plan.enable_xp = on_grid(enable_x + (enable - active_length(plan.enable_p)) / 2)
    plan.out_x = drain(plan.enable_xn, plan.enable_n)
    plan.out_xp = drain(plan.inv_xp, plan.inv_p)
    stage_plate(plan, enable_x + enable, name)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def place_devices(draw, plan):
    draw.device("nmos", size(plan.hold), plan.hold_x, NMOS_Y)
    draw.device("nmos", size(plan.inv_n), plan.inv_xn, NMOS_Y)
    draw.device("nmos", size(plan.enable_n), plan.enable_xn, NMOS_Y)
    draw.device("pmos", size(plan.inv_p), plan.inv_xp, plan.pmos_y)
    draw.device("pmos", size(plan.enable_p), plan.enable_xp, plan.pmos_y)


def row_joint(draw, left, right, bottom, top):
    """Metal1 across the gap between two facing contact columns."""
    draw.box("Metal1", left - 0.08, bottom + 0.05, right + 0.08, top - 0.05)


def diffusions(draw, plan):
    inv_n, inv_p, enable_n, enable_p = plan.inv_n, plan.inv_p, plan.enable_n, plan.enable_p
    pmos_y = plan.pmos_y

    # nn from the hold to the inverter nmos, ne from it to the enable nmos
    row_joint(draw, drain(plan.hold_x, plan.hold), source(plan.inv_xn), NMOS_Y,
              NMOS_Y + min(plan.hold["w"], inv_n["w"]))
    row_joint(draw, drain(plan.inv_xn, inv_n), source(plan.enable_xn), NMOS_Y,
              NMOS_Y + min(inv_n["w"], enable_n["w"]))
    vss_strap(draw, source(plan.hold_x))

    # out from the inverter pmos to the enable pmos, which pulls up from vdd
    row_joint(draw, plan.out_xp, source(plan.enable_xp), pmos_y,
              pmos_y + min(inv_p["w"], enable_p["w"]))
    vdd_strap(draw, drain(plan.enable_xp, enable_p), pmos_y + enable_p["w"], plan.vdd_y)


def output_strap(draw, plan):
    # output from the enable nmos drain to the pmos joint, on the out track
    io_y, out_x, out_xp = plan.io_y, plan.out_x, plan.out_xp
    draw.box("Metal1", out_x - 0.08, NMOS_Y + 0.1, out_x + 0.08, io_y + 0.08)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_xp + 0.08,
             plan.pmos_y + min(plan.inv_p["w"], plan.enable_p["w"]) - 0.05)
    draw.box("Metal1", out_xp - 0.08, io_y - 0.08, out_x + 0.08, io_y + 0.08)
    draw.via1(out_x, io_y)


def enable_gates(draw, plan):
    # en shared by the enable pair and contacted on its line in the control
    # track, en_b contacted over the hold in the nn track
    enable_n, en_y = plan.enable_n, plan.control_y
    ex = gate_centre(plan.enable_xn, enable_n)
    gate_line(draw, ex, enable_n, NMOS_Y + enable_n["w"], plan.pmos_y)
    gate_contact(draw, ex, en_y)
    track(draw, en_y, 0, plan.width)
    track_pin(draw, "en", en_y, 0, 0.6)

    hx = gate_centre(plan.hold_x, plan.hold)
    gate_line(draw, hx, plan.hold, NMOS_Y + plan.hold["w"], plan.nn_y + 0.15)
    gate_contact(draw, hx, plan.nn_y)
    track(draw, plan.nn_y, 0, hx + PAD / 2)
    track_pin(draw, "en_b", plan.nn_y, 0, 0.6)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def ring_nand_stage(db, layout, design, name="ring_nand_stage"):
    plan = nand_plan(design, name)
    nand_columns(plan, name)

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place_devices(draw, plan)
    stage_rails(draw, plan)
    stage_input(draw, plan)
    diffusions(draw, plan)
    output_strap(draw, plan)
    stage_nodes(draw, plan)
    enable_gates(draw, plan)
    stage_top_plate(draw, plan, stage_cap(draw, plan))
    stage_io(draw, plan)
    return cell
