# ============================================================================
# ring_compare.py    extracted ring against its schematic in the macro
# ============================================================================

import argparse
import concurrent.futures
import math
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from titrate import benches, netlist, spice, tables
from titrate.bias_compare import (CompareError, compare_options, failures, number,
                                  read_netlist, statements, words)
from titrate.bias_loop import Point
from titrate.files import read_toml
from titrate.kit import KitError, find_kit

DESIGN      = Path("designs") / "wakeup_40mhz.sized.toml"
EXTRACTED   = Path("build") / "signoff" / "wakeup_clock" / "netlists" / "ring.spice"
FOLDER      = Path("build") / "ring_compare"
CORNERS     = ("tt", "ss_cold", "ff_hot")
SIDES       = ("schematic", "extracted")
SUPPLY      = 1.2
WORKERS     = 4

CELL        = "ring"
PORTS       = "vbn vbp ring_en clk_ring vdd vss"
STAGE_NETS  = ("n1", "n2", "n3", "n4", "n5")
INNER_NETS  = ("nn1", "nn2", "nn3", "nn4", "nn5", "np1", "np2", "np3", "np4", "np5")
RAILS       = ("vdd", "vss", "0")
PIECE       = "__"

RUN         = "run"
DRIFT       = "drift"
DRIFT_ROW   = "drift"
FIGURES     = {RUN: ("freq_mhz", "supply_ua"), DRIFT: ("drift_pct",)}
UNITS       = {
    "freq_mhz":  ("MHz", "{:.4f}"),
    "supply_ua": ("uA",  "{:.3f}"),
    "drift_pct": ("%",   "{:.3f}"),
}

# Source and drain are one role, because Magic may write them either way round
ROLES = {
    "sg13_lv_nmos": ("sd", "gate", "sd", "bulk"),
    "sg13_lv_pmos": ("sd", "gate", "sd", "bulk"),
    "cap_cmim":     ("top", "bottom"),
}



# ----------------------------------------------------------------------------
# Subcircuit swap
# ----------------------------------------------------------------------------

def subckt_blocks(text, cell):
    """(head statement, first line, last line) of every .subckt block of cell."""
    lines = text.splitlines()
    found, opened = [], None
    for group in statements(text):
        entry = words(lines, group)
        if not entry:
            continue
        keyword = entry[0].lower()
        if keyword == ".subckt":
            if opened:
                raise CompareError(f"line {group[0] + 1}: a .subckt opens inside .subckt "
                                   f"{opened[0]}")
            if len(entry) < 2:
                raise CompareError(f"line {group[0] + 1}: .subckt without a name")
            opened = (entry[1], group)
        elif keyword == ".ends":
            if not opened:
                raise CompareError(f"line {group[0] + 1}: .ends outside a .subckt")
            name, head = opened
            if entry[1:2] and entry[1] != name:
                raise CompareError(f"line {group[0] + 1}: .ends {entry[1]} closes .subckt {name}")
            if name == cell:
                found.append((head, head[0], group[-1]))
            opened = None
    if opened:
        raise CompareError(f".subckt {opened[0]} has no .ends")
    return found


def cell_block(text, where, cell=CELL, ports=PORTS):
    """First and last line of the one .subckt block of cell, its ports checked."""
    blocks = subckt_blocks(text, cell)
    if len(blocks) != 1:
        raise CompareError(f"{where}: holds {len(blocks)} .subckt {cell} blocks, expected one")
    head, first, last = blocks[0]
    found = words(text.splitlines(), head)[2:]
    if found != ports.split():
        raise CompareError(f"{where}: {cell} ports are {' '.join(found)!r}, expected {ports!r}")
    return first, last


