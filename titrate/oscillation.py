# ============================================================================
# oscillation.py    ring stage gain at its switching point
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from titrate import tables
from titrate.netlist import stage_sizes

STAGES   = 5
CRITICAL = 1 / math.cos(math.pi / STAGES)
SUPPLIES = (1.08, 1.2, 1.32)

# The five-stage condition holds for identical single-pole stages. The
# starved stage has a second pole at its source nodes, which adds phase at
# the ring frequency, so twice the critical gain is asked for.
MARGIN = 2.0


class OscillationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Gain check
# ----------------------------------------------------------------------------

def required(margin=MARGIN):
    if not margin >= 1:
        raise ValueError(f"margin must be 1 or more, not {margin!r}")
    return margin * CRITICAL


def check_gain(gain, margin=MARGIN):
    """True when the magnitude of the stage gain meets margin x 1/cos(pi/5)."""
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise ValueError(f"stage gain must be a finite number, not {gain!r}")
    return abs(gain) >= required(margin)


def worst(results):
    """The result with the smallest gain magnitude."""
    results = list(results)
    if not results:
        raise ValueError("no stage gains to choose from")
    return min(results, key=lambda result: abs(result.gain))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    corner:   str
    supply:   float
    vbn:      float
    vbp:      float
    vswitch:  float
    vns:      float
    vps:      float
    current:  float
    gain:     float

    @property
    def passed(self):
        return check_gain(self.gain)


def root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-7, maxiter=200)
    except ValueError:
        raise OscillationError(f"no {what} between {low:.3f} V and {high:.3f} V") from None


def bias(table, width, length, current, supply):
    """Gate voltage of a diode copy of a starving device at its current."""
    high = min(supply, table.vgs[-1])
    return root(lambda v: table.current(width, length, v, min(v, table.vds[-1])) - current,
                max(table.vds[0], table.vgs[0]), high, "diode bias")


def switching_point(sizes, nmos, pmos, vbn, vbp, supply):
    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]
    inv_n, inv_p = sizes["inv_nmos"], sizes["inv_pmos"]
    vsb_top = nmos.vsb[-1]
    edge_n, edge_p = nmos.vds[0], pmos.vds[0]

    # Pull-down branch, source node solved for a given input equal to output
    def source_n(v):
        def balance(vns):
            return (starve_n["units"] * nmos.current(starve_n["w"], starve_n["l"], vbn, vns)
                    - nmos.current(inv_n["w"], inv_n["l"], v - vns, v - vns, vns))
        return root(balance, edge_n, min(v - edge_n, vsb_top), "pull-down source voltage")

    def source_p(v):
        def balance(vsd_top):
            vps = supply - vsd_top
            return (starve_p["units"] * pmos.current(starve_p["w"], starve_p["l"],
                                                     supply - vbp, vsd_top)
                    - pmos.current(inv_p["w"], inv_p["l"], vps - v, vps - v, vsd_top))
        return supply - root(balance, edge_p, min(supply - v - edge_p, vsb_top),
                             "pull-up source voltage")

    def current_n(v):
        vns = source_n(v)
        return starve_n["units"] * nmos.current(starve_n["w"], starve_n["l"], vbn, vns)

    def current_p(v):
        vps = source_p(v)
        return starve_p["units"] * pmos.current(starve_p["w"], starve_p["l"], supply - vbp,
                                                supply - vps)

    # Scan for the bracket, because the branches have no solution near the rails
    candidates = np.linspace(0.15, supply - 0.15, 41)
    signs = []
    for v in candidates:
        try:
            signs.append((v, current_n(v) - current_p(v)))
        except (OscillationError, tables.TableError):
            continue
    for (low, below), (high, above) in zip(signs, signs[1:]):
        if below < 0 <= above:
            v = root(lambda x: current_n(x) - current_p(x), low, high, "switching point")
            return v, source_n(v), source_p(v), current_n(v)
    raise OscillationError(f"no switching point found at {supply:g} V")


def small_signal_gain(sizes, nmos, pmos, vbn, vbp, supply, v, vns, vps):
    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]
    inv_n, inv_p, reset = sizes["inv_nmos"], sizes["inv_pmos"], sizes["reset_nmos"]

    # A starving device is units parallel unit devices
    def figures(table, device, vgs, vds, vsb=0.0):
        point = table.lookup(device["w"], device["l"], vgs, vds, vsb)
        current = device.get("units", 1) * device["w"] * point.id_w
        return (current * point.gm_id, current * point.gds_id, current * point.gmb_id)

    _, gds_sn, _ = figures(nmos, starve_n, vbn, vns)
    gm_n, gds_n, gmb_n = figures(nmos, inv_n, v - vns, v - vns, vns)
    gm_p, gds_p, gmb_p = figures(pmos, inv_p, vps - v, vps - v, supply - vps)
    _, gds_sp, _ = figures(pmos, starve_p, supply - vbp, supply - vps)
    _, gds_r, _ = figures(nmos, reset, 0.0, v)

    # Node voltages ns, ps and out for a unit input. Inverter currents are
    # i_n = gm (vin - vns) + gds (vout - vns) - gmb vns from out to ns and
    # i_p = gm (vps - vin) + gds (vps - vout) + gmb vps from ps to out, the
    # pmos body term positive because a rising ps lowers its reverse bias.
    matrix = np.array([
        [gm_n + gds_n + gmb_n + gds_sn, 0.0,                            -gds_n],
        [0.0,                           gm_p + gds_p + gmb_p + gds_sp,  -gds_p],
        [gm_n + gds_n + gmb_n,          gm_p + gds_p + gmb_p,  -(gds_n + gds_p + gds_r)],
    ])
    drive = np.array([gm_n, gm_p, gm_n + gm_p])
    _, _, vout = np.linalg.solve(matrix, drive)
    return float(vout)


def stage_gain(design, corner, supply, folder=tables.FOLDER, nmos=None, pmos=None):
    sizes = stage_sizes(design)
    current = float(sizes["starve_current_ua"]) * 1e-6
    nmos = tables.load(corner, "nmos", folder) if nmos is None else nmos
    pmos = tables.load(corner, "pmos", folder) if pmos is None else pmos

    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]
    vbn = bias(nmos, starve_n["w"], starve_n["l"], current / starve_n["units"], supply)
    vbp = supply - bias(pmos, starve_p["w"], starve_p["l"], current / starve_p["units"],
                        supply)
    v, vns, vps, through = switching_point(sizes, nmos, pmos, vbn, vbp, supply)
    gain = small_signal_gain(sizes, nmos, pmos, vbn, vbp, supply, v, vns, vps)
    return Result(corner.name, supply, vbn, vbp, v, vns, vps, through, gain)


def gain_table(design, limits=tables.LIMITS, folder=tables.FOLDER, supplies=SUPPLIES):
    results = []
    for corner in tables.corners(limits):
        nmos = tables.load(corner, "nmos", folder)
        pmos = tables.load(corner, "pmos", folder)
        for supply in supplies:
            results.append(stage_gain(design, corner, supply, folder, nmos, pmos))
    return results
