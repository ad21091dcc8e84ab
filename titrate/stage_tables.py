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

from titrate import bias_study, spice, tables
from titrate.kit import find_kit

# The table is committed beside the designs that it sizes; the runs that
# build it stay under build/.
FOLDER     = Path("designs")
RUNS       = Path("build") / "stage_tables" / "runs"
GENERATOR  = Path(__file__)
SUPPLIES   = (1.08, 1.2, 1.32)
DENSITIES  = (2.5, 5.0, 10.0)     # uA per um of inverter nmos width
PLATES     = (1.5, 3.0)           # cap_cmim side, um
CMIM       = 1.5e-15              # F per um2 at cap_typ
WIDTH      = 1.0                  # inverter nmos width of the table, um
STARVE     = 8.0                  # starving nmos current density at L = 1 um, uA per um
RESISTOR   = {"w": 0.5, "l": 100.0}


class StageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ring family
# ----------------------------------------------------------------------------

# The sizer scales one family of stages: the inverter pmos twice the nmos
# width, the lengths of the design file, and starving devices at a fixed
# current density, so that node charge scales with the inverter width.

def family(design, current_ua, width, plate):
    design = copy.deepcopy(design)
    stage = design["sizing"]["ring_stage"]
    starve = round(current_ua / STARVE, 4)
    stage["starve_nmos"] = {"w": starve, "l": 1.0}
    stage["starve_pmos"] = {"w": round(3 * starve, 4), "l": 1.0}
    stage["inv_nmos"] = {"w": width, "l": stage["inv_nmos"]["l"]}
    stage["inv_pmos"] = {"w": round(2 * width, 4), "l": stage["inv_pmos"]["l"]}
    stage["timing_cap"] = {"w": plate, "l": plate}
    stage["starve_current_ua"] = current_ua
    return design


def fixed_candidate(design, current_ua, width, plate):
    ring = family(design, current_ua, width, plate)
    stage = ring["sizing"]["ring_stage"]
    params = {
        "current":     f"{current_ua:g}u",
        "diode":       stage["starve_nmos"],
        "mirror_nmos": stage["starve_nmos"],
        "mirror_pmos": stage["starve_pmos"],
    }
    return bias_study.Candidate(f"fixed_{current_ua:g}u_{width:g}_{plate:g}",
                                "study/bias_fixed.sp.j2",
                                "a fixed current into the reference diode.", params, ring)


def timing(current_ua, plate):
    # Long enough for ten periods at a quarter of the hand estimate
    node = CMIM * plate * plate + 25e-15
    estimate = current_ua * 1e-6 / (10 * node * 0.6)
    return bias_study.Timing(ring_start=100e-9, stop=100e-9 + 14 / (0.5 * estimate),
                             first_rise=3, last_rise=9)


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
    jobs = [(corner, supply, density, plate) for corner in corners for supply in SUPPLIES
            for density in DENSITIES for plate in PLATES]
    frequency = {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {}
        for corner, supply, density, plate in jobs:
            current = density * WIDTH
            candidate = fixed_candidate(design, current, WIDTH, plate)
            futures[pool.submit(bias_study.run_point, candidate, corner, supply, runs, kit,
                                timing(current, plate))] = (corner.name, supply, density, plate)
        sheets = {corner.name: pool.submit(spice.run, resistor_deck(corner, kit),
                                           spice.run_folder(runs, f"rppd_{corner.name}"),
                                           ("sheet",), kit)
                  for corner in corners}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            try:
                point = future.result()
            except bias_study.StudyError as error:
                raise StageError(str(error)) from None
            frequency[futures[future]] = point.freq_mhz * 1e6
            done += 1
            if done % len(SUPPLIES * 2) == 0 or done == len(jobs):
                progress(f"stage tables: {done} of {len(jobs)} runs, "
                         f"{time.monotonic() - started:.0f} s")
        sheet = {name: future.result()["sheet"] for name, future in sheets.items()}

    # Q = I / (10 f) per stage, fitted as Q = a + b * C_mim at each point
    entries = {}
    for corner in corners:
        for supply in SUPPLIES:
            for density in DENSITIES:
                current = density * WIDTH * 1e-6
                charges = [current / (10 * frequency[(corner.name, supply, density, plate)])
                           for plate in PLATES]
                caps = [CMIM * plate * plate for plate in PLATES]
                slope = (charges[1] - charges[0]) / (caps[1] - caps[0])
                entries[f"{corner.name}/{supply:g}/{density:g}"] = {
                    "device_charge": charges[0] - slope * caps[0],
                    "swing":         slope,
                }
    record = {"about": "generated by titrate.stage_tables.build (titrate size); do not edit",
              "key": key(design, corners), "generator": "titrate.stage_tables.build",
              "stage": entries, "sheet": sheet}
    folder.mkdir(parents=True, exist_ok=True)
    table_path(folder).write_text(json.dumps(record, indent=1, sort_keys=True))
    return load(folder, design, limits)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StageTable:
    corners:  tuple
    stage:    dict
    sheet:    dict

    def figures(self, corner, supply, density):
        """Device charge per um of inverter width (C) and swing (V) of the linear cap."""
        if not DENSITIES[0] - 1e-9 <= density <= DENSITIES[-1] + 1e-9:
            raise StageError(f"density {density:g} uA/um lies outside {DENSITIES[0]:g} "
                             f"to {DENSITIES[-1]:g}")
        supply = min(SUPPLIES, key=lambda value: abs(value - supply))
        grid = np.log(DENSITIES)
        rows = [self.stage[f"{corner}/{supply:g}/{value:g}"] for value in DENSITIES]
        where = math.log(density)
        charge = float(np.interp(where, grid, [row["device_charge"] for row in rows]))
        swing = float(np.interp(where, grid, [row["swing"] for row in rows]))
        return charge / WIDTH, swing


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
