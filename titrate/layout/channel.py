# ============================================================================
# channel.py    logic rows routed through a Metal2 channel
# ============================================================================

import math

from titrate.layout.primitives import (CONTACT, M1_SPACE, M2_SPACE, MARGIN, NMOS_Y, PAD,
                                       PITCH, STRAP, Canvas, LayoutError, active_length,
                                       gate_centre, gate_line, on_grid, rail_pins, rails, size,
                                       track, track_pin, vdd_strap, vss_strap)

RAILS = {"n": "vss", "p": "vdd"}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

COLUMN_GAP  = 0.80    # gate contact lane between columns, M1.b to both sides
FIRST_TRACK = 0.35    # nmos row top to the lowest track
LAST_TRACK  = 0.55    # highest track to the pmos row
RAIL_GAP    = 0.60    # pmos row top to the vdd rail
MIN_SEGMENT = 0.60    # Metal2 segment length, above M2.d area
TAP_PITCH   = 4.0     # largest step between rail taps
NBL_INSET   = 1.0     # nBuLay that the deck grows inside NWell
NTAP_NBL    = 0.24    # ntap1 nBuLay beyond its active


class Column:
    def __init__(self, x, gate, pmos, nmos, nets):
        self.x = x
        self.gate = gate
        self.devices = {"p": pmos, "n": nmos}
        self.nets = nets
        self.length = active_length(nmos)
        self.lanes = {"left": on_grid(x + CONTACT),
                      "right": on_grid(x + self.length - CONTACT)}
        self.gate_x = gate_centre(x, nmos)
        self.gate_lane = on_grid(x + self.length + COLUMN_GAP / 2)


def place_columns(name, table, sizes):
    columns = []
    x = MARGIN + 0.1
    for gate, p_size, p_left, p_right, n_size, n_left, n_right in table:
        pmos, nmos = sizes[p_size], sizes[n_size]
        if pmos["l"] != nmos["l"]:
            raise LayoutError(f"{name}: the {gate} column pairs lengths of {nmos['l']:g} "
                              f"and {pmos['l']:g} um, which one poly line cannot share")
        nets = {("p", "left"): p_left, ("p", "right"): p_right,
                ("n", "left"): n_left, ("n", "right"): n_right}
        for (row, _), net in nets.items():
            if net == RAILS["p" if row == "n" else "n"]:
                raise LayoutError(f"{name}: a {row}mos of the {gate} column reaches {net}")
        column = Column(x, gate, pmos, nmos, nets)
        columns.append(column)
        x = on_grid(x + column.length + COLUMN_GAP)
    return columns


def spread(start, end):
    steps = max(1, math.ceil((end - start) / TAP_PITCH))
    return [on_grid(start + (end - start) * step / steps) for step in range(steps + 1)]


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------

def diffusion_groups(columns):
    """Same-net diffusions that face across a gap, joined in their row."""
    groups = []
    for row in ("n", "p"):
        previous = None
        for column in columns:
            left = column.nets[(row, "left")]
            if left != RAILS[row]:
                if previous is not None and previous["net"] == left:
                    previous["lanes"].append((column.lanes["left"], column))
                else:
                    groups.append({"net": left, "row": row,
                                   "lanes": [(column.lanes["left"], column)]})
            right = column.nets[(row, "right")]
            previous = None
            if right != RAILS[row]:
                previous = {"net": right, "row": row,
                            "lanes": [(column.lanes["right"], column)]}
                groups.append(previous)
    return groups


def channel_nets(columns, groups, ports):
    reach = {}
    for group in groups:
        reach.setdefault(group["net"], []).append(group)
    for column in columns:
        reach.setdefault(column.gate, []).append(column)
    return {net for net, ends in reach.items() if len(ends) > 1 or net in ports}


def access(groups, columns, routed):
    """Lane of each routed group into the channel, and the nets that must lie lower."""
    facing = {}
    for column in columns:
        for side, lane in column.lanes.items():
            facing[(lane, "n")] = column.nets[("p", side)]
            facing[(lane, "p")] = column.nets[("n", side)]

    terminals = []
    for group in groups:
        if group["net"] not in routed:
            continue
        row = group["row"]
        choices = [(lane, column) for lane, column in group["lanes"]
                   if facing[(lane, row)] not in routed or facing[(lane, row)] == group["net"]]
        lane, column = (choices or group["lanes"])[0]
        terminals.append({"net": group["net"], "kind": row, "x": lane, "column": column})
    for column in columns:
        if column.gate in routed:
            terminals.append({"net": column.gate, "kind": "g", "x": column.gate_lane,
                              "column": column})

    lower = {net: set() for net in routed}
    by_lane = {}
    for terminal in terminals:
        by_lane.setdefault(terminal["x"], {})[terminal["kind"]] = terminal["net"]
    for ends in by_lane.values():
        if "n" in ends and "p" in ends and ends["n"] != ends["p"]:
            lower[ends["p"]].add(ends["n"])
    return terminals, lower


def segments(terminals):
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal["net"], (math.inf, -math.inf))
        spans[terminal["net"]] = (min(low, terminal["x"] - PAD / 2),
                                  max(high, terminal["x"] + PAD / 2))
    for net, (low, high) in spans.items():
        grow = max(0.0, MIN_SEGMENT - (high - low)) / 2
        spans[net] = (on_grid(low - grow), on_grid(high + grow))
    return spans


