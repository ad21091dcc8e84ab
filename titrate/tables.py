# ============================================================================
# tables.py    swept device tables of the kit's MOS devices
# ============================================================================

import concurrent.futures
import os
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from titrate import spice
from titrate.files import read_toml
from titrate.kit import MOS_SECTIONS, find_kit

DEVICES   = ("nmos", "pmos")
MODELS    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH     = 1.0
LENGTHS   = (0.13, 0.15, 0.18, 0.22, 0.27, 0.33, 0.4, 0.5, 0.65, 0.8,
             1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 4.0)
VSB       = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
VDS_FINE  = (0.001, 0.019, 0.002)
VDS       = (0.02, 1.32, 0.02)
VGS       = (0.0, 1.32, 0.01)
PARAMS    = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "cjd")
LIMITS    = Path("signoff") / "wakeup_clock.limits.toml"
FOLDER    = Path("build") / "tables"
WORKERS   = 4
GENERATOR = Path(__file__)


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"


def corners(path=LIMITS):
    limits = read_toml(path, TableError, "limits file")

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: no [[corner]] entries")

    found = []
    for number, entry in enumerate(entries, start=1):
        name, process, temp = (entry.get(key) for key in ("name", "process", "temp"))
        if not isinstance(name, str) or not name:
            raise TableError(f"{path}: corner {number} has no name")
        if f"mos_{process}" not in MOS_SECTIONS:
            raise TableError(f"{path}: corner {name}: process {process!r} is not a MOS corner")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise TableError(f"{path}: corner {name}: temp must be a number")
        found.append(Corner(name, process, float(temp),
                            entry.get("res", "typ"), entry.get("cap", "typ")))
    return found


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def axes():
    return {
        "length": np.array(LENGTHS),
        "vsb":    np.array(VSB),
        "vds":    np.concatenate([steps(*VDS_FINE), steps(*VDS)]),
        "vgs":    steps(*VGS),
    }


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

def instance(length_index, vsb_index):
    return f"x{length_index}_{vsb_index}"


def vector(device, length_index, vsb_index, param):
    return f"@n.{instance(length_index, vsb_index)}.n{MODELS[device]}[{param}]"


def deck(device, corner, kit):
    model = MODELS[device]

    # The pmos deck flips every source, so the swept values are VSD, VSG and
    # VBS and both decks share the axes and the sign of the stored figures.
    def source(name, node, value):
        return (f"{name} {node} 0 {value}" if device == "nmos"
                else f"{name} 0 {node} {value}")

    lines = [
        f"* {device} table at {corner.name}",
        *kit.corner_lines(corner.process),
        f".temp {corner.temp:g}",
        "",
        source("vd", "d", 0.6),
        source("vg", "g", 0.6),
    ]
    for vsb_index, vsb in enumerate(VSB):
        lines.append(source(f"vb{vsb_index}", f"b{vsb_index}", f"{-vsb:g}"))
    for length_index, length in enumerate(LENGTHS):
        for vsb_index in range(len(VSB)):
            lines.append(f"{instance(length_index, vsb_index)} d g 0 b{vsb_index} {model} "
                         f"w={WIDTH:g}u l={length:g}u ng=1")

    saved = [vector(device, length_index, vsb_index, param)
             for length_index in range(len(LENGTHS))
             for vsb_index in range(len(VSB))
             for param in PARAMS]
    lines += [
        "",
        ".control",
        "set filetype=binary",
        *(f"save {' '.join(saved[start:start + 8])}" for start in range(0, len(saved), 8)),
        *(line for name, (start, stop, step) in (("fine", VDS_FINE), ("sweep", VDS))
          for line in (f"dc vd {start:g} {stop:g} {step:g} vg {VGS[0]:g} {VGS[1]:g} {VGS[2]:g}",
                       f"write {name}.raw")),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Binary raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    fields, names, in_list = {}, [], False
    for line in header:
        if in_list:
            words = line.split()
            if len(words) < 2 or not words[0].isdigit() or int(words[0]) != len(names):
                raise TableError(f"{path}: variable line {line!r} cannot be read")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_list = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if fields.get("Flags") != "real":
        raise TableError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: variable or point count missing") from None
    if variables != len(names):
        raise TableError(f"{path}: {len(names)} variables listed, header says {variables}")
    if len(body) != variables * points * 8:
        raise TableError(f"{path}: {len(body)} data bytes, expected {variables * points * 8} "
                         f"for {points} points of {variables} variables")

    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name: values[:, column] for column, name in enumerate(names)}