def swap_ring(macro, extracted, cell=CELL, ports=PORTS):
    """The macro's netlist text with the schematic ring replaced by the extracted one."""
    first, last = cell_block(macro, "schematic macro", cell, ports)
    start, end = cell_block(extracted, "extracted netlist", cell, ports)
    lines = extracted.splitlines()
    heads = [group for group in statements(extracted)
             if [word.lower() for word in words(lines, group)[:1]] == [".subckt"]]
    if len(heads) != 1:
        raise CompareError(f"extracted netlist: holds {len(heads)} .subckt blocks, a flat "
                           f"netlist holds one")

    # A flat netlist that still named a cell of the macro would pick up the
    # schematic copy of that cell, which the macro text keeps
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", macro, re.IGNORECASE | re.MULTILINE))
    kept = sorted({device.model for device in parse_cell(extracted, cell).devices} & defined)
    if kept:
        raise CompareError(f"extracted netlist: instantiates {', '.join(kept)}, a cell of the "
                           f"macro")

    lines = macro.splitlines()
    swapped = lines[:first] + extracted.splitlines()[start:end + 1] + lines[last + 1:]
    return "\n".join(swapped) + ("\n" if macro.endswith("\n") else "")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_deck(bench, design, point, kit, extracted=None):
    """The sign-off bench as titrate.benches writes it, the ring swapped when given."""
    try:
        text = benches.deck(bench, design, point.corner, point.supply, kit)
    except benches.BenchError as error:
        raise CompareError(str(error)) from None
    if extracted is None:
        return text
    schematic = netlist.wakeup_clock(design)
    if text.count(schematic) != 1:
        raise CompareError(f"{bench}: the deck holds the macro netlist {text.count(schematic)} "
                           f"times, expected once")
    return text.replace(schematic, swap_ring(schematic, extracted))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def limit_corners(limits=tables.LIMITS):
    """Every corner of the limits file with its supply, as {name: Point}."""
    try:
        found = tables.corners(limits)
    except tables.TableError as error:
        raise CompareError(str(error)) from None
    entries = read_toml(limits, CompareError, "limits file")["corner"]
    points = {}
    for corner, entry in zip(found, entries):
        supply = entry.get("vdd")
        if isinstance(supply, bool) or not isinstance(supply, (int, float)) \
                or not math.isfinite(supply) or supply <= 0:
            raise CompareError(f"{limits}: corner {corner.name}: vdd must be a positive number")
        if corner.name in points:
            raise CompareError(f"{limits}: corner {corner.name} is given twice")
        points[corner.name] = Point(corner, float(supply))
    return points


def corner_points(names, limits=tables.LIMITS, supply=SUPPLY):
    """Named corners at the run bench's supply, every corner of the file read first."""
    known = limit_corners(limits)
    missing = [name for name in names if name not in known]
    if missing:
        raise CompareError(f"{limits}: no corner {', '.join(missing)}")
    return [Point(known[name].corner, supply) for name in names]


def drift_points(limits=tables.LIMITS, row=DRIFT_ROW):
    """Corners of the drift row at their own supply, and the row's maximum."""
    known = limit_corners(limits)
    specs = [spec for spec in read_toml(limits, CompareError, "limits file").get("spec", [])
             if isinstance(spec, dict) and spec.get("name") == row]
    if len(specs) != 1:
        raise CompareError(f"{limits}: holds {len(specs)} spec rows named {row}, expected one")
    spec = specs[0]
    if spec.get("figure") != f"{DRIFT}.drift_pct":
        raise CompareError(f"{limits}: row {row} judges {spec.get('figure')!r}, expected "
                           f"'{DRIFT}.drift_pct'")
    if spec.get("at"):
        raise CompareError(f"{limits}: row {row} sets at = {spec['at']!r}, only the corner "
                           f"supply is run here")
    maximum = spec.get("max")
    if isinstance(maximum, bool) or not isinstance(maximum, (int, float)):
        raise CompareError(f"{limits}: row {row} has no numeric max")

    names = spec.get("corners", list(known))
    if not isinstance(names, list) or not names \
            or not all(isinstance(name, str) for name in names):
        raise CompareError(f"{limits}: row {row}: corners must be a list of names")
    missing = [name for name in names if name not in known]
    if missing:
        raise CompareError(f"{limits}: row {row} names no corner {', '.join(missing)}")
    return [known[name] for name in names], float(maximum)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    bench: str
    side:  str
    point: Point

    @property
    def label(self):
        return f"{self.bench}_{self.side}_{self.point.corner.name}"


