# ============================================================================
# bank.py    nmos and pmos mirror banks with dummies
# ============================================================================

from types import SimpleNamespace

from titrate.layout import floorplan
from titrate.layout.channel import NBL_INSET, NTAP_NBL, spread
from titrate.layout.primitives import (MARGIN, PAD, RAIL, STRAP, TRACK, Canvas, drain,
                                       gate_centre, gate_line, on_grid, size, source, track)

GATE_REACH = 0.35    # poly contact centre from the active edge
RAIL_GAP   = 0.70    # active to rail, room for a dummy's gate contact
PIN_LENGTH = 0.60    # port label along a riser from the cell edge

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def bank_plan(design, kind):
    entry = floorplan.bank_unit(design, kind)
    rail, bias, port, _, _ = floorplan.BANKS[kind]
    columns = floorplan.stage_columns(design)
    plan = SimpleNamespace(kind=kind, entry=entry, rail=rail, bias=bias, port=port,
                           width=columns.width, stage_x=columns.stage_x,
                           reference_x=columns.reference_x,
                           units=floorplan.unit_columns(design, kind))
    bank_rows(plan)
    return plan


def bank_rows(plan):
    # The nmos bank has its rail on top and the pmos bank at the bottom, so
    # that both rails meet the stage row between them.
    w = plan.entry["w"]
    if plan.kind == "nmos":
        plan.gate_y = on_grid(MARGIN + PAD / 2)
        plan.active_y = on_grid(plan.gate_y + GATE_REACH)
        plan.rail_y = on_grid(plan.active_y + w + RAIL_GAP)
        plan.height = on_grid(plan.rail_y + RAIL)
        plan.stage_edge, plan.far_edge = plan.height, 0
        plan.dummy_gate_y = on_grid(plan.active_y + w + GATE_REACH)
        plan.gate_edge = plan.active_y
    else:
        plan.rail_y = 0
        plan.active_y = on_grid(RAIL + RAIL_GAP)
        plan.gate_y = on_grid(plan.active_y + w + GATE_REACH)
        plan.height = on_grid(plan.gate_y + PAD / 2 + MARGIN)
        plan.stage_edge, plan.far_edge = 0, plan.height
        plan.dummy_gate_y = on_grid(plan.active_y - GATE_REACH)
        plan.gate_edge = on_grid(plan.active_y + w)
    plan.drain_y = on_grid(plan.active_y + w / 2)
    plan.rail_mid = on_grid(plan.rail_y + RAIL / 2)


# ----------------------------------------------------------------------------
# Rail and taps
# ----------------------------------------------------------------------------

def bank_rail(draw, plan):
    width, rail_y = plan.width, plan.rail_y
    draw.box("Metal1", 0, rail_y, width, rail_y + RAIL)
    draw.label("Metal1", plan.rail, 0, rail_y, width, rail_y + RAIL)
    if plan.kind == "nmos":
        for x in spread(MARGIN, width - MARGIN - 0.78):
            draw.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x, rail_y)
        return

    # One ntap spans the rail with its nBuLay on the edges that the deck
    # grows inside the NWell, as in the logic rows.
    inset = NBL_INSET + NTAP_NBL
    draw.device("ntap1", {"w": f"{on_grid(width - 2 * inset):g}u", "l": "0.78u"},
                inset, rail_y)
    draw.box("NWell", 0, rail_y - NTAP_NBL, width, plan.height)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def strap(draw, x, y0, y1):
    draw.box("Metal1", x - STRAP / 2, y0, x + STRAP / 2, y1)


def dummy(draw, plan, x):
    # source, drain and gate all on the rail
    entry = plan.entry
    for lane in (source(x), drain(x, entry)):
        strap(draw, lane, plan.drain_y, plan.rail_mid)
    gx = gate_centre(x, entry)
    edge = plan.active_y + entry["w"] if plan.kind == "nmos" else plan.active_y
    gate_line(draw, gx, entry, edge, plan.dummy_gate_y)
    draw.poly_contact(gx, plan.dummy_gate_y)
    strap(draw, gx, plan.dummy_gate_y, plan.rail_mid)


def gate_to_line(draw, plan, x):
    gx = gate_centre(x, plan.entry)
    reach = 0.15 if plan.gate_y > plan.gate_edge else -0.15
    gate_line(draw, gx, plan.entry, plan.gate_edge, plan.gate_y + reach)
    draw.poly_contact(gx, plan.gate_y)
    return gx


def place_units(draw, plan):
    kind, entry = plan.kind, plan.entry
    contacts = []
    for unit, x in plan.units:
        draw.device(kind, size(entry), x, plan.active_y)
        if unit.drain == plan.rail:
            dummy(draw, plan, x)
            continue
        strap(draw, source(x), plan.drain_y, plan.rail_mid)
        contacts.append(gate_to_line(draw, plan, x))

        # a diode's drain straight to its gate line
        if unit.drain == plan.bias:
            strap(draw, drain(x, entry), plan.drain_y, plan.gate_y)

    # gate line across every contact
    draw.box("Metal1", min(contacts), plan.gate_y - PAD / 2, max(contacts),
             plan.gate_y + PAD / 2)


# ----------------------------------------------------------------------------
# Drains and ports
# ----------------------------------------------------------------------------

def riser(draw, port, x, y, edge):
    draw.box("Metal2", x - TRACK / 2, y, x + TRACK / 2, edge)
    end = edge - PIN_LENGTH if edge > y else edge + PIN_LENGTH
    draw.label("Metal2", port, x - TRACK / 2, min(edge, end), x + TRACK / 2, max(edge, end))


def drain_groups(plan):
    """Drains joined on Metal2 by net, with the x of each group's riser."""
    groups = {}
    for unit, x in plan.units:
        if unit.drain not in (plan.rail, plan.bias):
            groups.setdefault(unit.drain, []).append(drain(x, plan.entry))
    centres = {f"{plan.port}{stage}": x for stage, x in plan.stage_x.items()}
    return {net: (lanes, centres.get(net, plan.reference_x)) for net, lanes in groups.items()}


def drain_ports(draw, plan):
    # stage drains, and the nmos mirror input's, out to the stage row
    for net, (lanes, x) in drain_groups(plan).items():
        for lane in lanes:
            draw.via1(lane, plan.drain_y)
        track(draw, plan.drain_y, min(*lanes, x - TRACK / 2), max(*lanes, x + TRACK / 2))
        riser(draw, net, x, plan.drain_y, plan.stage_edge)

    # The bias leaves the gate line at the reference units. The pmos bank's
    # vbp crosses its own row, so that it meets the nmos bank's vbp through
    # the stage row's reference slot.
    x = plan.reference_x
    draw.via1(x, plan.gate_y)
    edge = plan.far_edge if plan.kind == "nmos" else plan.stage_edge
    riser(draw, plan.bias, x, plan.gate_y, edge)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def bank(db, layout, design, kind, name):
    plan = bank_plan(design, kind)
    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place_units(draw, plan)
    bank_rail(draw, plan)
    drain_ports(draw, plan)
    return cell


def nmos_bank(db, layout, design, name="nmos_bank"):
    return bank(db, layout, design, "nmos", name)


def pmos_bank(db, layout, design, name="pmos_bank"):
    return bank(db, layout, design, "pmos", name)
