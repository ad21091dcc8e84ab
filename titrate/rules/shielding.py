# ============================================================================
# shielding.py    vss between the bias nets and clock nets beside them
# ============================================================================

import klayout.db as db

from titrate.rules.gds import Result, RuleError, Violation, centre

# ----------------------------------------------------------------------------
# Layers and nets
# ----------------------------------------------------------------------------

# GDS layer and datatype from the IHP SG13G2 KLayout layer map, metals with
# the via above each, and the text layers that name nets
METALS = (("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
          ("Metal4", (50, 0)), ("Metal5", (67, 0)))
VIAS   = ((19, 0), (29, 0), (49, 0), (66, 0))
TEXTS  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
          "Metal4": (50, 25), "Metal5": (67, 25)}

BIASES = ("vbn", "vbp")
CLOCKS = ("in", "out", "tap", "clk_ring", "clk_out")
SHIELD = "vss"

# A clock shape within BESIDE of a bias shape on one metal, over a run
# longer than RUN, needs a vss shape in the space between them.
BESIDE = 1.0     # um
RUN    = 5.0     # um

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def connected(layout, cell):
    """Metal nets of the flat cell, each with the set of labels on it."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {}
    for name, spec in METALS:
        metals[name] = l2n.make_polygon_layer(layout.layer(*spec), name)
        l2n.connect(metals[name])
        text = l2n.make_text_layer(layout.layer(*TEXTS[name]), name + "_text")
        l2n.connect(metals[name], text)
    for (lower, _), (upper, _), spec in zip(METALS, METALS[1:], VIAS):
        via = l2n.make_polygon_layer(layout.layer(*spec), f"via_{lower}")
        l2n.connect(via)
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    l2n.extract_netlist()
    return l2n, metals


def labelled(l2n, cell_name, metals, wanted):
    """Shapes of the nets that carry any of the wanted labels, by metal."""
    circuit = l2n.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise RuleError(f"cell {cell_name} has no extracted circuit")
    found = {name: db.Region() for name in metals}
    names = set()
    for net in circuit.each_net():
        labels = set(net.expanded_name().split(","))
        if labels & set(wanted):
            names |= labels & set(wanted)
            for name, layer in metals.items():
                found[name] += l2n.shapes_of_net(net, layer, True)
    return found, names


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def unshielded(bias, clock, shield, dbu, beside=BESIDE, run=RUN):
    """Edge pairs of bias and clock shapes beside each other with no shield between."""
    pairs = bias.separation_check(clock, round(beside / dbu), False, db.Metrics.Projection,
                                  None, round(run / dbu) + 1, None, False)
    found = []
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if (gap & shield).is_empty():
            found.append(pair)
    return found


def check(layout, cell):
    l2n, metals = connected(layout, cell)
    biases, bias_names = labelled(l2n, cell.name, metals, BIASES)
    clocks, clock_names = labelled(l2n, cell.name, metals, CLOCKS)
    shields, shield_names = labelled(l2n, cell.name, metals, (SHIELD,))
    if not bias_names:
        raise RuleError(f"cell {cell.name} has no net labelled {' or '.join(BIASES)}")
    if not clock_names:
        raise RuleError(f"cell {cell.name} has no net labelled {', '.join(CLOCKS)}")
    if not shield_names:
        raise RuleError(f"cell {cell.name} has no net labelled {SHIELD}")

    violations = []
    for name in metals:
        for pair in unshielded(biases[name], clocks[name], shields[name], layout.dbu):
            length = min(pair.first.length(), pair.second.length()) * layout.dbu
            distance = pair.distance() * layout.dbu
            violations.append(Violation(
                name, *centre(pair.bbox(), layout.dbu),
                f"a clock net runs {length:.3f} um beside {' or '.join(sorted(bias_names))} "
                f"at {distance:.3f} um with no vss between"))
    summary = (f"{', '.join(sorted(bias_names))} against {len(clock_names)} clock labels "
               f"on {len(metals)} metals")
    return Result(violations, summary)
