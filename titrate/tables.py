# ============================================================================
# tables.py    swept device tables of the kit's MOS devices
# ============================================================================

import bisect
import concurrent.futures
import functools
import math
import os
import time
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from titrate import spice
from titrate.files import read_toml
from titrate.kit import MOS_SECTIONS, find_kit

# Widths span the devices that the sizer reads, from the 0.3 um reset and
# driver devices to the 10 um output pmos, and crowd below 0.5 um where the
# narrow-width effect bends the per-width figures. The kit's pmos keeps its
# current per width only to about 16 um a finger (at L = 1 um it falls by
# half from 16 to 24 um), so no device wider than 10 um is read. VGS is
# finest through weak and moderate inversion and VDS through the triode knee.
#
# The lengths are those that the sizer reads and are never interpolated,
# because log-L interpolation between lengths 1.5 times apart missed ID by
# up to 14 % at tt and ss_cold. Logic, driver, reset and inverter pmos are
# 0.13 um long, the inverter nmos 0.4 um, the loop device 2 um, and the unit
# devices of the mirror banks 1, 2 or 3 um.
DEVICES   = ("nmos", "pmos")
MODELS    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTHS    = (0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.3, 3.6, 6.0, 10.0)
LENGTHS   = (0.13, 0.4, 1.0, 2.0, 3.0)
VSB       = (0.0, 0.2, 0.4, 0.6)
VDS       = ((0.001, 0.017, 0.004), (0.02, 0.05, 0.01), (0.06, 0.26, 0.02), (0.28, 1.32, 0.04))
VGS       = ((0.0, 0.16, 0.08), (0.2, 0.8, 0.02), (0.84, 1.32, 0.06))
PARAMS    = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "cjd")
STORED    = ("ids", "gm", "gds", "gmb", "cgate", "cdrain", "cgdol")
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
        "width":  np.array(WIDTHS),
        "length": np.array(LENGTHS),
        "vsb":    np.array(VSB),
        "vds":    np.concatenate([steps(*part) for part in VDS]),
        "vgs":    np.concatenate([steps(*part) for part in VGS]),
    }


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

def instances():
    return [(width_index, length_index, vsb_index)
            for width_index in range(len(WIDTHS))
            for length_index in range(len(LENGTHS))
            for vsb_index in range(len(VSB))]


def instance(width_index, length_index, vsb_index):
    return f"x{width_index}_{length_index}_{vsb_index}"


def vector(device, where, param):
    return f"@n.{instance(*where)}.n{MODELS[device]}[{param}]"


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
    for width_index, length_index, vsb_index in instances():
        lines.append(f"{instance(width_index, length_index, vsb_index)} d g 0 b{vsb_index} "
                     f"{model} w={WIDTHS[width_index]:g}u l={LENGTHS[length_index]:g}u ng=1")

    saved = [vector(device, where, param) for where in instances() for param in PARAMS]
    lines += [
        "",
        ".control",
        "set filetype=binary",
        *(f"save {' '.join(saved[start:start + 8])}" for start in range(0, len(saved), 8)),
        *(line for vgs_part, vgs in enumerate(VGS) for vds_part, vds in enumerate(VDS)
          for line in ("dc vd {:g} {:g} {:g} vg {:g} {:g} {:g}".format(*vds, *vgs),
                       f"write {raw_name(vds_part, vgs_part)}")),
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
        **{name: grid[name] for name in grid},
    }


def raw_name(vds_part, vgs_part):
    return f"vds{vds_part}_vgs{vgs_part}.raw"


