# ============================================================================
# guard_ring.py    closed, contacted and vss-tied substrate guard rings
# ============================================================================

import klayout.db as db

from titrate.rules.gds import Result, RuleError, Violation, centre, corner, region, texts

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# GDS layer and datatype from the IHP SG13G2 KLayout layer map. PolyRes is
# the body marker that the kit's rppd PCell draws and its LVS deck reads.
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
    "MIM":     (36, 0),
    "PolyRes": (128, 0),
}
LABELS      = ((8, 25), (8, 2))    # Metal1 text and pin
RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")

TIE_NET       = "vss"
CONTACT_REACH = 1.0    # um, square sizing, so measured along x and y


def merged(shapes):
    # Shapes that meet only at a corner stay apart, because diffusion or
    # metal joined at a point is not a connection.
    return shapes.merged(True, 0)


def layer_name(name):
    layer, datatype = LAYERS[name]
    return f"{name} ({layer}/{datatype})"


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def check(layout, cell):
    dbu    = layout.dbu
    shapes = {name: merged(region(layout, cell, spec)) for name, spec in LAYERS.items()}

    missing = [layer_name(name) for name in RING_LAYERS if shapes[name].is_empty()]
    if missing:
        raise RuleError(f"cell {cell.name} has no {', '.join(missing)} shapes, so no guard ring")

    devices = find_devices(shapes)
    if not devices:
        raise RuleError(f"cell {cell.name} holds no gate, resistor body or MIM to judge")

    # Ring of substrate diffusion under Metal1
    ring = shapes["Activ"] & shapes["pSD"] & shapes["Metal1"]
    ring = merged(ring - shapes["NWell"] - shapes["GatPoly"])
    closed = [piece for piece in ring.each() if piece.holes() > 0]

    labels = texts(layout, cell, LABELS)
    violations = enclosure(devices, ring, closed, dbu)
    for piece in closed:
        violations += contact_gaps(piece, shapes["Cont"], dbu)
        violations += vss_tie(piece, shapes["Metal1"], labels, dbu)

    summary = f"{len(devices)} devices, {len(closed)} closed rings"
    return Result(violations, summary)


def find_devices(shapes):
    groups = {
        "gate":     merged(shapes["GatPoly"] & shapes["Activ"]),
        "resistor": shapes["PolyRes"],
        "MIM":      shapes["MIM"],
    }
    return [(kind, polygon) for kind, found in groups.items() for polygon in found.each()]


# ----------------------------------------------------------------------------
# Devices inside a closed ring
# ----------------------------------------------------------------------------

def enclosure(devices, ring, closed, dbu):
    holes = [db.Polygon(list(piece.each_point_hole(index)))
             for piece in closed for index in range(piece.holes())]
    inner = db.Region(holes)

    # A device may lie over a tap strip inside the ring, such as a capacitor
    # over its cell's vss rail, so only the closed rings themselves count.
    rings = db.Region(closed)
    violations = []
    for kind, polygon in devices:
        device = db.Region(polygon)
        within = not device.inside(inner).is_empty()
        if within and device.interacting(rings).is_empty():
            continue

        if not closed:
            text = "not enclosed, the cell has no closed ring"
        elif within:
            text = "touches the ring, clearance 0.000 um"
        else:
            text = (f"not enclosed, reaches {reach(device, holes) * dbu:.3f} um "
                    f"past the inner edge of the nearest closed ring")
        violations.append(Violation(kind, *centre(polygon.bbox(), dbu), text))
    return violations


def reach(device, holes):
    # Least growth of a hole, in database units, that takes in the device
    best = None
    for hole in holes:
        opening = db.Region(hole)
        span = device.bbox() + hole.bbox()
        low, high = 0, span.width() + span.height()
        while low < high:
            middle = (low + high) // 2
            if device.inside(opening.sized(middle)).is_empty():
                low = middle + 1
            else:
                high = middle
        best = low if best is None else min(best, low)
    return best


# ----------------------------------------------------------------------------
# Contacts all round
# ----------------------------------------------------------------------------

def contact_gaps(piece, contacts, dbu):
    ring = db.Region(piece)
    covered = (contacts & ring).sized(round(CONTACT_REACH / dbu))
    bare = list(merged(ring - covered).each())
    if not bare:
        return []

    # Half the outline a bare stretch shares with the ring is its length
    # along the ring, whichever way the ring runs there.
    outline = ring.edges()

    def length(polygon):
        return (db.Region(polygon).edges() & outline).length() / 2

    longest = max(bare, key=length)
    text = (f"no contact within {CONTACT_REACH:.1f} um over {length(longest) * dbu:.3f} um "
            f"of ring, longest of {len(bare)} stretches")
    return [Violation("ring", *centre(longest.bbox(), dbu), text)]


# ----------------------------------------------------------------------------
# Tie to vss through Metal1
# ----------------------------------------------------------------------------

def vss_tie(piece, metal, labels, dbu):
    nets = metal.overlapping(db.Region(piece))
    names = sorted({label.string for label in labels.interacting(nets).each()})
    if TIE_NET in names:
        return []

    reached = ", ".join(names) if names else "none"
    text = f"Metal1 reaches no {TIE_NET} label, labels reached: {reached}"
    return [Violation("ring", *corner(piece, dbu), text)]
