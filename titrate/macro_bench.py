# ============================================================================
# macro_bench.py    whole wake-up clock macro over corners and supplies
# ============================================================================

import concurrent.futures
import math
from dataclasses import dataclass
from pathlib import Path

from titrate import bias_study, netlist, spice, tables, target
from titrate.kit import find_kit

FOLDER     = Path("build") / "macro_bench"
STEP       = 50e-12
BIAS_START = 1e-9
RAMP       = 1e-10
STAGES     = range(1, 6)
RING       = "xdut.xring"
CROSSING   = 6          # stage output crossing for the headroom figures
SOURCE     = "the macro bench's design"


class BenchError(Exception):
    pass


# The ring starts at 100 ns because bias_ok of the sized 40 MHz design rose
# 29 to 68 ns after bias_en over its corners and supplies. One run of that
# design took 25 s of one core at tt and 1.2 V and 24 s at ss_cold and
# 1.08 V to the 700 ns stop, and 31 and 29 s to 828 ns.
@dataclass(frozen=True)
class Timing:
    ring_start: float = 100e-9
    stop:       float = 700e-9
    first_rise: int   = 4
    last_rise:  int   = 14


TIMING = Timing()


def timing_for(slowest):
    """Timing with 1.5 times 16 periods of the slowest frequency (Hz) after the ring start."""
    slowest = positive(slowest, "slowest frequency")
    return Timing(stop=TIMING.ring_start + 1.5 * 16 / slowest)


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

def design_target(design, source="the design file"):
    if not isinstance(design, dict) or "target" not in design:
        raise BenchError(f"{source}: no [target] table, the load and supplies come from it")
    try:
        return target.check(design["target"], source)
    except target.TargetError as error:
        raise BenchError(str(error)) from None


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} must be a number above zero, got {value!r}")
    return float(value)