def unwrap(name):
    return name[2:-1] if name.startswith("i(") and name.endswith(")") else name


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def table_path(folder, corner, device):
    return Path(folder) / f"{corner.name}_{device}.npz"


def key(corner, device):
    grid = axes()
    return {
        "device":  device,
        "process": corner.process,
        "temp":    corner.temp,
        "width":   WIDTH,
        **{name: grid[name] for name in grid},
    }


def sweep(corner, device, folder, kit):
    run = spice.run_folder(Path(folder) / "runs", f"{corner.name}_{device}")
    started = time.monotonic()
    try:
        spice.run(deck(device, corner, kit), run, kit=kit)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    grid = axes()
    parts = []
    for name, sweep_axis in (("fine", VDS_FINE), ("sweep", VDS)):
        raw = {unwrap(label): values for label, values in read_raw(run / f"{name}.raw").items()}
        parts.append(arrays_of(raw, device, len(steps(*sweep_axis)), len(grid["vgs"]),
                               run / f"{name}.raw"))
    arrays = {param: np.concatenate([part[param] for part in parts], axis=2)
              for param in PARAMS}

    for param in ("ids", "gds"):
        if np.any(arrays[param] <= 0):
            raise TableError(f"{run}: {param} is not positive at every point")

    target = table_path(folder, corner, device)
    partial = target.with_suffix(".part.npz")
    np.savez(partial, **arrays, **{f"key_{name}": value
                                   for name, value in key(corner, device).items()})
    partial.replace(target)
    for path in run.iterdir():
        if path.suffix == ".raw":
            path.unlink()
    return time.monotonic() - started


def arrays_of(raw, device, vds_count, vgs_count, path):
    shape = (len(LENGTHS), len(VSB), vds_count, vgs_count)
    arrays = {}
    for param in PARAMS:
        array = np.empty(shape, dtype=np.float32)
        for length_index in range(len(LENGTHS)):
            for vsb_index in range(len(VSB)):
                name = vector(device, length_index, vsb_index, param)
                if name not in raw:
                    raise TableError(f"{path}: no vector {name}")
                values = raw[name]
                if len(values) != vds_count * vgs_count or not np.all(np.isfinite(values)):
                    raise TableError(f"{path}: {name} has {len(values)} points, "
                                     f"expected {vds_count * vgs_count} finite values")
                # ngspice sweeps VDS inside VGS
                array[length_index, vsb_index] = \
                    values.reshape(vgs_count, vds_count).T / WIDTH
        arrays[param] = array
    return arrays


def stale(folder, corner, device):
    path = table_path(folder, corner, device)
    if not path.exists():
        return True
    if path.stat().st_mtime < GENERATOR.stat().st_mtime:
        return True
    stored = load_arrays(path, keys_only=True)
    for name, value in key(corner, device).items():
        if f"key_{name}" not in stored:
            return True
        if not np.array_equal(np.asarray(stored[f"key_{name}"]), np.asarray(value)):
            return True
    return False


def build(limits=LIMITS, folder=FOLDER, workers=WORKERS, progress=print, kit=None):
    kit = find_kit() if kit is None else kit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = corners(limits)

    jobs = [(corner, device) for corner in found for device in DEVICES
            if stale(folder, corner, device)]
    seconds = {corner.name: {} for corner in found}
    waiting = {corner.name: sum(1 for job in jobs if job[0] is corner) for corner in found}
    for corner in found:
        if not waiting[corner.name]:
            progress(f"tables: {corner.name:8s} {corner.process} {corner.temp:g} C, up to date")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(sweep, corner, device, folder, kit): (corner, device)
                   for corner, device in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, device = futures[future]
            seconds[corner.name][device] = future.result()
            waiting[corner.name] -= 1
            if not waiting[corner.name]:
                times = "  ".join(f"{name} {value:5.1f} s"
                                  for name, value in sorted(seconds[corner.name].items()))
                progress(f"tables: {corner.name:8s} {corner.process} {corner.temp:g} C, {times}")
    return [table_path(folder, corner, device) for corner in found for device in DEVICES]


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    id_w:      float
    gm_id:     float
    gds_id:    float
    gmb_id:    float
    cgate_w:   float
    cdrain_w:  float
    cgdol_w:   float