def sweep(corner, device, folder, kit):
    run = spice.run_folder(Path(folder) / "runs", f"{corner.name}_{device}")
    started = time.monotonic()
    try:
        spice.run(deck(device, corner, kit), run, kit=kit)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None

    # Blocks of VDS by VGS, joined along VDS and then along VGS
    rows = []
    for vgs_part, vgs in enumerate(VGS):
        row = []
        for vds_part, vds in enumerate(VDS):
            path = run / raw_name(vds_part, vgs_part)
            raw = {unwrap(label): values for label, values in read_raw(path).items()}
            row.append(arrays_of(raw, device, len(steps(*vds)), len(steps(*vgs)), path))
        rows.append({name: np.concatenate([block[name] for block in row], axis=3)
                     for name in STORED})
    arrays = {name: np.concatenate([row[name] for row in rows], axis=4) for name in STORED}

    for name in ("ids", "gds"):
        if np.any(arrays[name] <= 0):
            raise TableError(f"{run}: {name} is not positive at every point")

    target = table_path(folder, corner, device)
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(partial, **arrays, **{f"key_{name}": value
                                              for name, value in key(corner, device).items()})
    partial.replace(target)
    for path in run.iterdir():
        if path.suffix == ".raw":
            path.unlink()
    return time.monotonic() - started


def arrays_of(raw, device, vds_count, vgs_count, path):
    shape = (len(WIDTHS), len(LENGTHS), len(VSB), vds_count, vgs_count)
    arrays = {name: np.empty(shape, dtype=np.float32) for name in STORED}
    for where in instances():
        values = {}
        for param in PARAMS:
            name = vector(device, where, param)
            if name not in raw:
                raise TableError(f"{path}: no vector {name}")
            found = raw[name]
            if len(found) != vds_count * vgs_count or not np.all(np.isfinite(found)):
                raise TableError(f"{path}: {name} has {len(found)} points, "
                                 f"expected {vds_count * vgs_count} finite values")
            # ngspice sweeps VDS inside VGS
            values[param] = found.reshape(vgs_count, vds_count).T / WIDTHS[where[0]]

        values["cgate"]  = values["cgg"] + values["cgsol"] + values["cgdol"]
        values["cdrain"] = values["cdd"] + values["cgdol"] + values["cjd"]
        for name in STORED:
            arrays[name][where] = values[name]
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


FIGURES = ("log_id", "gm_id", "log_gds_id", "gmb_id", "cgate_w", "cdrain_w", "cgdol_w")


# One point a call, because the root searches of the sizer make thousands of
# calls and RegularGridInterpolator spends about 0.5 ms on each.
class Grid:
    def __init__(self, axes, values):
        self.axes = [[float(value) for value in axis] for axis in axes]
        self.values = values

    def __call__(self, point):
        """Every figure at one point inside the grid, multilinear."""
        corner, fractions = [], []
        for axis, value in zip(self.axes, point):
            low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            corner.append(slice(low, low + 2))
            fractions.append((value - axis[low]) / (axis[low + 1] - axis[low]))
        block = self.values[tuple(corner)].astype(float)
        for fraction in fractions:
            block = block[0] + fraction * (block[1] - block[0])
        return block


def load_arrays(path, keys_only=False):
    try:
        with np.load(path) as stored:
            return {name: stored[name] for name in stored.files
                    if not keys_only or name.startswith("key_")}
    except FileNotFoundError:
        raise TableError(f"{path}: table not found, run titrate tables") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: table cannot be read ({error}), "
                         f"remove it and run titrate tables") from None


