# ============================================================================
# floorplan.py    ring unit order and shared stage columns
# ============================================================================

import math
from collections import namedtuple
from types import SimpleNamespace

from titrate import netlist
from titrate.layout.primitives import GAP, MARGIN, LayoutError, active_length, on_grid

STAGE_PITCH = 8.40    # a stage cell of up to 8 um, and the widest unit pair

# Five stages leave one over: stages 1 and 2 go left of the reference units, 3 to 5 right.
LEFT_STAGES  = netlist.STAGES[:len(netlist.STAGES) // 2]
RIGHT_STAGES = netlist.STAGES[len(netlist.STAGES) // 2:]

# One unit device: its netlist instance and its drain net
Unit = namedtuple("Unit", "name drain")

BANKS = {
    # kind    rail    bias    stage port  starving           instance
    "nmos": ("vss",  "vbn",  "nn",       "starve_nmos",     "xmns"),
    "pmos": ("vdd",  "vbp",  "np",       "starve_pmos",     "xmps"),
}

# Reference units by bank: bias size, instance prefix and drain net, the
# first entry sitting in the middle of the reference block
REFERENCES = {
    "nmos": (("diode", "xdn", "vbn"), ("mirror_nmos", "xmm", "vbp")),
    "pmos": (("mirror_pmos", "xdp", "vbp"),),
}

# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------

def bank_unit(design, kind):
    """The shared unit size of a bank, w and l in um."""
    netlist.unit_sizes(design)
    return netlist.stage_sizes(design)[BANKS[kind][3]]


def stage_units(design, kind, stage):
    _, _, port, starving, prefix = BANKS[kind]
    count = netlist.stage_sizes(design)[starving]["units"]
    return [Unit(f"{prefix}{(stage - 1) * count + unit}", f"{port}{stage}")
            for unit in range(count)]


def reference_units(design, kind):
    """The centre device's units in the middle, the others split about them."""
    sizes = netlist.bias_sizes(design)
    centre, *others = REFERENCES[kind]
    left, right = [], []
    for key, prefix, drain in others:
        units = [Unit(f"{prefix}{unit}", drain) for unit in range(sizes[key]["units"])]
        half = math.ceil(len(units) / 2)
        left += units[:half]
        right = units[half:] + right
    key, prefix, drain = centre
    middle = [Unit(f"{prefix}{unit}", drain) for unit in range(sizes[key]["units"])]
    return left + middle + right


def unit_order(design, kind):
    """Every unit of a bank from left to right."""
    rail = BANKS[kind][0]
    order = [Unit("xdum0", rail)]
    for stage in LEFT_STAGES:
        order += stage_units(design, kind, stage)
    order += reference_units(design, kind)
    for stage in RIGHT_STAGES:
        order += stage_units(design, kind, stage)
    return order + [Unit("xdum1", rail)]


# ----------------------------------------------------------------------------
# Stage columns
# ----------------------------------------------------------------------------

def span(count, entry):
    return count * active_length(entry) + (count - 1) * GAP


def stage_columns(design):
    """x centres of the stages and of the reference units, and the row width,
    shared by both banks."""
    pairs, references, ends = {}, {}, {}
    for kind in BANKS:
        entry = bank_unit(design, kind)
        pairs[kind] = span(len(stage_units(design, kind, 1)), entry)
        references[kind] = span(len(reference_units(design, kind)), entry)
        ends[kind] = MARGIN + active_length(entry) + GAP + pairs[kind] / 2
        if round(pairs[kind] + GAP, 3) > STAGE_PITCH:
            raise LayoutError(f"the {kind} units of a stage span {pairs[kind]:.2f} um, "
                              f"more than a stage pitch of {STAGE_PITCH:g} um")

    # whole pitches for the reference units, Act.b clear of both neighbours
    slots = max(1, max(math.ceil((references[kind] + pairs[kind] + 2 * GAP) / STAGE_PITCH) - 1
                       for kind in BANKS))
    first = on_grid(max(STAGE_PITCH / 2, *ends.values()))
    stage_x = {}
    for index, stage in enumerate(LEFT_STAGES):
        stage_x[stage] = on_grid(first + index * STAGE_PITCH)
    reference_x = on_grid(stage_x[LEFT_STAGES[-1]] + (slots + 1) * STAGE_PITCH / 2)
    for index, stage in enumerate(RIGHT_STAGES):
        stage_x[stage] = on_grid(reference_x + ((slots + 1) / 2 + index) * STAGE_PITCH)
    width = on_grid(stage_x[RIGHT_STAGES[-1]] + first)
    return SimpleNamespace(stage_x=stage_x, reference_x=reference_x, width=width,
                           pitch=STAGE_PITCH, slots=slots)


def block_columns(count, entry, centre):
    """Left edges of count units side by side, centred on x."""
    left = centre - span(count, entry) / 2
    pitch = active_length(entry) + GAP
    return [on_grid(left + unit * pitch) for unit in range(count)]


def unit_columns(design, kind):
    """(unit, left edge) of every unit of a bank, dummies included."""
    entry = bank_unit(design, kind)
    columns = stage_columns(design)
    placed = []
    for stage in netlist.STAGES:
        units = stage_units(design, kind, stage)
        placed += zip(units, block_columns(len(units), entry, columns.stage_x[stage]))
    references = reference_units(design, kind)
    placed += zip(references, block_columns(len(references), entry, columns.reference_x))
    placed.sort(key=lambda pair: pair[1])
    step = active_length(entry) + GAP
    rail = BANKS[kind][0]
    return ([(Unit("xdum0", rail), on_grid(placed[0][1] - step))] + placed
            + [(Unit("xdum1", rail), on_grid(placed[-1][1] + step))])