@dataclass
class Measure:
    bench:   str
    side:    str
    corner:  str
    figures: dict = field(default_factory=dict)
    seconds: float | None = None
    folder:  Path | None = None
    error:   str = ""


def measure(job, design, extracted, folder=FOLDER, kit=None):
    """The bench's printed figures at one corner; a failure is kept, not raised."""
    found = Measure(job.bench, job.side, job.point.corner.name)
    try:
        kit = find_kit() if kit is None else kit
        text = bench_deck(job.bench, design, job.point, kit,
                          extracted if job.side == "extracted" else None)
        found.folder = spice.run_folder(folder, job.label)
        started = time.perf_counter()
        printed = spice.run(text, found.folder, FIGURES[job.bench], kit)
        found.seconds = time.perf_counter() - started
        found.figures = {name: printed[name] for name in FIGURES[job.bench]}
    except (CompareError, spice.SpiceError, netlist.NetlistError, KitError) as error:
        found.error = str(error)
    return found


def jobs(run_points, drift_points, sides=SIDES):
    # The drift runs go first, because each holds three transients
    return [*(Job(DRIFT, side, point) for point in drift_points for side in sides),
            *(Job(RUN, side, point) for point in run_points for side in sides)]


def measure_all(work, design, extracted, folder=FOLDER, workers=WORKERS, kit=None,
                progress=None):
    """Measures of every job, as {(bench, side, corner): Measure}."""
    kit = find_kit() if kit is None else kit
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {job: pool.submit(measure, job, design, extracted, Path(folder), kit)
                   for job in work}
        results = {}
        for job, future in futures.items():
            results[(job.bench, job.side, job.point.corner.name)] = future.result()
            if progress:
                progress(f"{job.label} done")
    return results


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    corner:    str
    figure:    str
    schematic: float | None
    extracted: float | None
    problem:   str = ""

    @property
    def change(self):
        if self.schematic is None or self.extracted is None:
            return None
        return self.extracted - self.schematic

    @property
    def share(self):
        """Extracted against schematic, in % of the schematic figure."""
        if self.change is None:
            return None
        if self.schematic == 0:
            return 0.0 if self.change == 0 else math.inf
        return 100 * self.change / abs(self.schematic)


def compare(corner, figure, schematic, extracted):
    """One row; a figure missing or not a number on either side is a problem."""
    values = dict(zip(SIDES, (schematic, extracted)))
    bad = [side for side, value in values.items() if not number(value)]
    shown = [value if number(value) else None for value in values.values()]
    return Row(corner, figure, *shown, f"missing in {' and '.join(bad)}" if bad else "")


def table_rows(results, run_corners, drift_corners):
    rows = []
    for bench, corners in ((RUN, run_corners), (DRIFT, drift_corners)):
        for corner in corners:
            sides = [results[(bench, side, corner)].figures for side in SIDES]
            rows += [compare(corner, figure, *(found.get(figure) for found in sides))
                     for figure in FIGURES[bench]]
    return rows


def run_errors(results):
    return [f"{entry.bench} {entry.side} at {entry.corner}: {entry.error}"
            for entry in results.values() if entry.error]


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    nets:   tuple
    model:  str
    params: dict


@dataclass(frozen=True)
class Capacitor:
    name:  str
    nets:  tuple
    value: float


@dataclass(frozen=True)
class Cell:
    ports:      tuple
    devices:    list
    capacitors: list
    nets:       set