def assign_tracks(name, spans, lower):
    """Left-edge packing, each net above every net that shares a lane below it."""
    tracks = {}
    waiting = sorted(spans, key=lambda net: spans[net][0])
    level = 0
    while waiting:
        edge = -math.inf
        placed = []
        for net in waiting:
            low, high = spans[net]
            below_done = all(other in tracks for other in lower[net])
            if below_done and low - edge >= M2_SPACE:
                placed.append(net)
                edge = high
        if not placed:
            raise LayoutError(f"{name}: nets {', '.join(waiting)} cross in their lanes, "
                              "so no track order exists")
        for net in placed:
            tracks[net] = level
            waiting.remove(net)
        level += 1
    return tracks, level


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def floorplan(columns, tracks, count):
    # rows and tracks
    n_top = NMOS_Y + max(column.devices["n"]["w"] for column in columns)
    first_y = on_grid(n_top + FIRST_TRACK)
    track_y = {net: on_grid(first_y + level * PITCH) for net, level in tracks.items()}
    pmos_y = on_grid(first_y + (count - 1) * PITCH + LAST_TRACK)
    p_top = pmos_y + max(column.devices["p"]["w"] for column in columns)
    vdd_y = on_grid(p_top + RAIL_GAP)
    width = on_grid(columns[-1].gate_lane + PAD / 2 + MARGIN)
    return track_y, pmos_y, vdd_y, width


def place_devices(draw, columns, pmos_y):
    # devices and their shared gates
    for column in columns:
        nmos, pmos = column.devices["n"], column.devices["p"]
        draw.device("nmos", size(nmos), column.x, NMOS_Y)
        draw.device("pmos", size(pmos), column.x, pmos_y)
        gate_line(draw, column.gate_x, nmos, NMOS_Y + nmos["w"], pmos_y)


def row_rails(draw, width, vdd_y, pmos_y):
    # The kit's deck grows nBuLay inside a wide NWell, 1 um in from its edge,
    # and joins it to the ntap's own. One ntap spans the rail with its
    # nBuLay on the grown edges, because shorter ones leave steps under
    # NBL.a and notches under NBL.b.
    inset = NBL_INSET + NTAP_NBL
    rails(draw, width, vdd_y, pmos_y, spread(0.4, width - 1.18), inset,
          on_grid(width - 2 * inset))


def join_diffusions(draw, columns, groups, pmos_y, vdd_y):
    # diffusions to the rails
    for column in columns:
        for side, lane in column.lanes.items():
            if column.nets[("n", side)] == "vss":
                vss_strap(draw, lane)
            if column.nets[("p", side)] == "vdd":
                vdd_strap(draw, lane, pmos_y + column.devices["p"]["w"], vdd_y)

    # abutting diffusions joined in their row
    for group in groups:
        row = group["row"]
        base = NMOS_Y if row == "n" else pmos_y
        for (start, left), (end, right) in zip(group["lanes"], group["lanes"][1:]):
            shorter = min(left.devices[row]["w"], right.devices[row]["w"])
            draw.box("Metal1", start - STRAP / 2, base + 0.05, end + STRAP / 2,
                     base + shorter - 0.05)


def lane_risers(draw, terminals, track_y, pmos_y):
    # lanes up and down to the tracks
    for terminal in terminals:
        x, y, column = terminal["x"], track_y[terminal["net"]], terminal["column"]
        if terminal["kind"] == "n":
            top = NMOS_Y + column.devices["n"]["w"]
            draw.box("Metal1", x - STRAP / 2, top - 0.1, x + STRAP / 2, y)
        elif terminal["kind"] == "p":
            draw.box("Metal1", x - STRAP / 2, y, x + STRAP / 2, pmos_y + 0.1)
        else:
            half = column.devices["n"]["l"] / 2
            draw.box("GatPoly", column.gate_x - half, y - 0.15, x + 0.15, y + 0.15)
            draw.poly_contact(x, y)
        draw.via1(x, y)


def channel_metal(draw, terminals, track_y, spans):
    # Pads of one net closer than M1.b are bridged, because a gap narrower
    # than M1.b fails even within a net.
    for net, y in track_y.items():
        xs = sorted({terminal["x"] for terminal in terminals if terminal["net"] == net})
        for start, end in zip(xs, xs[1:]):
            if end - start < PAD + M1_SPACE:
                draw.box("Metal1", start, y - PAD / 2, end, y + PAD / 2)

    # Metal2 tracks
    for net, y in track_y.items():
        low, high = spans[net]
        track(draw, y, low, high)


def logic_cell(db, layout, name, table, sizes, ports):
    columns = place_columns(name, table, sizes)
    groups = diffusion_groups(columns)
    routed = channel_nets(columns, groups, ports)
    terminals, lower = access(groups, columns, routed)
    spans = segments(terminals)
    tracks, count = assign_tracks(name, spans, lower)
    track_y, pmos_y, vdd_y, width = floorplan(columns, tracks, count)

    cell = layout.create_cell(name)
    draw = Canvas(db, layout, cell)
    place_devices(draw, columns, pmos_y)
    row_rails(draw, width, vdd_y, pmos_y)
    join_diffusions(draw, columns, groups, pmos_y, vdd_y)
    lane_risers(draw, terminals, track_y, pmos_y)
    channel_metal(draw, terminals, track_y, spans)

    # ports
    rail_pins(draw, width, vdd_y)
    for port in ports:
        low, high = spans[port]
        track_pin(draw, port, track_y[port], low, high)
    return cell
