# ============================================================================
# channel.py    logic rows routed through a Metal2 channel
# ============================================================================

import math
from dataclasses import dataclass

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
    """One gate line, with a pmos above, an nmos below or both."""

    def __init__(self, x, gate, pmos, nmos, nets):
        self.x = x
        self.gate = gate
        self.devices = {"p": pmos, "n": nmos}
        self.nets = nets
        self.device = nmos or pmos
        self.length = active_length(self.device)
        self.lanes = {"left": on_grid(x + CONTACT),
                      "right": on_grid(x + self.length - CONTACT)}
        self.gate_x = gate_centre(x, self.device)
        self.gate_lane = on_grid(x + self.length + COLUMN_GAP / 2)

    def rows(self):
        return [row for row in ("n", "p") if self.devices[row] is not None]


def place_columns(name, table, sizes):
    """Columns from left to right; a size of None leaves that row empty."""
    columns = []
    x = MARGIN + 0.1
    for gate, p_size, p_left, p_right, n_size, n_left, n_right in table:
        pmos = sizes[p_size] if p_size else None
        nmos = sizes[n_size] if n_size else None
        if pmos is None and nmos is None:
            raise LayoutError(f"{name}: the {gate} column holds no device")
        if pmos and nmos and pmos["l"] != nmos["l"]:
            raise LayoutError(f"{name}: the {gate} column pairs lengths of {nmos['l']:g} "
                              f"and {pmos['l']:g} um, which one poly line cannot share")
        nets = {("p", "left"): p_left if pmos else None,
                ("p", "right"): p_right if pmos else None,
                ("n", "left"): n_left if nmos else None,
                ("n", "right"): n_right if nmos else None}
        for (row, _), net in nets.items():
            if net is not None and net == RAILS["p" if row == "n" else "n"]:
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
            if column.devices[row] is None:
                previous = None
                continue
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


def channel_nets(columns, groups, ports, external=()):
    reach = {}
    for group in groups:
        reach.setdefault(group["net"], []).append(group)
    for column in columns:
        reach.setdefault(column.gate, []).append(column)
    for net, x in external:
        reach.setdefault(net, []).append(x)
    return {net for net, ends in reach.items() if len(ends) > 1 or net in ports}


def access(groups, columns, routed, external=()):
    """Lane of each routed group into the channel, and the nets that must lie lower.

    An external terminal lands on its net's track from Metal3 above, so it
    adds to the track's span and to no lane order.
    """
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
    for net, x in external:
        terminals.append({"net": net, "kind": "e", "x": on_grid(x), "column": None})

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


def beside(net, level, tracks, spans, apart):
    """A net kept apart from this one on the track just below, where the two overlap."""
    low, high = spans[net]
    return any(tracks[other] == level - 1 and spans[other][0] < high and low < spans[other][1]
               for pair in apart if net in pair for other in pair
               if other != net and other in tracks)


def assign_tracks(name, spans, lower, apart=()):
    """Left-edge packing, each net above every net that shares a lane below it.

    Pairs in apart never take neighbouring tracks where their spans overlap.
    """
    tracks = {}
    waiting = sorted(spans, key=lambda net: spans[net][0])
    level = 0
    while waiting:
        edge = -math.inf
        placed, held = [], False
        for net in waiting:
            low, high = spans[net]
            below_done = all(other in tracks for other in lower[net])
            if beside(net, level, tracks, spans, apart):
                held = True
                continue
            if below_done and low - edge >= M2_SPACE:
                placed.append(net)
                edge = high
        if not placed and held:
            level += 1
            continue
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

@dataclass
class Channel:
    name:      str
    columns:   list
    groups:    list
    terminals: list
    spans:     dict
    track_y:   dict
    pmos_y:    float
    vdd_y:     float
    width:     float


def widest(columns, row):
    return max((column.devices[row]["w"] for column in columns
                if column.devices[row] is not None), default=0.0)


def route(name, table, sizes, ports, external=(), apart=(), min_width=0.0):
    """Columns, tracks and rows of a channel, before anything is drawn."""
    columns = place_columns(name, table, sizes)
    groups = diffusion_groups(columns)
    routed = channel_nets(columns, groups, ports, external)
    terminals, lower = access(groups, columns, routed, external)
    spans = segments(terminals)
    tracks, count = assign_tracks(name, spans, lower, apart)

    # rows and tracks
    first_y = on_grid(NMOS_Y + widest(columns, "n") + FIRST_TRACK)
    track_y = {net: on_grid(first_y + level * PITCH) for net, level in tracks.items()}
    pmos_y = on_grid(first_y + (count - 1) * PITCH + LAST_TRACK)
    vdd_y = on_grid(pmos_y + widest(columns, "p") + RAIL_GAP)
    width = on_grid(max(columns[-1].gate_lane + PAD / 2,
                        *(high for _, high in spans.values())) + MARGIN)
    width = max(width, min_width)
    return Channel(name, columns, groups, terminals, spans, track_y, pmos_y, vdd_y, width)