def wiring(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise BenchError(f"{what} must be a number of fF at or above zero, got {value!r}")
    return float(value)


def wiring_of(design, name="wiring_ff"):
    try:
        value = design["sizing"]["ring_stage"][name]
    except (KeyError, TypeError):
        raise BenchError(f"{SOURCE}: no sizing.ring_stage.{name}") from None
    return wiring(value, f"{SOURCE}: sizing.ring_stage.{name}")


def route_of(design):
    """The route estimate of each stage's internal nodes, in fF."""
    return wiring_of(design, "route_ff")


def check_timing(timing):
    if not 0 < BIAS_START < timing.ring_start < timing.stop:
        raise BenchError(f"ring start {timing.ring_start:g} s must lie between bias_en at "
                         f"{BIAS_START:g} s and the stop {timing.stop:g} s")
    if not 1 <= timing.first_rise <= timing.last_rise - 3:
        raise BenchError(f"rises {timing.first_rise} to {timing.last_rise} leave no two "
                         f"whole cycles for the edges")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

STAGE_CELLS = ("ring_stage", "ring_stage_high", "ring_nand_stage")


def with_route(cells, route_ff):
    """Stage cells with the route estimate on nn and np."""
    if route_ff:
        lines = "".join(f"{name}  {node}  vss  {route_ff:g}f\n"
                        for name, node in (("crn", "nn"), ("crp", "np")))
        for name in STAGE_CELLS:
            end = f".ends {name}"
            if end not in cells[name]:
                raise BenchError(f"the {name} cell has no line {end!r}")
            cells[name] = cells[name].replace(end, lines + end)
    return cells


def macro_text(design, wiring_ff, route_ff=0.0):
    try:
        cells = netlist.cells(design, SOURCE)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None

    # Wiring estimates on each stage output and internal node, which the
    # schematic lacks
    bias_study.with_wiring(cells, wiring_ff)
    with_route(cells, wiring(route_ff, "route"))
    template = netlist.environment().get_template("wakeup_clock.sp.j2")
    return template.render(name="wakeup_clock", cells=list(cells.values()), source=SOURCE)


def edge_names(timing):
    rises = (timing.first_rise + 1, timing.last_rise - 1)
    return [f"edge_{kind}{number}" for kind in ("rise", "fall") for number in rises]


def head_names():
    return [f"head_{side}{stage}" for stage in STAGES for side in "np"]


def figure_names(timing=TIMING):
    return ["bias_ok_ns", "lag_ns", "freq_mhz", "supply_ua", *edge_names(timing),
            *head_names()]


def measures(supply, timing, design):
    half, low, high = supply / 2, 0.1 * supply, 0.9 * supply
    lines = [
        f"meas tran t_ok when v(bias_ok)={half:g} rise=1",
        "let bias_ok_ns = t_ok * 1e9",
        "print bias_ok_ns",
        f"meas tran t_ring when v(clk_ring)={half:g} rise={timing.first_rise}",
        f"meas tran t_first when v(clk_out)={half:g} rise={timing.first_rise}",
        f"meas tran t_last when v(clk_out)={half:g} rise={timing.last_rise}",
        "let lag_ns = (t_first - t_ring) * 1e9",
        "print lag_ns",
        f"let freq_mhz = {timing.last_rise - timing.first_rise} / (t_last - t_first) / 1e6",
        "print freq_mhz",
        "meas tran supply_avg avg i(vdd) from=t_first to=t_last",
        "let supply_ua = -supply_avg * 1e6",
        "print supply_ua",
    ]

    # 10 to 90 % edges of clk_out, two rises and two falls inside the window
    for name in edge_names(timing):
        number = name[len("edge_rise"):]
        if name.startswith("edge_rise"):
            lines.append(f"meas tran {name} trig v(clk_out) val={low:g} rise={number} "
                         f"targ v(clk_out) val={high:g} rise={number}")
        else:
            lines.append(f"meas tran {name} trig v(clk_out) val={high:g} fall={number} "
                         f"targ v(clk_out) val={low:g} fall={number}")

    return lines + bias_study.headroom_measures(supply, RING, CROSSING, design=design)


def step_source(name, net, supply, at):
    return f"{name:8s} {net:8s} 0  pwl(0 0 {at:g} 0 {at + RAMP:g} {supply:g})"


def deck(design, corner, supply, load, kit, timing=TIMING, wiring_ff=None):
    supply = positive(supply, "supply")
    load = positive(load, "load on clk_out")
    check_timing(timing)
    wiring_ff = wiring_of(design) if wiring_ff is None else wiring(wiring_ff, "wiring")
    route_ff = route_of(design)

    return "\n".join([
        f"* wake-up clock macro at {corner.name} and {supply:g} V, {load:g} F on clk_out",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        "",
        macro_text(design, wiring_ff, route_ff),
        f"vdd      vdd      0  {supply:g}",
        "vss      vss      0  0",
        step_source("vbias", "bias_en", supply, BIAS_START),
        step_source("vring", "ring_en", supply, timing.ring_start),

        # gate_en rises with ring_en, because clk_ring stays low until the first
        # wavefront reaches the tap, so the latch opens in that low phase and
        # clk_out starts on the first whole pulse.
        step_source("vgate", "gate_en", supply, timing.ring_start),
        "xdut     vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  "
        "wakeup_clock",
        f"cload    clk_out  vss  {load:g}",
        "",
        ".control",
        f"save all {' '.join(bias_study.probes(RING, design=design))}",
        f"tran {STEP:g} {timing.stop:g} 0 {STEP:g}",
        *measures(supply, timing, design),
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner:     str
    supply:     float
    freq_mhz:   float
    supply_ua:  float
    edge_ns:    float
    slowest:    str
    headroom:   float
    weakest:    str
    bias_ok_ns: float
    lag_ns:     float


def least(figures, what):
    if not figures:
        raise BenchError(f"no {what} figures")
    return min(figures, key=figures.get)


def greatest(figures, what):
    if not figures:
        raise BenchError(f"no {what} figures")
    return max(figures, key=figures.get)


def point(corner, supply, found, timing=TIMING):
    missing = [name for name in figure_names(timing) if name not in found]
    if missing:
        raise BenchError(f"{corner} at {supply:g} V: no figure {', '.join(missing)}")
    if found["bias_ok_ns"] * 1e-9 >= timing.ring_start:
        raise BenchError(f"{corner} at {supply:g} V: bias_ok rose at "
                         f"{found['bias_ok_ns']:.1f} ns, not before the ring start at "
                         f"{timing.ring_start * 1e9:g} ns")

    edges = {name.replace("edge_", ""): 1e9 * found[name] for name in edge_names(timing)}
    heads = {name.replace("head_", ""): found[name] for name in head_names()}
    slowest, weakest = greatest(edges, "edge"), least(heads, "headroom")
    return Point(corner, supply, found["freq_mhz"], found["supply_ua"], edges[slowest],
                 slowest, heads[weakest], weakest, found["bias_ok_ns"], found["lag_ns"])


def measure(text, corner, supply, folder, kit, timing=TIMING):
    try:
        found = spice.run(text, folder, figure_names(timing), kit)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return point(corner, supply, found, timing)


def run_point(design, corner, supply, load, folder, kit, timing=TIMING, wiring_ff=None):
    text = deck(design, corner, supply, load, kit, timing, wiring_ff)
    run = spice.run_folder(folder, f"{corner.name}_{supply:g}")
    return measure(text, corner.name, supply, run, kit, timing)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    corner: str
    points: tuple

    def at(self, supply):
        for entry in self.points:
            if math.isclose(entry.supply, supply):
                return entry
        raise BenchError(f"{self.corner}: no run at {supply:g} V")

    def drift_pct(self, nominal):
        centre = self.at(nominal).freq_mhz
        changes = [100 * (entry.freq_mhz / centre - 1) for entry in self.points
                   if not math.isclose(entry.supply, nominal)]
        if not changes:
            raise BenchError(f"{self.corner}: no run beside {nominal:g} V for the drift")
        return max(changes, key=abs)


def check_supplies(supplies):
    supplies = tuple(positive(supply, "supply") for supply in supplies)
    if not supplies:
        raise BenchError("no supplies to run")
    for index, supply in enumerate(supplies):
        if any(math.isclose(supply, other) for other in supplies[:index]):
            raise BenchError(f"supply {supply:g} V is given twice")
    return supplies


def study(design, load, supplies, limits=tables.LIMITS, folder=FOLDER, workers=4,
          progress=print, kit=None, names=None, timing=TIMING):
    supplies = check_supplies(supplies)
    load = positive(load, "load on clk_out")
    check_timing(timing)
    wiring_ff = wiring_of(design)
    kit = find_kit() if kit is None else kit
    try:
        found = tables.corners(limits)
    except tables.TableError as error:
        raise BenchError(str(error)) from None
    if names:
        unknown = sorted(set(names) - {corner.name for corner in found})
        if unknown:
            raise BenchError(f"{limits}: no corner {', '.join(unknown)}")
        found = [corner for corner in found if corner.name in names]

    # Decks are built ahead of the pool so that a bad design stops every run
    for supply in supplies:
        deck(design, found[0], supply, load, kit, timing, wiring_ff)

    folder = Path(folder)
    points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(run_point, design, corner, supply, load, folder, kit, timing,
                               wiring_ff): (corner, supply)
                   for corner in found for supply in supplies}
        try:
            for future in concurrent.futures.as_completed(futures):
                corner, supply = futures[future]
                entry = future.result()
                points[(corner.name, supply)] = entry
                progress(f"macro bench: {corner.name} {supply:g} V {entry.freq_mhz:.2f} MHz "
                         f"{entry.supply_ua:.1f} uA")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return [Row(corner.name, tuple(points[(corner.name, supply)] for supply in supplies))
            for corner in found]
