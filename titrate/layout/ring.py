# ============================================================================
# ring.py    ring column of banks and stages, with its tap buffer
# ============================================================================

from types import SimpleNamespace

from titrate import netlist
from titrate.layout import floorplan
from titrate.layout.cells import bank, nand_stage, ring_stage, tap_buffer
from titrate.layout.channel import channel_cell, route
from titrate.layout.primitives import PIN_LAYERS, RAIL, TRACK, Canvas, guard_ring, on_grid

RING_GAP   = 1.00    # guard ring inner edge from the column
OUTSIDE    = 1.20    # cells outside the ring from its outer edge
RAIL_SPLIT = 0.40    # bank rail to stage rail, two ptap rows apart
WELL_GAP   = 2.00    # apart, NW.b1 between the wells of two cells
ENABLE_WIDE = 4.00   # the inverter widened for its ntap's grown nBuLay, NBL.a
SIDE_STACK = 0.60    # stack beside a stage, clear of its edge
FAR_STACK  = 1.30    # second stack on the same side, clear of the first
WIRE       = 0.30    # Metal3 and Metal4 wire width

# Stages left to right, with the cell and the nets of its control pins
STAGES = (
    # cell               reset   control pins
    ("ring_nand_stage",  None,   {"en": "ring_en", "en_b": "ring_en_b"}),
    ("ring_stage",       "low",  {"rst": "ring_en_b"}),
    ("ring_stage_high",  "high", {"rst": "ring_en"}),
    ("ring_stage",       "low",  {"rst": "ring_en_b"}),
    ("ring_stage_high",  "high", {"rst": "ring_en"}),
)

# Metal4 lines over the stage row, from the row's bottom. The loop's return
# runs low over the nmos devices, away from the two enable lines, because
# beside them it carried 8.9 fF of coupling to ring_en alone.
LINES = {"n5": 1.80, "ring_en": 5.50, "ring_en_b": 6.20}

# The ring_en inverter, one column as in the logic cells
ENABLE = (
    # gate        pmos    left    right        nmos    left    right
    ("ring_en",   "pmos", "vdd",  "ring_en_b", "nmos", "vss",  "ring_en_b"),
)
ENABLE_PORTS = ("ring_en", "ring_en_b")

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def pins(cell, layout):
    """Port label positions of a cell, by name."""
    found = {}
    for pin, text in PIN_LAYERS.values():
        for shape in cell.shapes(layout.layer(*text)).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text.trans.disp.x * layout.dbu,
                                            shape.text.trans.disp.y * layout.dbu)
    return found


def child_cells(db, layout, design):
    cells = {
        "ring_stage":      ring_stage.ring_stage(db, layout, design, "low", "ring_stage"),
        "ring_stage_high": ring_stage.ring_stage(db, layout, design, "high",
                                                 "ring_stage_high"),
        "ring_nand_stage": nand_stage.ring_nand_stage(db, layout, design),
        "nmos_bank":       bank.nmos_bank(db, layout, design),
        "pmos_bank":       bank.pmos_bank(db, layout, design),
        "tap_buffer":      tap_buffer.tap_buffer(db, layout, design),
    }
    return cells, {name: pins(cell, layout) for name, cell in cells.items()}