def load_arrays(path, keys_only=False):
    try:
        with np.load(path) as stored:
            return {name: stored[name] for name in stored.files
                    if not keys_only or name.startswith("key_")}
    except FileNotFoundError:
        raise TableError(f"{path}: table not found, run titrate tables") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: table cannot be read ({error}), "
                         f"remove it and run titrate tables") from None


class Table:
    def __init__(self, path):
        self.path = Path(path)
        stored = load_arrays(self.path)
        missing = [name for name in (*PARAMS, "key_length", "key_vsb", "key_vds", "key_vgs",
                                     "key_device", "key_process", "key_temp")
                   if name not in stored]
        if missing:
            raise TableError(f"{self.path}: table lacks {', '.join(missing)}")

        self.device  = str(stored["key_device"])
        self.process = str(stored["key_process"])
        self.temp    = float(stored["key_temp"])
        self.length  = stored["key_length"]
        self.vsb     = stored["key_vsb"]
        self.vds     = stored["key_vds"]
        self.vgs     = stored["key_vgs"]

        shape = (len(self.length), len(self.vsb), len(self.vds), len(self.vgs))
        for param in PARAMS:
            if stored[param].shape != shape:
                raise TableError(f"{self.path}: {param} has shape {stored[param].shape}, "
                                 f"expected {shape}")

        ids = stored["ids"].astype(float)
        # Logarithms of L, VDS, ID and gds/ID keep the triode region, where
        # ID follows VDS and gds/ID follows 1/VDS, exact between grid points.
        grid = (np.log(self.length), self.vsb, np.log(self.vds), self.vgs)
        figures = {
            "log_id":   np.log(ids),
            "gm_id":    stored["gm"] / ids,
            "log_gds_id": np.log(stored["gds"] / ids),
            "gmb_id":   stored["gmb"] / ids,
            "cgate_w":  stored["cgg"] + stored["cgsol"] + stored["cgdol"],
            "cdrain_w": stored["cdd"] + stored["cgdol"] + stored["cjd"],
            "cgdol_w":  stored["cgdol"],
        }
        self.interpolators = {name: RegularGridInterpolator(grid, values.astype(float))
                              for name, values in figures.items()}

    def check(self, name, value, axis):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{self.path}: {name} = {value:g} lies outside the table, "
                             f"{axis[0]:g} to {axis[-1]:g}")

    def where(self, length, vgs, vds, vsb):
        for name, value, axis in (("L", length, self.length), ("VGS", vgs, self.vgs),
                                  ("VDS", vds, self.vds), ("VSB", vsb, self.vsb)):
            self.check(name, value, axis)
        return [(np.log(np.clip(length, self.length[0], self.length[-1])),
                 np.clip(vsb, self.vsb[0], self.vsb[-1]),
                 np.log(np.clip(vds, self.vds[0], self.vds[-1])),
                 np.clip(vgs, self.vgs[0], self.vgs[-1]))]

    def figure(self, name, where):
        return float(np.asarray(self.interpolators[name](where)).ravel()[0])

    def lookup(self, length, vgs, vds, vsb=0.0):
        """Figures at L in um and VGS, VDS, VSB in V (magnitudes for pmos)."""
        where = self.where(length, vgs, vds, vsb)
        values = {name: self.figure(name, where) for name in self.interpolators}
        return Point(id_w=float(np.exp(values.pop("log_id"))),
                     gds_id=float(np.exp(values.pop("log_gds_id"))), **values)

    def current(self, width, length, vgs, vds, vsb=0.0):
        return width * float(np.exp(self.figure("log_id", self.where(length, vgs, vds, vsb))))


def load(corner, device, folder=FOLDER):
    table = Table(table_path(folder, corner, device))
    if table.device != device or table.process != corner.process \
            or table.temp != corner.temp:
        raise TableError(f"{table.path}: holds {table.device} at {table.process} "
                         f"{table.temp:g} C, expected {device} at {corner.process} "
                         f"{corner.temp:g} C")
    return table


def workers_default():
    return max(1, min(WORKERS, os.cpu_count() or 1))
