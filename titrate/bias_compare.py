# ============================================================================
# bias_compare.py    extracted bias core against its schematic
# ============================================================================

import argparse
import concurrent.futures
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from titrate import netlist, spice, tables, waveform
from titrate.bias_loop import (EN_AT, PORTS, SETTLE_SHARE, SETTLE_SPAN, STEP, LoopError, Point,
                               enable_source, header, read_columns, run_deck, step_figures,
                               window_mean)
from titrate.kit import KitError, find_kit
from titrate.sleep_budget import whole_number

DESIGN        = Path("designs") / "wakeup_40mhz.sized.toml"
FOLDER        = Path("build") / "bias_compare"
CORNERS       = ("tt", "ss_cold", "ff_hot")
SIDES         = ("schematic", "extracted")
SUPPLY        = 1.2
WORKERS       = 2

TOLERANCE     = 5.0
PROBE_SHARE   = 0.01

STOP          = 400e-9
STEP_AT       = 20e-9
STEP_EDGE     = 10e-12
STEP_STOP     = 520e-9
STEP_TIME     = 10e-12
STEP_SHARE    = 0.01
QUIET_SPAN    = 10e-9

CELL          = "bias_core"
HIGH_NODE     = "y"
LOOP_GATE     = "pg"
DIODE         = "diode"
LOOP_DEVICE   = "loop_pmos"
# The reference diode sits in the nmos bank of the bench's disabled ring
DIODE_PROBE   = "@n.xring.xnb.xdn{unit}.nsg13_lv_nmos[ids]"

STARTUP_COLUMNS = ("bias_ok", "i_ref")
PROBE_COLUMNS   = ("i_diode",)
STEP_COLUMNS    = ("vy",)

# Figures that must agree, then figures that are only reported
FIGURES  = ("i_ref", "time_ok", "overshoot")
REPORTED = ("loop_current", "step_size")
UNITS    = {
    "i_ref":        (1e-6, "uA", "{:.4f}"),
    "time_ok":      (1e-9, "ns", "{:.3f}"),
    "overshoot":    (1.0,  "%",  "{:.4f}"),
    "loop_current": (1e-6, "uA", "{:.4f}"),
    "step_size":    (1e-3, "mV", "{:.4f}"),
}


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def statements(text):
    """Lines of each SPICE statement, continuation lines joined to their first."""
    found = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and found:
            found[-1].append(number)
        else:
            found.append([number])
    return found


def words(lines, statement):
    joined = " ".join(lines[number].lstrip("+") for number in statement)
    return joined.split()