def place(draw, cell, x, y):
    draw.cell.insert(draw.db.DCellInstArray(cell.cell_index(), draw.db.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def wire(draw, layer, x0, y0, x1, y1):
    """A straight Metal3 or Metal4 wire of the set width between two points."""
    half = WIRE / 2
    draw.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
             max(y0, y1) + half)


def riser(draw, x, y, line_y):
    """From a Metal2 pin up a Metal3 riser to a Metal4 line."""
    draw.stack(x, y, "Metal2", "Metal3")
    wire(draw, "Metal3", x, y, x, line_y)
    draw.stack(x, line_y, "Metal3", "Metal4")


def side_pin(draw, x_edge, x_stack, y):
    """A Metal2 stub from a cell edge out to a stack beside the cell."""
    draw.box("Metal2", min(x_edge, x_stack), y - TRACK / 2, max(x_edge, x_stack),
             y + TRACK / 2)


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

def column_plan(design, pinned, cells):
    columns = floorplan.stage_columns(design)
    plan = SimpleNamespace(stage_x=columns.stage_x, reference_x=columns.reference_x,
                           width=columns.width)
    # The stage row's vss rail sits RAIL_SPLIT over the bank's, so that their
    # ptaps keep Act.b and pSD.b apart, and Metal1 fills the split.
    plan.row_y = on_grid(pinned["nmos_bank"]["vss"][1] + RAIL / 2 + RAIL_SPLIT)
    stage = pinned["ring_stage"]
    plan.pmos_y = on_grid(plan.row_y + stage["vdd"][1] + RAIL / 2
                          - (pinned["pmos_bank"]["vdd"][1] - RAIL / 2))
    plan.top = plan.pmos_y + cells["pmos_bank"].dbbox().top
    plan.stages = []
    centres = [plan.stage_x[stage] for stage in netlist.STAGES]
    for (name, _, controls), centre in zip(STAGES, centres):
        box = cells[name].dbbox()
        x = on_grid(centre - pinned[name]["nn"][0])
        plan.stages.append(SimpleNamespace(name=name, x=x, right=x + box.right,
                                           pins=pinned[name], controls=controls))
    return plan


def bank_drops(draw, plan, pinned):
    # nn down to the nmos bank and np up to the pmos bank, one Metal3 drop each
    for index, stage in enumerate(plan.stages, start=1):
        nn = (stage.x + stage.pins["nn"][0], plan.row_y + stage.pins["nn"][1])
        np = (stage.x + stage.pins["np"][0], plan.row_y + stage.pins["np"][1])
        bank_nn = pinned["nmos_bank"][f"nn{index}"]
        bank_np = pinned["pmos_bank"][f"np{index}"]
        bank_np = (bank_np[0], plan.pmos_y + bank_np[1])
        for (x0, y0), (x1, y1) in ((bank_nn, nn), (np, bank_np)):
            draw.stack(x0, y0, "Metal2", "Metal3")
            draw.stack(x1, y1, "Metal2", "Metal3")
            wire(draw, "Metal3", x0, y0, x0, y1)
            wire(draw, "Metal3", x0, y1, x1, y1)


def stage_chain(draw, plan):
    # each output to the next stage's input on the in and out track
    for stage, following in zip(plan.stages, plan.stages[1:]):
        y = plan.row_y + stage.pins["out"][1]
        draw.box("Metal2", stage.x + stage.pins["out"][0], y - TRACK / 2,
                 following.x + following.pins["in"][0], y + TRACK / 2)


def reference_riser(draw, plan, pinned):
    # vbp between the mirror input in the nmos bank and the pmos diode
    low = pinned["nmos_bank"]["vbp"]
    high = (pinned["pmos_bank"]["vbp"][0], plan.pmos_y + pinned["pmos_bank"]["vbp"][1])
    draw.stack(*low, "Metal2", "Metal3")
    draw.stack(*high, "Metal2", "Metal3")
    wire(draw, "Metal3", low[0], low[1], high[0], high[1])


def column_ring(draw, plan):
    x0, y0 = -RING_GAP, -RING_GAP
    x1, y1 = plan.width + RING_GAP, plan.top + RING_GAP
    outer = guard_ring(draw, x0, y0, x1, y1)

    # the nmos bank's vss rail out to the ring on both sides
    bank_top = plan.row_y - RAIL_SPLIT
    draw.box("Metal1", 0, bank_top - RAIL, plan.width, plan.row_y)
    rail = (bank_top - RAIL, bank_top)
    draw.box("Metal1", outer[0], rail[0], 0, rail[1])
    draw.box("Metal1", plan.width, rail[0], outer[2], rail[1])
    return outer


def ring_column(db, layout, design, cells, pinned):
    cell = layout.create_cell("ring_column")
    draw = Canvas(db, layout, cell)
    plan = column_plan(design, pinned, cells)

    place(draw, cells["nmos_bank"], 0, 0)
    place(draw, cells["pmos_bank"], 0, plan.pmos_y)
    for stage in plan.stages:
        place(draw, cells[stage.name], stage.x, plan.row_y)

    bank_drops(draw, plan, pinned)
    stage_chain(draw, plan)
    reference_riser(draw, plan, pinned)
    plan.outer = column_ring(draw, plan)
    draw.box("Metal1", 0, plan.row_y, plan.width, plan.row_y + RAIL)
    draw.label("Metal1", "vss", 0, plan.row_y, plan.width, plan.row_y + RAIL)
    return cell, plan


# ----------------------------------------------------------------------------
# Control lines
# ----------------------------------------------------------------------------

def stage_risers(draw, plan):
    """Risers from the stages' control pins and the loop's ends, by line."""
    ends = {net: [] for net in LINES}
    for index, stage in enumerate(plan.stages):
        for port, net in stage.controls.items():
            y = plan.row_y + stage.pins[port][1]
            if port == "en":
                x = stage.right + SIDE_STACK
            else:
                x = stage.x - (FAR_STACK if port == "en_b" else SIDE_STACK)
            side_pin(draw, stage.x + stage.pins[port][0], x, y)
            riser(draw, x, y, plan.row_y + LINES[net])
            ends[net].append(x)

    # the loop closes from the last output to the first input over the row
    first, last = plan.stages[0], plan.stages[-1]
    for stage, port, x in ((first, "in", first.x - SIDE_STACK),
                           (last, "out", last.right + SIDE_STACK)):
        y = plan.row_y + stage.pins[port][1]
        side_pin(draw, stage.x + stage.pins[port][0], x, y)
        riser(draw, x, y, plan.row_y + LINES["n5"])
        ends["n5"].append(x)
    return ends


def lines(draw, plan, ends):
    for net, xs in ends.items():
        y = plan.row_y + LINES[net]
        wire(draw, "Metal4", min(xs), y, max(xs), y)


# ----------------------------------------------------------------------------
# Cells outside the ring
# ----------------------------------------------------------------------------

def enable_inverter(db, layout, design):
    sizes = netlist.logic_sizes(design)
    channel = route("ring_enable", ENABLE, sizes, ENABLE_PORTS, min_width=ENABLE_WIDE)
    cell = channel_cell(db, layout, channel, ENABLE_PORTS)

    # risers at the far ends of the two spans, clear of each other
    found = pins(cell, layout)
    for net, end in (("ring_en", 1), ("ring_en_b", 0)):
        span = channel.spans[net]
        found[net] = (span[end] + (0.2 if end == 0 else -0.2), channel.track_y[net])
    return cell, found


def outside(draw, plan, cells, pinned, enable):
    """Tap buffer and the ring_en inverter right of the ring, on the row's rails."""
    cell, enable_pins = enable
    tap_x = on_grid(plan.outer[2] + OUTSIDE)
    enable_x = on_grid(tap_x + cells["tap_buffer"].dbbox().right + WELL_GAP)
    place(draw, cells["tap_buffer"], tap_x, plan.row_y)
    place(draw, cell, enable_x, plan.row_y)

    # vss along the row from the ring, vdd over the ring on Metal2
    rail = (plan.row_y, plan.row_y + RAIL)
    draw.box("Metal1", plan.outer[2] - 0.1, rail[0], enable_x + cell.dbbox().right, rail[1])
    tap_vdd = plan.row_y + pinned["tap_buffer"]["vdd"][1]
    enable_vdd = plan.row_y + enable_pins["vdd"][1]
    bank_vdd = plan.pmos_y + pinned["pmos_bank"]["vdd"][1]
    strap_x = plan.width - 1.0
    draw.stack(strap_x, bank_vdd, "Metal1", "Metal2")
    for x, y in ((tap_x + 0.6, tap_vdd), (enable_x + 0.6, enable_vdd)):
        draw.stack(x, y, "Metal1", "Metal2")
        draw.box("Metal2", strap_x - TRACK / 2, bank_vdd - TRACK / 2, x + TRACK / 2,
                 bank_vdd + TRACK / 2)
        draw.box("Metal2", x - TRACK / 2, y, x + TRACK / 2, bank_vdd)
    return {"tap": tap_x, "enable": enable_x, "enable_pins": enable_pins}


def outside_risers(draw, plan, pinned, where, ends):
    tap, enable = pinned["tap_buffer"], where["enable_pins"]
    found = {}
    for net, x0, labels, port in (("n5", where["tap"], tap, "tap"),
                                  ("ring_en", where["tap"], tap, "ring_en"),
                                  ("ring_en", where["enable"], enable, "ring_en"),
                                  ("ring_en_b", where["enable"], enable, "ring_en_b")):
        x, y = x0 + labels[port][0], plan.row_y + labels[port][1]
        riser(draw, x, y, plan.row_y + LINES[net])
        ends[net].append(x)
        found.setdefault(net, (x, y))
    return found


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def pin_on(draw, metal, name, x, y):
    half = TRACK / 2
    draw.box(metal, x - half, y - half, x + half, y + half)
    draw.label(metal, name, x - half, y - half, x + half, y + half)


def ring_ports(draw, plan, pinned, where, found):
    tap = pinned["tap_buffer"]
    pin_on(draw, "Metal2", "vbn", *pinned["nmos_bank"]["vbn"])
    pin_on(draw, "Metal2", "vbp", *pinned["nmos_bank"]["vbp"])
    pin_on(draw, "Metal2", "ring_en", *found["ring_en"])
    pin_on(draw, "Metal2", "clk_ring", where["tap"] + tap["clk_ring"][0],
           plan.row_y + tap["clk_ring"][1])
    rail = (plan.row_y, plan.row_y + RAIL)
    draw.box("Metal1", 0, rail[0], plan.width, rail[1])
    draw.label("Metal1", "vss", 0, rail[0], plan.width, rail[1])
    vdd = plan.pmos_y + pinned["pmos_bank"]["vdd"][1]
    draw.box("Metal1", 0, vdd - RAIL / 2, plan.width, vdd + RAIL / 2)
    draw.label("Metal1", "vdd", 0, vdd - RAIL / 2, plan.width, vdd + RAIL / 2)


def ring(db, layout, design, name="ring"):
    cells, pinned = child_cells(db, layout, design)
    column, plan = ring_column(db, layout, design, cells, pinned)
    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place(draw, column, 0, 0)

    ends = stage_risers(draw, plan)
    where = outside(draw, plan, cells, pinned, enable_inverter(db, layout, design))
    found = outside_risers(draw, plan, pinned, where, ends)
    lines(draw, plan, ends)
    ring_ports(draw, plan, pinned, where, found)
    return cell