def device_of(entry):
    positional = [word for word in entry[1:] if "=" not in word]
    if len(positional) < 2:
        raise ValueError("a device needs nets and a model")
    params = {}
    for word in entry[1 + len(positional):]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise ValueError(f"{word!r} is not a parameter")
        params[key.lower()] = value
    if len(entry) != 1 + len(positional) + len(params):
        raise ValueError("parameters must follow the model")
    return Device(entry[0], tuple(positional[:-1]), positional[-1], params)


def parse_cell(text, cell=CELL):
    """Devices, capacitors and nets of the .subckt block of a flat netlist."""
    lines = text.splitlines()
    blocks = subckt_blocks(text, cell)
    if len(blocks) != 1:
        raise CompareError(f"{cell}: the netlist holds {len(blocks)} .subckt {cell} blocks, "
                           f"expected one")
    head, _, last = blocks[0]
    ports = tuple(words(lines, head)[2:])
    devices, capacitors, nets = [], [], set(ports)
    for group in statements(text):
        if group[0] <= head[-1] or group[0] >= last:
            continue
        entry = words(lines, group)
        if not entry or entry[0].startswith("*"):
            continue
        kind = entry[0][0].lower()
        try:
            if kind == "c":
                if len(entry) != 4:
                    raise ValueError("a capacitor is written as name, two nets and a value")
                capacitors.append(Capacitor(entry[0], tuple(entry[1:3]),
                                            spice.number(entry[3])))
                if capacitors[-1].value < 0:
                    raise ValueError("the value is negative")
                nets.update(entry[1:3])
            elif kind == "r":
                if len(entry) != 4:
                    raise ValueError("a resistor is written as name, two nets and a value")
                spice.number(entry[3])
                nets.update(entry[1:3])
            elif kind == "x":
                devices.append(device_of(entry))
                nets.update(devices[-1].nets)
            else:
                raise ValueError(f"element type {entry[0][0]!r} is not read here")
        except ValueError as error:
            raise CompareError(f"{cell}: line {group[0] + 1} {' '.join(entry)!r} cannot be "
                               f"read, {error}") from None
    return Cell(ports, devices, capacitors, nets)


def base_name(net):
    return net.split(PIECE, 1)[0]


def size(params, key):
    if key not in params:
        return None
    try:
        return round(spice.number(params[key]) * 1e9)
    except ValueError:
        raise CompareError(f"{key}={params[key]} cannot be read") from None


def signatures(devices, base=base_name):
    """Device terminals that each net reaches, by model, role and size in nm."""
    found = {}
    for device in devices:
        roles = ROLES.get(device.model, tuple(f"pin{index}" for index in
                                              range(1, len(device.nets) + 1)))
        if len(roles) != len(device.nets):
            raise CompareError(f"{device.name}: {device.model} has {len(device.nets)} nets, "
                               f"expected {len(roles)}")
        key = (size(device.params, "w"), size(device.params, "l"))
        for net, role in zip(device.nets, roles):
            found.setdefault(base(net), Counter())[(device.model, role, *key)] += 1
    return found


# ----------------------------------------------------------------------------
# Schematic ring, flattened
# ----------------------------------------------------------------------------

def definitions(texts):
    """{cell: (ports, body entries)} of every .subckt block in the texts."""
    found = {}
    for text in texts:
        lines = text.splitlines()
        opened = None
        for group in statements(text):
            entry = words(lines, group)
            if not entry or entry[0].startswith("*"):
                continue
            if entry[0].lower() == ".subckt":
                opened = (entry[1], tuple(entry[2:]), [])
            elif entry[0].lower() == ".ends":
                if opened:
                    found[opened[0]] = opened[1:]
                opened = None
            elif opened:
                opened[2].append(entry)
    return found