class Table:
    def __init__(self, path):
        self.path = Path(path)
        stored = load_arrays(self.path)
        missing = [name for name in (*STORED, "key_width", "key_length", "key_vsb", "key_vds",
                                     "key_vgs", "key_device", "key_process", "key_temp")
                   if name not in stored]
        if missing:
            raise TableError(f"{self.path}: table lacks {', '.join(missing)}")

        self.device  = str(stored["key_device"])
        self.process = str(stored["key_process"])
        self.temp    = float(stored["key_temp"])
        self.width   = self.axis(stored, "width")
        self.length  = self.axis(stored, "length")
        self.vsb     = self.axis(stored, "vsb")
        self.vds     = self.axis(stored, "vds")
        self.vgs     = self.axis(stored, "vgs")

        shape = (len(self.width), len(self.length), len(self.vsb), len(self.vds),
                 len(self.vgs))
        for name in STORED:
            if stored[name].shape != shape:
                raise TableError(f"{self.path}: {name} has shape {stored[name].shape}, "
                                 f"expected {shape}")

        # Logarithms of W, VDS, ID and gds/ID keep the triode region, where ID
        # follows VDS and gds/ID follows 1/VDS, exact between grid points. The
        # length axis holds the index of each swept length, so that a lookup
        # falls on one length exactly. The figures stay in single precision.
        for name in ("ids", "gds"):
            if not np.all(stored[name] > 0):
                raise TableError(f"{self.path}: {name} is not positive at every point, "
                                 f"remove it and run titrate tables")
        ids = stored["ids"]
        figures = np.empty((*shape, len(FIGURES)), dtype=np.float32)
        for index, values in enumerate((np.log(ids), stored["gm"] / ids,
                                        np.log(stored["gds"] / ids), stored["gmb"] / ids,
                                        stored["cgate"], stored["cdrain"], stored["cgdol"])):
            figures[..., index] = values
        if not np.all(np.isfinite(figures)):
            raise TableError(f"{self.path}: table holds values that are not finite, "
                             f"remove it and run titrate tables")
        self.grid = Grid((np.log(self.width), np.arange(len(self.length), dtype=float),
                          self.vsb, np.log(self.vds), self.vgs), figures)

    def axis(self, stored, name):
        values = np.asarray(stored[f"key_{name}"], dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0) \
                or (name in ("width", "length", "vds") and values[0] <= 0):
            raise TableError(f"{self.path}: {name} axis {values} is not a rising list "
                             f"of two or more values, above zero for W, L and VDS")
        return values

    def check(self, name, value, axis):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{self.path}: {name} = {value:g} lies outside the table, "
                             f"{axis[0]:g} to {axis[-1]:g}")
        return min(max(value, axis[0]), axis[-1])

    def length_index(self, length):
        for index, value in enumerate(self.length):
            if abs(length - value) <= 1e-9:
                return float(index)
        swept = ", ".join(f"{value:g}" for value in self.length)
        raise TableError(f"{self.path}: L = {length:g} lies outside the table, which holds "
                         f"the lengths {swept} um alone")

    def where(self, width, length, vgs, vds, vsb):
        return (math.log(self.check("W", width, self.width)),
                self.length_index(length),
                self.check("VSB", vsb, self.vsb),
                math.log(self.check("VDS", vds, self.vds)),
                self.check("VGS", vgs, self.vgs))

    def lookup(self, width, length, vgs, vds, vsb=0.0):
        """Figures per um of width at W and L in um and VGS, VDS, VSB in V
        (magnitudes for pmos)."""
        values = dict(zip(FIGURES, (float(value) for value
                                    in self.grid(self.where(width, length, vgs, vds, vsb)))))
        return Point(id_w=float(np.exp(values.pop("log_id"))),
                     gds_id=float(np.exp(values.pop("log_gds_id"))), **values)

    def current(self, width, length, vgs, vds, vsb=0.0):
        log_id = self.grid(self.where(width, length, vgs, vds, vsb))[0]
        return width * float(np.exp(log_id))


def load(corner, device, folder=FOLDER):
    table = read(table_path(folder, corner, device))
    if table.device != device or table.process != corner.process \
            or table.temp != corner.temp:
        raise TableError(f"{table.path}: holds {table.device} at {table.process} "
                         f"{table.temp:g} C, expected {device} at {corner.process} "
                         f"{corner.temp:g} C")
    return table


def read(path):
    """A table, read once a process while its file stays unchanged."""
    try:
        stat = Path(path).stat()
    except OSError:
        return Table(path)
    return read_unchanged(str(path), stat.st_mtime_ns, stat.st_size)


# The sizer and its tests build many models from the same fourteen files,
# and each takes about 0.4 s to decompress
@functools.lru_cache(maxsize=16)
def read_unchanged(path, mtime_ns, size):
    return Table(path)


def workers_default():
    return max(1, min(WORKERS, os.cpu_count() or 1))
