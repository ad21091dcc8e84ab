# ============================================================================
# stage_tables.py    ring node charge per corner, supply and density
# ============================================================================

import concurrent.futures
import copy
import hashlib
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from titrate import bias_study, netlist, spice, tables
from titrate.kit import find_kit

# The table is committed beside the designs that it sizes; the runs that
# build it stay under build/.
FOLDER     = Path("designs")
RUNS       = Path("build") / "stage_tables" / "runs"
GENERATOR  = Path(__file__)
SUPPLIES   = (1.08, 1.2, 1.32)
DENSITIES  = (2.5, 5.0, 10.0)     # uA per um of inverter nmos width
PLATES     = (1.5, 3.0)           # cap_cmim side, um
INTERNAL   = 3e-15                # F added on every stage's nn and np
CMIM       = 1.5e-15              # F per um2 at cap_typ
WIDTH      = 1.0                  # inverter nmos width of the table, um
RESISTOR   = {"w": 0.5, "l": 100.0}

# Mirror units: current per square of every unit device, the units of each
# stage, and the unit lengths of the nmos and the pmos that the table's
# ring is built with, one table a plan. The drains and channels of the
# starving units load the internal nodes. A table of another plan,
# corrected by the drain capacitance of the device tables, missed the
# frequency by up to 19 % at ss, -40 C and 1.08 V, so each plan is
# simulated.
SQUARE     = {"nmos": 8.0, "pmos": 8.0 / 3}     # uA per square
UNITS      = 2
PLANS      = ((2.0, 1.0), (3.0, 1.0))            # um

# Runs at each plan, corner, supply and density: plate side (um) and the
# capacitance added on nn and np (F)
VARIANTS   = ((PLATES[0], 0.0), (PLATES[1], 0.0), (PLATES[0], INTERNAL))
STAGES     = ("ring_stage", "ring_stage_high", "ring_nand_stage")

# A fit outside these bounds comes from a ring that ran with more than one
# wavefront, as a ring of units 3 and 2 um long did at 10 uA on a 1.5 um
# plate
SWING      = (0.25, 0.9)          # of the supply


class StageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ring family
# ----------------------------------------------------------------------------

# The sizer scales one family of stages: the inverter pmos twice the nmos
# width, the lengths of the design file, and starving devices built from
# units at a fixed current per square, so that node charge scales with the
# inverter width. The reference diode and both mirror devices take the same
# units as the stage.

def unit_width(current_ua, length, units, kind):
    """Width of one unit device that carries current_ua over units at its current per square."""
    return current_ua * length / (SQUARE[kind] * units)


def unit_entries(current_ua, plan=PLANS[0], units=UNITS, digits=4):
    return {kind: {"w": round(unit_width(current_ua, length, units, kind), digits),
                   "l": length, "units": units}
            for kind, length in zip(("nmos", "pmos"), plan)}


def plan_name(plan):
    return f"{plan[0]:g}x{plan[1]:g}"


def with_units(design, entries):
    """Design with the nmos and pmos unit entries on every mirror device."""
    stage, bias = design["sizing"]["ring_stage"], design["sizing"]["bias"]
    stage["starve_nmos"] = dict(entries["nmos"])
    stage["starve_pmos"] = dict(entries["pmos"])
    bias["diode"] = dict(entries["nmos"])
    bias["mirror_nmos"] = dict(entries["nmos"])
    bias["mirror_pmos"] = dict(entries["pmos"])
    return design


def family(design, current_ua, width, plate, plan=PLANS[0], units=UNITS):
    design = with_units(copy.deepcopy(design), unit_entries(current_ua, plan, units))
    stage = design["sizing"]["ring_stage"]
    stage["inv_nmos"] = {"w": width, "l": stage["inv_nmos"]["l"]}
    stage["inv_pmos"] = {"w": round(2 * width, 4), "l": stage["inv_pmos"]["l"]}
    stage["timing_cap"] = {"w": plate, "l": plate}
    stage["starve_current_ua"] = current_ua
    return design


def fixed_candidate(design, current_ua, width, plate, plan=PLANS[0]):
    ring = family(design, current_ua, width, plate, plan)
    bias = ring["sizing"]["bias"]
    params = {
        "current":     f"{current_ua:g}u",
        "diode":       bias["diode"],
        "mirror_nmos": bias["mirror_nmos"],
        "mirror_pmos": bias["mirror_pmos"],
    }
    return bias_study.Candidate(f"fixed_{plan_name(plan)}_{current_ua:g}u_{width:g}_{plate:g}",
                                "study/bias_fixed.sp.j2",
                                "a fixed current into the reference diode.", params, ring)


def timing(current_ua, plate):
    # Fourteen periods of the hand estimate, which lies about half the
    # simulated frequency at tt, for the nine rises measured
    node = CMIM * plate * plate + 25e-15
    estimate = current_ua * 1e-6 / (10 * node * 0.6)
    return bias_study.Timing(ring_start=100e-9, stop=100e-9 + 14 / estimate,
                             first_rise=3, last_rise=9)


# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

def with_internal(cells, extra):
    """Stage cells with added capacitance (F) on nn and np."""
    if not extra:
        return cells
    lines = "".join(f"{name}  {node}  vss  {extra * 1e15:g}f\n"
                    for name, node in (("cin", "nn"), ("cip", "np")))
    for name in STAGES:
        end = f".ends {name}"
        if end not in cells[name]:
            raise StageError(f"the {name} cell has no line {end!r}")
        cells[name] = cells[name].replace(end, lines + end)
    return cells


def ring_deck(candidate, corner, supply, kit, timing, extra=0.0):
    half = supply / 2
    try:
        cells = netlist.cells(candidate.design, "the stage tables' design")
    except netlist.NetlistError as error:
        raise StageError(str(error)) from None
    cells.pop("bias_core")
    with_internal(cells, extra)
    try:
        bias = bias_study.bias_text(candidate)
    except bias_study.StudyError as error:
        raise StageError(str(error)) from None
    return "\n".join([
        f"* stage table ring, {candidate.name} at {corner.name} and {supply:g} V",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        "",
        *cells.values(),
        bias,
        f"vdd      vdd      0  {supply:g}",
        "vss      vss      0  0",
        f"vbias    bias_en  0  pwl(0 0 1n {supply:g})",
        f"vring    ring_en  0  pwl(0 0 {timing.ring_start:g} 0 "
        f"{timing.ring_start + 1e-10:g} {supply:g})",
        f"xbias    vbn  vbp  bias_en  bias_ok  vdd  vss  {bias_study.bias_name(candidate)}",
        "xring    vbn  vbp  ring_en  clk_ring  vdd  vss  ring",
        "",
        ".control",
        f"tran {bias_study.STEP:g} {timing.stop:g} 0 {bias_study.STEP:g}",
        f"meas tran t_first when v(clk_ring)={half:g} rise={timing.first_rise}",
        f"meas tran t_last when v(clk_ring)={half:g} rise={timing.last_rise}",
        f"let freq_mhz = {timing.last_rise - timing.first_rise} / (t_last - t_first) / 1e6",
        "print freq_mhz",
        ".endc",
        ".end",
    ])


def ring_frequency(candidate, corner, supply, runs, kit, timing, extra=0.0):
    name = f"{candidate.name}_{extra * 1e15:g}_{corner.name}_{supply:g}"
    text = ring_deck(candidate, corner, supply, kit, timing, extra)
    try:
        found = spice.run(text, spice.run_folder(runs, name), ("freq_mhz",), kit)
    except spice.SpiceError as error:
        raise StageError(str(error)) from None
    return found["freq_mhz"] * 1e6


# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------