def flatten(defined, cell=CELL):
    """Devices of cell with their nets named from its top, an inner net as path/net."""
    devices = []

    def expand(name, prefix, outside):
        ports, body = defined[name]
        for entry in body:
            if entry[0][0].lower() != "x":
                raise CompareError(f"{name}: {' '.join(entry)!r} is not an instance")
            try:
                device = device_of(entry)
            except ValueError as error:
                raise CompareError(f"{name}: {' '.join(entry)!r} cannot be read, {error}") \
                    from None
            nets = tuple(outside.get(net, prefix + net) for net in device.nets)
            if device.model not in defined:
                devices.append(Device(prefix + device.name, nets, device.model, device.params))
                continue
            inner = defined[device.model][0]
            if len(inner) != len(nets):
                raise CompareError(f"{name}: {device.name} gives {len(nets)} nets to "
                                   f"{device.model}, which has {len(inner)} ports")
            expand(device.model, f"{prefix}{device.name}/", dict(zip(inner, nets)))

    if cell not in defined:
        raise CompareError(f"{cell}: not among the schematic cells")
    expand(cell, "", {port: port for port in defined[cell][0]})
    return devices


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wiring:
    net:        str
    mapping:    str
    pieces:     int
    capacitors: int
    terminals:  int
    rails:      float
    others:     float
    total:      float


def differences(wanted, got):
    lost = wanted - got
    extra = got - wanted
    parts = [*(f"{count} {model} {role} missing" for (model, role, *_), count in lost.items()),
             *(f"{count} {model} {role} extra" for (model, role, *_), count in extra.items())]
    return ", ".join(parts)


def net_capacitance(cell, pieces):
    """Capacitors with a terminal on the pieces, summed to the rails, to other nets and in all."""
    mine = [capacitor for capacitor in cell.capacitors if set(capacitor.nets) & pieces]
    ends = [[net for net in capacitor.nets if net not in pieces] for capacitor in mine]
    rails = sum(capacitor.value for capacitor, other in zip(mine, ends)
                if other and base_name(other[0]) in RAILS)
    others = sum(capacitor.value for capacitor, other in zip(mine, ends)
                 if other and base_name(other[0]) not in RAILS)
    return mine, rails, others, sum(capacitor.value for capacitor in mine)


def wiring(text, schematic, nets=STAGE_NETS + INNER_NETS, cell=CELL):
    """Extracted capacitance on each net, each net mapped and checked by its devices.

    schematic holds the netlist texts of the cell and of the cells below it.
    """
    extracted = parse_cell(text, cell)
    wanted = signatures(flatten(definitions(schematic), cell), base=lambda net: net)
    found = signatures(extracted.devices)
    groups = {}
    for name in extracted.nets:
        groups.setdefault(base_name(name), set()).add(name)

    # Each net is found by the label that names it in the layout
    rows = []
    for net in nets:
        if net not in wanted:
            raise CompareError(f"{net}: not a net of the schematic {cell}")
        if net not in groups:
            raise CompareError(f"{net}: no extracted net carries its label")
        name, mapping = net, "label"
        if found.get(name) != wanted[net]:
            raise CompareError(f"{net}: extracted net {name} reaches other devices than the "
                               f"schematic, "
                               f"{differences(wanted[net], found.get(name, Counter()))}")
        mine, rails, others, total = net_capacitance(extracted, groups[name])
        rows.append(Wiring(net, mapping, len(groups[name]), len(mine),
                           sum(wanted[net].values()), rails, others, total))
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def shown(figure, value):
    return "missing" if value is None else UNITS[figure][1].format(value)


def cells(row):
    unit, style = UNITS[row.figure]
    share = row.share
    if share is None:
        relative = "-"
    elif abs(share) >= 1000:
        relative = f"{share:+.3g}"
    else:
        relative = f"{share:+.2f}"
    change = "-" if row.change is None else style.replace(":", ":+").format(row.change)
    return [row.corner, f"{row.figure} ({unit})", shown(row.figure, row.schematic),
            shown(row.figure, row.extracted), change, relative]