def expose(text, nets, cell=CELL, ports=PORTS):
    """The cell with inner nets added to the end of its port list.

    Only the .subckt statement is rewritten, because an extracted netlist
    names its devices afresh and cannot be edited line by line.
    """
    lines = text.splitlines()
    groups = statements(text)
    heads = [group for group in groups
             if words(lines, group)[:1] and words(lines, group)[0].lower() == ".subckt"]
    mine = [group for group in heads if words(lines, group)[1:2] == [cell]]
    if len(mine) != 1:
        raise CompareError(f"{cell}: the netlist holds {len(mine)} .subckt lines for it, "
                           f"expected one")
    if len(heads) != 1:
        raise CompareError(f"{cell}: the netlist holds {len(heads)} .subckt lines, a flat "
                           f"netlist holds one")
    head = mine[0]
    found = words(lines, head)[2:]
    if found != ports.split():
        raise CompareError(f"{cell}: ports are {' '.join(found)!r}, expected {ports!r}")

    # Every net must reach an element of the body, by its own name
    body = set()
    for group in groups:
        if group[0] <= head[-1]:
            continue
        entry = words(lines, group)
        if not entry or entry[0].startswith("*"):
            continue
        if entry[0].lower() == ".ends":
            break
        body.update(entry[1:])
    for net in nets:
        if net in found:
            raise CompareError(f"{cell}: net {net} is a port already")
        if net not in body:
            raise CompareError(f"{cell}: net {net} is not found in the netlist")

    last = head[-1]
    lines[last] = lines[last].rstrip() + " " + " ".join(nets)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def read_netlist(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: netlist not found") from None
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def device(design, name, path="design"):
    try:
        entry = netlist.bias_sizes(design, path)[name]
    except netlist.NetlistError as error:
        raise CompareError(str(error)) from None
    return entry["w"], entry["l"], entry.get("units", 1)


def diode_copy(design):
    """Copies of the reference diode units, drain held at v(vbn), read by vref."""
    width, length, units = device(design, DIODE)
    return [
        *(f"xcopy{unit} dcopy  vbn  vss  vss  sg13_lv_nmos  w={width:g}u  l={length:g}u  ng=1"
          for unit in range(units)),
        "eheld held   0    vbn  0    1",
        "vref  held   dcopy  0",
    ]


def loop_copy(design):
    """A copy of the loop's pmos diode, gate and drain held at v(pg), read by vloop.

    The gate is held through a source as well, so the copy puts no load on pg
    while the step runs.
    """
    width, length, units = device(design, LOOP_DEVICE)
    return [
        *(f"xloop{unit} lcopy  lgate  vdd  vdd  sg13_lv_pmos  w={width:g}u  l={length:g}u  "
          f"ng=1" for unit in range(units)),
        f"egate lgate  0    {LOOP_GATE}  0    1",
        f"elow  lheld  0    {LOOP_GATE}  0    1",
        "vloop lcopy  lheld  0",
    ]


def diode_probe(design):
    _, _, units = device(design, DIODE)
    return [DIODE_PROBE.format(unit=unit) for unit in range(units)]


def startup_deck(text, point, kit, design, probe=False):
    cells = netlist.cells(design)
    probes = diode_probe(design) if probe else []
    columns = STARTUP_COLUMNS + (PROBE_COLUMNS if probe else ())
    return "\n".join([
        *header("bias core against its copy diode", point, kit, cells, text),
        enable_source(point.supply),
        f"xbias {PORTS}  {CELL}",
        *diode_copy(design),
        f".save v(bias_ok) i(vref) {' '.join(probes)}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "let bias_ok = v(bias_ok)",
        "let i_ref = i(vref)",
        *([f"let i_diode = {' + '.join(probes)}"] if probe else []),
        f"wrdata startup.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ])


def step_deck(text, point, kit, design):
    # The step is 1 % of the loop current that the operating point settles
    # at, small enough to keep the loop near its operating point and large
    # enough to stand well clear of the solver's tolerances on v(y).
    cells = netlist.cells(design)
    ramp = f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_EDGE:g} 1)"
    return "\n".join([
        *header("bias core current step at y", point, kit, cells,
                expose(text, (HIGH_NODE, LOOP_GATE))),
        f"vbias bias_en  0  {point.supply:g}",
        f"xbias {PORTS}  {HIGH_NODE}  {LOOP_GATE}  {CELL}",
        *loop_copy(design),
        "vsize size   0    0",
        f"vramp ramp   0    {ramp}",
        f"bstep 0      {HIGH_NODE}  i = v(size) * v(ramp)",
        f".save v({HIGH_NODE}) i(vloop)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let loop_current = i(vloop)",
        "print loop_current",
        f"alter vsize dc = {STEP_SHARE:g} * loop_current",
        f"tran {STEP_TIME:g} {STEP_STOP:g} 0 {STEP_TIME:g}",
        f"let vy = v({HIGH_NODE})",
        f"wrdata step.txt {' '.join(STEP_COLUMNS)}",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def settled(time, value, name):
    end = time[-1]
    if end - EN_AT < 4 * SETTLE_SPAN:
        raise CompareError(f"the run ends {(end - EN_AT) * 1e9:.0f} ns after bias_en, too "
                           f"soon to settle")
    last = window_mean(time, value, end - SETTLE_SPAN, end)
    before = window_mean(time, value, end - 2 * SETTLE_SPAN, end - SETTLE_SPAN)
    if not last > 0:
        raise CompareError(f"{name} is {last:.3g} A at the end, it must be positive")
    if abs(before / last - 1) > SETTLE_SHARE:
        raise CompareError(f"{name} still moves {100 * (before / last - 1):+.2f} % over the "
                           f"last {2 * SETTLE_SPAN * 1e9:.0f} ns")
    return last


def startup_figures(time, columns, supply):
    """I_ref at the end of the run and the time from bias_en to bias_ok."""
    half = supply / 2
    rises = waveform.crossings(time, columns["bias_ok"], half, True)
    falls = waveform.crossings(time, columns["bias_ok"], half, False)
    if len(rises) != 1 or len(falls):
        raise CompareError(f"bias_ok rises {len(rises)} times and falls {len(falls)} times, "
                           f"expected one rise")
    if rises[0] <= EN_AT:
        raise CompareError(f"bias_ok rises at {rises[0] * 1e9:.2f} ns, before bias_en")
    found = {"i_ref": settled(time, columns["i_ref"], "I_ref"),
             "time_ok": float(rises[0] - EN_AT)}
    if "i_diode" in columns:
        found["i_diode"] = settled(time, columns["i_diode"], "the diode's device current")
    return found


def step_result(time, vy, size, loop_current):
    """Overshoot of v(y) after the current step, from the level just before it."""
    if not loop_current > 0:
        raise CompareError(f"the loop carries {loop_current:.3g} A, it must be positive")
    before = window_mean(time, vy, STEP_AT - QUIET_SPAN, STEP_AT - STEP_EDGE)
    quiet = (time >= STEP_AT - QUIET_SPAN) & (time <= STEP_AT - STEP_EDGE)
    after = time > STEP_AT
    try:
        step = step_figures(time[after] - STEP_AT, vy[after] - before)
    except LoopError as error:
        raise CompareError(f"v(y) step: {error}") from None
    drift = float(np.max(np.abs(vy[quiet] - before)))
    if drift > 0.01 * abs(step.final):
        raise CompareError(f"v(y) moves {drift * 1e6:.3g} uV before the step, over 1 % of "
                           f"the step's {abs(step.final) * 1e6:.3g} uV")
    return {"overshoot": step.overshoot, "step_size": step.final,
            "loop_current": loop_current, "step_current": size}


def read_startup(run, supply, probe=False):
    names = STARTUP_COLUMNS + (PROBE_COLUMNS if probe else ())
    try:
        columns = read_columns(run / "startup.txt", names)
        return startup_figures(columns["time"], columns, supply)
    except (LoopError, CompareError) as error:
        raise CompareError(f"{run}: {error}") from None


def read_step(run, found):
    if "loop_current" not in found:
        raise CompareError(f"{run}: loop_current missing from {spice.LOG_NAME}")
    loop_current = found["loop_current"]
    try:
        columns = read_columns(run / "step.txt", STEP_COLUMNS)
        return step_result(columns["time"], columns["vy"], STEP_SHARE * loop_current,
                           loop_current)
    except (LoopError, CompareError) as error:
        raise CompareError(f"{run}: {error}") from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Measure:
    side:    str
    corner:  str
    figures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    error:   str = ""


def measure(text, side, point, design, folder=FOLDER, kit=None, probe=False):
    """The three figures of one netlist at one corner; a failure is kept, not raised."""
    kit = find_kit() if kit is None else kit
    found = Measure(side, point.corner.name)
    label = f"{side}_{point.corner.name}"
    try:
        started = time.perf_counter()
        run, _ = run_deck(startup_deck(text, point, kit, design, probe), folder,
                          f"startup_{label}", kit=kit)
        found.seconds["startup"] = time.perf_counter() - started
        found.figures.update(read_startup(run, point.supply, probe))

        started = time.perf_counter()
        run, printed = run_deck(step_deck(text, point, kit, design), folder, f"step_{label}",
                                ("loop_current",), kit)
        found.seconds["step"] = time.perf_counter() - started
        found.figures.update(read_step(run, printed))
    except (CompareError, LoopError, netlist.NetlistError, KitError) as error:
        found.error = str(error)
    return found


def corner_points(names, limits=tables.LIMITS, supply=SUPPLY):
    try:
        known = {corner.name: corner for corner in tables.corners(limits)}
    except tables.TableError as error:
        raise CompareError(str(error)) from None
    missing = [name for name in names if name not in known]
    if missing:
        raise CompareError(f"{limits}: no corner {', '.join(missing)}")
    return [Point(known[name], supply) for name in names]


def measure_all(texts, where, design, folder=FOLDER, workers=WORKERS, kit=None,
                progress=None):
    """Measures of each side at each point, as {(side, corner): Measure}."""
    kit = find_kit() if kit is None else kit
    jobs = [(side, point) for point in where for side in texts]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {job: pool.submit(measure, texts[job[0]], job[0], job[1], design,
                                    Path(folder), kit) for job in jobs}
        results = {}
        for (side, point), future in futures.items():
            results[(side, point.corner.name)] = future.result()
            if progress:
                progress(f"{side} at {point.corner.name}")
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
    judged:    bool = True
    problem:   str = ""

    @property
    def difference(self):
        """Extracted against schematic, in % of the schematic figure."""
        if self.schematic is None or self.extracted is None:
            return None
        if self.schematic == 0:
            return 0.0 if self.extracted == 0 else math.inf
        return 100 * (self.extracted - self.schematic) / abs(self.schematic)

    @property
    def passed(self):
        return not self.problem


def number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def compare(corner, schematic, extracted, tolerance=TOLERANCE):
    """One row a figure; a figure missing or not a number on either side fails."""
    rows = []
    for name in FIGURES + REPORTED:
        judged = name in FIGURES
        values = {side: figures.get(name) for side, figures in zip(SIDES, (schematic,
                                                                           extracted))}
        bad = [side for side, value in values.items() if not number(value)]
        shown = {side: (value if number(value) else None) for side, value in values.items()}
        row = Row(corner, name, shown["schematic"], shown["extracted"], judged)
        if bad and judged:
            row = Row(corner, name, shown["schematic"], shown["extracted"], judged,
                      f"missing in {' and '.join(bad)}")
        elif judged and not abs(row.difference) <= tolerance:
            row = Row(corner, name, row.schematic, row.extracted, judged,
                      f"differs by {row.difference:+.2f} %, over {tolerance:g} %")
        rows.append(row)
    return rows


def table_rows(results, corners):
    rows = []
    for corner in corners:
        sides = [results[(side, corner)] for side in SIDES]
        rows += compare(corner, *(entry.figures for entry in sides))
    return rows


def run_errors(results):
    return [f"{entry.side} at {entry.corner}: {entry.error}" for entry in results.values()
            if entry.error]


def failures(rows, errors=()):
    return [*errors, *(f"{row.corner} {row.figure}: {row.problem}" for row in rows
                       if row.problem)]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def shown(name, value):
    if value is None:
        return "missing"
    scale, _, style = UNITS[name]
    return style.format(value / scale)


def cells(row):
    scale, unit, _ = UNITS[row.figure]
    difference = row.difference
    if difference is None:
        change = "-"
    elif abs(difference) >= 1000:
        change = f"{difference:+.3g}"
    else:
        change = f"{difference:+.2f}"
    verdict = ("fail" if row.problem else "pass") if row.judged else "reported"
    return [row.corner, f"{row.figure} ({unit})", shown(row.figure, row.schematic),
            shown(row.figure, row.extracted), change, verdict]


HEADINGS = ("Corner", "Figure", "Schematic", "Extracted", "Difference (%)", "Result")


def text_table(rows):
    body = [HEADINGS, *(cells(row) for row in rows)]
    widths = [max(len(line[column]) for line in body) for column in range(len(HEADINGS))]
    return "\n".join("  ".join(entry.ljust(width) for entry, width in zip(line, widths))
                     .rstrip() for line in body)


def markdown_table(rows, command):
    lines = [f"The extracted bias core is compared with its schematic at 1.2 V in the "
             f"following table, made by `{command}`. Each of I_ref, the time from bias_en to "
             f"bias_ok and the overshoot of v(y) after a current step of 1 % of the loop "
             f"current must lie within {TOLERANCE:g} % of the schematic figure. The loop "
             f"current and the settled step of v(y) are reported only.", "",
             "| " + " | ".join(HEADINGS) + " |",
             "|" + "|".join("-" * (len(heading) + 2) for heading in HEADINGS) + "|"]
    lines += ["| " + " | ".join(cells(row)) + " |" for row in rows]
    return "\n".join(lines)


def time_table(results):
    lines = ["run                     start-up (s)  step (s)"]
    for entry in results.values():
        seconds = [entry.seconds.get(name) for name in ("startup", "step")]
        text = [f"{value:12.1f}" if value is not None else f"{'-':>12s}" for value in seconds]
        lines.append(f"{entry.side + ' ' + entry.corner:22s} {text[0]}  {text[1]:>8s}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def corner_names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of corners")
    if len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"{text!r} names a corner twice")
    return names


def parser():
    top = argparse.ArgumentParser(prog="python -m titrate.bias_compare",
                                  description="extracted bias core against its schematic")
    top.add_argument("schematic", help="schematic netlist, build/netlist/bias_core.spice")
    top.add_argument("extracted",
                     help="extracted netlist, build/signoff/wakeup_clock/netlists/bias_core.spice")
    return compare_options(top, CORNERS, WORKERS, FOLDER)


def compare_options(top, corners, workers, folder):
    """Options that the comparisons of extracted cells share."""
    top.add_argument("--corners", type=corner_names, default=list(corners),
                     help="corners of the limits file, comma-separated")
    top.add_argument("--workers", type=whole_number, default=workers,
                     help="ngspice runs at once")
    top.add_argument("--design", default=str(DESIGN), help="sized design file")
    top.add_argument("--limits", default=str(tables.LIMITS), help="limits file")
    top.add_argument("--folder", default=str(folder), help="folder of the runs")
    top.add_argument("--markdown", action="store_true",
                     help="print the tables in Markdown for the documents")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        texts = {"schematic": read_netlist(arguments.schematic),
                 "extracted": read_netlist(arguments.extracted)}
        design = netlist.load_design(arguments.design)
        where = corner_points(arguments.corners, arguments.limits)
        results = measure_all(texts, where, design, arguments.folder, arguments.workers)
    except (CompareError, netlist.NetlistError, KitError) as error:
        print(f"bias compare: {error}", file=sys.stderr)
        return 1

    rows = table_rows(results, arguments.corners)
    if arguments.markdown:
        command = "python -m titrate.bias_compare " + " ".join(argv or sys.argv[1:])
        print(markdown_table(rows, command))
    else:
        print(text_table(rows))
    print()
    print(time_table(results))
    found = failures(rows, run_errors(results))
    for problem in found:
        print(f"bias compare: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