def place_devices(draw, channel):
    # devices and their shared gates
    for column in channel.columns:
        nmos, pmos = column.devices["n"], column.devices["p"]
        if nmos is not None:
            draw.device("nmos", size(nmos), column.x, NMOS_Y)
        if pmos is not None:
            draw.device("pmos", size(pmos), column.x, channel.pmos_y)
        if nmos is not None and pmos is not None:
            gate_line(draw, column.gate_x, nmos, NMOS_Y + nmos["w"], channel.pmos_y)


def row_rails(draw, width, vdd_y, pmos_y):
    # The kit's deck grows nBuLay inside a wide NWell, 1 um in from its edge,
    # and joins it to the ntap's own. One ntap spans the rail with its
    # nBuLay on the grown edges, because shorter ones leave steps under
    # NBL.a and notches under NBL.b.
    inset = NBL_INSET + NTAP_NBL
    rails(draw, width, vdd_y, pmos_y, spread(0.4, width - 1.18), inset,
          on_grid(width - 2 * inset))


def join_diffusions(draw, channel):
    # diffusions to the rails
    pmos_y = channel.pmos_y
    for column in channel.columns:
        for side, lane in column.lanes.items():
            if column.nets[("n", side)] == "vss":
                vss_strap(draw, lane)
            if column.nets[("p", side)] == "vdd":
                vdd_strap(draw, lane, pmos_y + column.devices["p"]["w"], channel.vdd_y)

    # abutting diffusions joined in their row
    for group in channel.groups:
        row = group["row"]
        base = NMOS_Y if row == "n" else pmos_y
        for (start, left), (end, right) in zip(group["lanes"], group["lanes"][1:]):
            shorter = min(left.devices[row]["w"], right.devices[row]["w"])
            draw.box("Metal1", start - STRAP / 2, base + 0.05, end + STRAP / 2,
                     base + shorter - 0.05)


def gate_riser(draw, column, y, x, pmos_y):
    # A gate with one device reaches the track from its own row alone
    nmos, pmos = column.devices["n"], column.devices["p"]
    if pmos is None:
        gate_line(draw, column.gate_x, nmos, NMOS_Y + nmos["w"], y + 0.15)
    elif nmos is None:
        gate_line(draw, column.gate_x, pmos, y - 0.15, pmos_y)
    half = column.device["l"] / 2
    draw.box("GatPoly", column.gate_x - half, y - 0.15, x + 0.15, y + 0.15)
    draw.poly_contact(x, y)


def lane_risers(draw, channel):
    # lanes up and down to the tracks
    for terminal in channel.terminals:
        x, y, column = terminal["x"], channel.track_y[terminal["net"]], terminal["column"]
        if terminal["kind"] == "e":
            draw.stack(x, y, "Metal2", "Metal3")
            continue
        if terminal["kind"] == "n":
            top = NMOS_Y + column.devices["n"]["w"]
            draw.box("Metal1", x - STRAP / 2, top - 0.1, x + STRAP / 2, y)
        elif terminal["kind"] == "p":
            draw.box("Metal1", x - STRAP / 2, y, x + STRAP / 2, channel.pmos_y + 0.1)
        else:
            gate_riser(draw, column, y, x, channel.pmos_y)
        draw.via1(x, y)


def channel_metal(draw, channel):
    # Pads of one net closer than M1.b are bridged, because a gap narrower
    # than M1.b fails even within a net.
    for net, y in channel.track_y.items():
        xs = sorted({terminal["x"] for terminal in channel.terminals
                     if terminal["net"] == net and terminal["kind"] != "e"})
        for start, end in zip(xs, xs[1:]):
            if end - start < PAD + M1_SPACE:
                draw.box("Metal1", start, y - PAD / 2, end, y + PAD / 2)

    # Metal2 tracks
    for net, y in channel.track_y.items():
        low, high = channel.spans[net]
        track(draw, y, low, high)


def draw_channel(draw, channel):
    place_devices(draw, channel)
    row_rails(draw, channel.width, channel.vdd_y, channel.pmos_y)
    join_diffusions(draw, channel)
    lane_risers(draw, channel)
    channel_metal(draw, channel)


def port_pins(draw, channel, ports):
    rail_pins(draw, channel.width, channel.vdd_y)
    for port in ports:
        low, high = channel.spans[port]
        track_pin(draw, port, channel.track_y[port], low, high)


def channel_cell(db, layout, channel, ports):
    cell = layout.create_cell(channel.name)
    draw = Canvas(db, layout, cell)
    draw_channel(draw, channel)
    port_pins(draw, channel, ports)
    return cell


def logic_cell(db, layout, name, table, sizes, ports):
    return channel_cell(db, layout, route(name, table, sizes, ports), ports)