HEADINGS        = ("Corner", "Figure", "Schematic", "Extracted", "Change", "Change (%)")
WIRING_HEADINGS = ("Net", "Found by", "Pieces", "Capacitors", "Terminals",
                   "To vdd and vss (fF)", "To other nets (fF)", "Total (fF)")


def wiring_cells(row):
    return [row.net, row.mapping, str(row.pieces), str(row.capacitors), str(row.terminals),
            f"{row.rails * 1e15:.3f}", f"{row.others * 1e15:.3f}", f"{row.total * 1e15:.3f}"]


def text_table(headings, body):
    body = [list(headings), *body]
    widths = [max(len(line[column]) for line in body) for column in range(len(headings))]
    return "\n".join("  ".join(entry.ljust(width) for entry, width in zip(line, widths))
                     .rstrip() for line in body)


def markdown_rows(headings, body):
    return ["| " + " | ".join(headings) + " |",
            "|" + "|".join("-" * (len(heading) + 2) for heading in headings) + "|",
            *("| " + " | ".join(line) + " |" for line in body)]


def markdown_table(rows, command, maximum):
    return "\n".join([
        f"The macro is run with its schematic ring and with the R-C extracted ring in the "
        f"following table, made by `{command}`. Both sides keep the schematic bias core and "
        f"clock gate. Frequency and supply current come from the run bench at 1.2 V, and the "
        f"drift from the drift bench at each corner of the drift row, whose limit is "
        f"{maximum:g} %.", "",
        *markdown_rows(HEADINGS, [cells(row) for row in rows])])


def markdown_wiring(rows):
    return "\n".join([
        "The extracted capacitance on each ring net is given in the following table. Each sum "
        "holds every extracted capacitor with a terminal on a piece of the net. Terminals "
        "counts the device pins that the net reaches, which agree with the schematic.", "",
        *markdown_rows(WIRING_HEADINGS, [wiring_cells(row) for row in rows])])


def time_table(results, wall):
    lines = ["run                          seconds"]
    for entry in results.values():
        seconds = "-" if entry.seconds is None else f"{entry.seconds:.1f}"
        lines.append(f"{entry.bench + ' ' + entry.side + ' ' + entry.corner:28s} "
                     f"{seconds:>7s}")
    lines.append(f"{'wall time':28s} {wall:7.1f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python -m titrate.ring_compare",
                                  description="extracted ring against its schematic in the "
                                              "macro")
    top.add_argument("extracted", nargs="?", default=str(EXTRACTED),
                     help="extracted ring, by default the sign-off run's netlist")
    return compare_options(top, CORNERS, WORKERS, FOLDER)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    started = time.perf_counter()
    try:
        extracted = read_netlist(arguments.extracted)
        design = netlist.load_design(arguments.design)
        wired = wiring(extracted, netlist.cells(design).values())
        swap_ring(netlist.wakeup_clock(design), extracted)
        run_points = corner_points(arguments.corners, arguments.limits)
        drift_where, maximum = drift_points(arguments.limits)
        results = measure_all(jobs(run_points, drift_where), design, extracted,
                              arguments.folder, arguments.workers)
    except (CompareError, netlist.NetlistError, KitError) as error:
        print(f"ring compare: {error}", file=sys.stderr)
        return 1
    wall = time.perf_counter() - started

    rows = table_rows(results, arguments.corners,
                      [point.corner.name for point in drift_where])
    if arguments.markdown:
        command = " ".join(["python -m titrate.ring_compare", *argv])
        print(markdown_table(rows, command, maximum))
        print()
        print(markdown_wiring(wired))
    else:
        print(text_table(HEADINGS, [cells(row) for row in rows]))
        print()
        print(text_table(WIRING_HEADINGS, [wiring_cells(row) for row in wired]))
    print()
    print(time_table(results, wall))
    found = failures(rows, run_errors(results))
    for problem in found:
        print(f"ring compare: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