def resistor_deck(corner, kit):
    return "\n".join([
        f"* rppd sheet at {corner.name}",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        "vr a 0 1",
        f"xr a 0 0 rppd w={RESISTOR['w']:g}u l={RESISTOR['l']:g}u",
        ".control",
        "op",
        f"let sheet = 1 / -i(vr) * {(RESISTOR['w'] + 0.006) / RESISTOR['l']:g}",
        "print sheet",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def table_path(folder):
    return Path(folder) / "stage_tables.json"


def generator_digest():
    return hashlib.sha256(GENERATOR.read_bytes()).hexdigest()[:16]


def key(design, corners):
    stage = design["sizing"]["ring_stage"]
    return {
        "generator": generator_digest(),
        "corners":   [[c.name, c.process, c.temp, c.res, c.cap] for c in corners],
        "supplies":  list(SUPPLIES),
        "densities": list(DENSITIES),
        "plates":    list(PLATES),
        "internal":  INTERNAL,
        "plans":     [list(plan) for plan in PLANS],
        "units":     [UNITS, SQUARE["nmos"], SQUARE["pmos"]],
        "lengths":   [stage["inv_nmos"]["l"], stage["inv_pmos"]["l"]],
        "logic":     design["sizing"]["logic"],
        "reset":     [stage["reset_nmos"], stage["reset_pmos"],
                      stage.get("enable_nmos"), stage.get("enable_pmos")],
    }


def stale(folder, design, corners):
    # A clone gives every file the time of its checkout, so the table is
    # judged by the digest of its generator in its key, never by file times
    path = table_path(folder)
    if not path.exists():
        return True
    try:
        stored = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StageError(f"{path}: cannot be read ({error}), remove it to rebuild") from None
    return stored.get("key") != key(design, corners)


def build(design, limits=tables.LIMITS, folder=FOLDER, workers=4, progress=print, kit=None,
          runs=RUNS):
    kit = find_kit() if kit is None else kit
    corners = tables.corners(limits)
    folder = Path(folder)
    if not stale(folder, design, corners):
        progress(f"stage tables: {table_path(folder)} up to date")
        return load(folder, design, limits)

    runs = Path(runs)
    jobs = [(plan, corner, supply, density, variant) for plan in PLANS for corner in corners
            for supply in SUPPLIES for density in DENSITIES for variant in VARIANTS]
    frequency = {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {}
        for plan, corner, supply, density, variant in jobs:
            plate, extra = variant
            current = density * WIDTH
            candidate = fixed_candidate(design, current, WIDTH, plate, plan)
            futures[pool.submit(ring_frequency, candidate, corner, supply, runs, kit,
                                timing(current, plate), extra)] = \
                (plan, corner.name, supply, density, variant)
        sheets = {corner.name: pool.submit(spice.run, resistor_deck(corner, kit),
                                           spice.run_folder(runs, f"rppd_{corner.name}"),
                                           ("sheet",), kit)
                  for corner in corners}
        done = 0
        try:
            for future in concurrent.futures.as_completed(futures):
                frequency[futures[future]] = future.result()
                done += 1
                if done % (len(SUPPLIES) * len(VARIANTS)) == 0 or done == len(jobs):
                    progress(f"stage tables: {done} of {len(jobs)} runs, "
                             f"{time.monotonic() - started:.0f} s")
            sheet = {name: future.result()["sheet"] for name, future in sheets.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Q = I / (10 f) per stage, fitted as Q = a + b * C_mim + c * C_int at each
    # point, with C_int on nn and np at once
    entries = {}
    for plan in PLANS:
        for corner in corners:
            for supply in SUPPLIES:
                for density in DENSITIES:
                    where = (plan, corner.name, supply, density)
                    entries[entry_key(*where)] = fit(where, [frequency[(*where, variant)]
                                                            for variant in VARIANTS])
    record = {"about": "generated by titrate.stage_tables.build (titrate size); do not edit",
              "key": key(design, corners), "generator": "titrate.stage_tables.build",
              "stage": entries, "sheet": sheet}
    folder.mkdir(parents=True, exist_ok=True)
    table_path(folder).write_text(json.dumps(record, indent=1, sort_keys=True))
    return load(folder, design, limits)


def entry_key(plan, corner, supply, density):
    return f"{plan_name(plan)}/{corner}/{supply:g}/{density:g}"


def fit(where, frequencies):
    """Device charge, swing and internal-node charge from the runs of one point."""
    plan, corner, supply, density = where
    current = density * WIDTH * 1e-6
    charges = [current / (10 * value) for value in frequencies]
    caps = [CMIM * plate * plate for plate, _ in VARIANTS[:2]]
    slope = (charges[1] - charges[0]) / (caps[1] - caps[0])
    device = charges[0] - slope * caps[0]
    if not SWING[0] * supply <= slope <= SWING[1] * supply or device <= 0:
        raise StageError(f"{entry_key(*where)}: the fit gives a swing of {slope:.3g} V and a "
                         f"device charge of {device * 1e15:.3g} fC, so the ring ran with more "
                         f"than one wavefront")
    return {"device_charge": device, "swing": slope,
            "internal": (charges[2] - charges[0]) / INTERNAL}


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StageTable:
    corners:  tuple
    stage:    dict
    sheet:    dict

    def figures(self, corner, supply, density, plan=PLANS[0]):
        """Device charge per um of inverter width (C), the swing (V) of the linear cap, and
        the charge per farad (V) of capacitance added on nn and np, for one plan of units."""
        if tuple(plan) not in PLANS:
            raise StageError(f"units {plan[0]:g} and {plan[1]:g} um long are no plan of the "
                             f"stage tables, which hold "
                             f"{', '.join(plan_name(entry) for entry in PLANS)}")
        if not DENSITIES[0] - 1e-9 <= density <= DENSITIES[-1] + 1e-9:
            raise StageError(f"density {density:g} uA/um lies outside {DENSITIES[0]:g} "
                             f"to {DENSITIES[-1]:g}")
        supply = min(SUPPLIES, key=lambda value: abs(value - supply))
        grid = np.log(DENSITIES)
        try:
            rows = [self.stage[entry_key(plan, corner, supply, value)] for value in DENSITIES]
            where = math.log(density)
            charge, swing, internal = (
                float(np.interp(where, grid, [row[name] for row in rows]))
                for name in ("device_charge", "swing", "internal"))
        except (KeyError, TypeError) as error:
            raise StageError(f"stage tables lack {error} at {plan_name(plan)}, {corner} and "
                             f"{supply:g} V, rebuild them with titrate size") from None
        return charge / WIDTH, swing, internal


def load(folder, design, limits=tables.LIMITS):
    path = table_path(folder)
    try:
        stored = json.loads(path.read_text())
    except FileNotFoundError:
        raise StageError(f"{path}: stage tables not built") from None
    except (OSError, ValueError) as error:
        raise StageError(f"{path}: cannot be read ({error}), remove it to rebuild") from None
    corners = tables.corners(limits)
    if stored.get("key") != key(design, corners):
        raise StageError(f"{path}: built for other corners, ring lengths or generator, rebuild it "
                         f"with titrate size")
    try:
        return StageTable(tuple(corners), stored["stage"], stored["sheet"])
    except KeyError as error:
        raise StageError(f"{path}: lacks {error}") from None
