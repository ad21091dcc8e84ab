# ============================================================================
# bias_loop.py    loop gain, start-up and bias_ok of the bias core
# ============================================================================

import concurrent.futures
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import special

from titrate import netlist, spice, tables, waveform
from titrate.kit import find_kit

SUPPLIES      = (1.08, 1.2, 1.32)
SEEDS         = tuple(range(1, 41))
FOLDER        = Path("build") / "bias_loop"

PHASE_MIN     = 60.0
OVERSHOOT_MAX = 10.0
RATIO_MIN     = 2.0
RAIL_SHARE    = 0.1
RELEASE_SHARE = 0.01
SETTLE_SHARE  = 0.01

EN_AT         = 10e-9
STOP          = 250e-9
STEP          = 100e-12
SETTLE_SPAN   = 50e-9
OK_HIGH       = 100e-9
AC_POINTS     = 20
AC_START      = 1e3
AC_STOP       = 10e9

STEP_AT       = 20e-9
STEP_STOP     = 320e-9
STEP_VOLTS    = 1e-3

BREAK         = "xm2   pg    y     x"
PROBE_BREAK   = "xm2   pg    yg    x"
COPY_LINE     = "xok1  ok    pg"
SPLIT_COPY    = "xok1  copy  pg"
SINK_LINE     = "xok2  ok    vbn"
SPLIT_SINK    = "xok2  sink  vbn"
PORTS         = "vbn vbp bias_en bias_ok vdd vss"

STARTUP_COLUMNS = ("bias_ok", "ok", "loop", "kick")
LOOP_COLUMNS    = ("t_re", "t_im", "tv_re", "tv_im")
STEP_COLUMNS    = ("vy",)


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bias core variants
# ----------------------------------------------------------------------------

def replace_once(text, old, new, name):
    if text.count(old) != 1:
        raise LoopError(f"bias core: {name} expects one line starting {old!r}")
    return text.replace(old, new)


def rename(text, name, ports):
    text = replace_once(text, f".subckt bias_core {PORTS}", f".subckt {name} {PORTS} {ports}",
                        name)
    return replace_once(text, ".ends bias_core", f".ends {name}", name)


def probe_core(text):
    """The loop broken between y and the follower's gate yg."""
    return rename(replace_once(text, BREAK, PROBE_BREAK, "bias_probe"), "bias_probe", "y yg")


def split_core(text):
    """The copy and the sink on their own drains, and ok as a port."""
    text = replace_once(text, COPY_LINE, SPLIT_COPY, "bias_split")
    text = replace_once(text, SINK_LINE, SPLIT_SINK, "bias_split")
    return rename(text, "bias_split", "ok copy sink")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: tables.Corner
    supply: float
    seed:   int = 0

    @property
    def label(self):
        seed = f"_seed{self.seed}" if self.seed else ""
        return f"{self.corner.name}_{self.supply:g}{seed}"


def header(title, point, kit, cells, bias):
    # Add no mirror banks beside bias_core, because the disabled ring's banks
    # already hold its reference diode and mirror and a second pair would
    # double them.
    corner = point.corner
    lines = [f"* {title} at {corner.name}, {point.supply:g} V"
             + (f", mismatch seed {point.seed}" if point.seed else ""),
             *kit.corner_lines(corner.process, corner.res, corner.cap, bool(point.seed))]
    if point.seed:
        lines.append(f".option seed={point.seed}")
    return [*lines,
            f".temp {corner.temp:g}",
            *(text for name, text in cells.items() if name != "bias_core"),
            bias,
            f"vdd   vdd      0  {point.supply:g}",
            "vss   vss      0  0",
            "vring ring_en  0  0",
            "xring vbn  vbp  ring_en  clk_ring  vdd  vss  ring"]


def enable_source(supply):
    return f"vbias bias_en  0  pwl(0 0 {EN_AT:g} 0 {EN_AT + 1e-10:g} {supply:g})"


def startup_deck(design, point, kit, measures=()):
    cells = netlist.cells(design)
    return "\n".join([
        *header("bias core start-up", point, kit, cells, cells["bias_core"]),
        enable_source(point.supply),
        f"xbias {PORTS}  bias_core",
        ".save v(bias_ok) v(xbias.ok) @n.xbias.xm3.nsg13_lv_pmos[ids] "
        "@n.xbias.xsu.nsg13_lv_pmos[ids]",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "let bias_ok = v(bias_ok)",
        "let ok = v(xbias.ok)",
        "let loop = @n.xbias.xm3.nsg13_lv_pmos[ids]",
        "let kick = @n.xbias.xsu.nsg13_lv_pmos[ids]",
        f"wrdata startup.txt {' '.join(STARTUP_COLUMNS)}",
        *measures,
        ".endc",
        ".end",
    ])


def loop_deck(design, point, kit):
    cells = netlist.cells(design)
    sweep = f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    return "\n".join([
        *header("bias core loop gain", point, kit, cells, probe_core(cells["bias_core"])),
        f"vbias bias_en  0  {point.supply:g}",
        f"xbias {PORTS}  y  yg  bias_probe",
        "vz    yg  y   dc 0  ac 1",
        "iz    0   yg  dc 0  ac 0",
        ".save all @n.xbias.xm3.nsg13_lv_pmos[ids]",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let loop_a = @n.xbias.xm3.nsg13_lv_pmos[ids]",
        "print loop_a",
        sweep,
        "alter vz acmag=0",
        "alter iz acmag=1",
        sweep,

        # Tian's probe, the voltage run and the current run
        "let tv = -ac1.v(y) / ac1.v(yg)",
        "let iv = ac2.vz#branch",
        "let ti = iv / (1 - iv)",
        "let t = (tv * ti - 1) / (tv + ti + 2)",
        "let t_re = real(t)",
        "let t_im = imag(t)",
        "let tv_re = real(tv)",
        "let tv_im = imag(tv)",
        f"wrdata loop.txt {' '.join(LOOP_COLUMNS)}",
        ".endc",
        ".end",
    ])


def step_deck(design, point, kit):
    cells = netlist.cells(design)
    return "\n".join([
        *header("bias core loop step", point, kit, cells, probe_core(cells["bias_core"])),
        f"vbias bias_en  0  {point.supply:g}",
        f"xbias {PORTS}  y  yg  bias_probe",
        f"vz    yg  y   pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-11:g} {STEP_VOLTS:g})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {STEP_STOP:g} 0 10p",
        "let vy = v(y)",
        f"wrdata step.txt {' '.join(STEP_COLUMNS)}",
        ".endc",
        ".end",
    ])


def split_deck(design, point, kit):
    # ok is held low while the start-up drives the loop, then high, so the
    # start-up releases as in the whole core and the loop settles on its own.
    cells = netlist.cells(design)
    half = point.supply / 2
    high = EN_AT + OK_HIGH
    return "\n".join([
        *header("bias core comparator", point, kit, cells, split_core(cells["bias_core"])),
        enable_source(point.supply),
        f"xbias {PORTS}  ok  copy  sink  bias_split",
        f"vcopy copy  0  {half:g}",
        f"vsink sink  0  {half:g}",
        f"vok   ok    0  pwl(0 0 {high:g} 0 {high + 1e-9:g} {point.supply:g})",
        ".save i(vcopy) i(vsink) @n.xbias.xok1.nsg13_lv_pmos[ids] "
        "@n.xbias.xok2.nsg13_lv_nmos[ids]",
        ".control",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"meas tran copy_a find i(vcopy) at={STOP - 1e-9:g}",
        f"meas tran sink_a find i(vsink) at={STOP - 1e-9:g}",
        f"meas tran copy_ids find @n.xbias.xok1.nsg13_lv_pmos[ids] at={STOP - 1e-9:g}",
        f"meas tran sink_ids find @n.xbias.xok2.nsg13_lv_nmos[ids] at={STOP - 1e-9:g}",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StartUp:
    supply:     float
    settled:    float
    release:    float
    overshoot:  float
    rises:      tuple
    falls:      tuple
    ok_level:   float

    @property
    def first_rise(self):
        return self.rises[0] if self.rises else math.inf

    @property
    def margin(self):
        """Time from the start-up's release to the rise of bias_ok."""
        return self.first_rise - self.release

    @property
    def ok_off_rail(self):
        return min(self.ok_level, self.supply - self.ok_level) / self.supply

    def problems(self):
        found = []
        if self.overshoot > OVERSHOOT_MAX:
            found.append(f"loop current overshoots {self.overshoot:.1f} %")
        if len(self.rises) != 1 or self.falls:
            found.append(f"bias_ok rises {len(self.rises)} times and falls "
                         f"{len(self.falls)} times")
        if self.rises and self.margin <= 0:
            found.append(f"bias_ok rises {-self.margin * 1e9:.2f} ns before the start-up "
                         f"releases")
        if self.ok_off_rail > RAIL_SHARE:
            found.append(f"ok settles at {self.ok_level:.3f} V")
        return found


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise LoopError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.mean(value[inside]))


def startup_figures(time, columns, supply, enable_at=EN_AT):
    """Release, overshoot and bias_ok edges of one start-up waveform."""
    end = time[-1]
    if end - enable_at < 4 * SETTLE_SPAN:
        raise LoopError(f"the run ends {(end - enable_at) * 1e9:.0f} ns after bias_en, too "
                        f"soon to settle")
    loop, kick = columns["loop"], columns["kick"]

    # Settled over the last span, and within 1 % of the span before it
    settled = window_mean(time, loop, end - SETTLE_SPAN, end)
    before = window_mean(time, loop, end - 2 * SETTLE_SPAN, end - SETTLE_SPAN)
    if settled <= 0:
        raise LoopError(f"the loop carries {settled:.3g} A at the end, it never started")
    if abs(before / settled - 1) > SETTLE_SHARE:
        raise LoopError(f"the loop current still moves {100 * (before / settled - 1):+.2f} % "
                        f"over the last {2 * SETTLE_SPAN * 1e9:.0f} ns")

    # The start-up is released once its current stays under 1 % of the loop's
    kicking = np.nonzero((kick > RELEASE_SHARE * settled) & (time >= enable_at))[0]
    if not len(kicking):
        raise LoopError("the start-up device never conducts after bias_en")
    last = kicking[-1]
    if last == len(time) - 1:
        raise LoopError("the start-up device still conducts at the end of the run")
    release = float(time[last + 1])

    after = time >= release
    overshoot = 100 * (float(np.max(loop[after])) / settled - 1)

    half = supply / 2
    rises = tuple(float(at) for at in waveform.crossings(time, columns["bias_ok"], half, True))
    falls = tuple(float(at) for at in waveform.crossings(time, columns["bias_ok"], half, False))
    ok_level = window_mean(time, columns["ok"], end - SETTLE_SPAN, end)
    return StartUp(supply, settled, release, overshoot, rises, falls, ok_level)


# ----------------------------------------------------------------------------
# Loop gain figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    dc_gain:   float
    crossover: float
    phase:     float


def checked_gain(freq, gain):
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.shape != gain.shape or len(freq) < 2:
        raise LoopError("loop gain needs two or more points, one gain for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("loop gain frequencies must be positive and rising")
    return freq, gain


def loop_margin(freq, gain):
    """Gain at the lowest frequency, unity-gain frequency and phase margin."""
    freq, gain = checked_gain(freq, gain)
    first = np.degrees(np.angle(gain[0]))
    if abs(first) > 90:
        raise LoopError(f"loop gain has phase {first:.0f} degrees at {freq[0]:g} Hz, the "
                        f"feedback is positive or the break is reversed")
    if abs(gain[0]) <= 1:
        raise LoopError(f"loop gain is {abs(gain[0]):.3g} at {freq[0]:g} Hz, under unity")

    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    where = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if not len(where):
        raise LoopError(f"loop gain stays above unity up to {freq[-1]:g} Hz")

    # Every unity crossing counts, the least margin is the loop's
    margins = []
    for index in where:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + angle, float(np.exp(log_f))))
    phase_margin, crossover = min(margins)
    return Margin(float(abs(gain[0])), crossover, float(phase_margin))


def closed_step(freq, gain, times):
    """Step response of T / (1 + T) from sampled loop gain T.

    s(t) = 2/pi * integral of Re H(w) sin(w t) / w dw, with Re H / w taken as
    linear between the samples and the part below the lowest frequency held
    at its first value.
    """
    freq, gain = checked_gain(freq, gain)
    times = np.asarray(times, float)
    if np.any(times <= 0):
        raise LoopError("step response times must be positive")
    fine = np.exp(np.linspace(np.log(freq[0]), np.log(freq[-1]),
                              int(200 * np.log10(freq[-1] / freq[0])) + 2))
    closed = gain / (1 + gain)
    real = np.interp(np.log(fine), np.log(freq), closed.real)
    omega = 2 * np.pi * fine
    ratio = real / omega

    low, high = omega[:-1], omega[1:]
    slope = (ratio[1:] - ratio[:-1]) / (high - low)
    result = []
    for at in times:
        pieces = (-(ratio[1:] * np.cos(high * at) - ratio[:-1] * np.cos(low * at)) / at
                  + slope * (np.sin(high * at) - np.sin(low * at)) / at ** 2)
        below = real[0] * special.sici(omega[0] * at)[0]
        result.append(2 / np.pi * (below + np.sum(pieces)))
    return np.array(result)


@dataclass(frozen=True)
class Step:
    final:     float
    overshoot: float
    rise:      float


def step_figures(time, value):
    """Final value, overshoot in % and 10 to 90 % rise time of a step from zero."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 4 or time.shape != value.shape:
        raise LoopError("a step needs four or more points")
    final = window_mean(time, value, time[-1] - 0.1 * (time[-1] - time[0]), time[-1])
    if final == 0:
        raise LoopError("the step settles at zero")
    share = value / final
    overshoot = 100 * (float(np.max(share)) - 1)
    ten = waveform.crossings(time, share, 0.1, True)
    ninety = waveform.crossings(time, share, 0.9, True)
    if not len(ten) or not len(ninety):
        raise LoopError("the step never passes 10 and 90 % of its final value")
    return Step(final, overshoot, float(ninety[0] - ten[0]))


# ----------------------------------------------------------------------------
# Comparator figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    copy: float
    sink: float

    @property
    def ratio(self):
        if not self.sink > 0:
            raise LoopError(f"the sink carries {self.sink:.3g} A, it must draw current")
        if self.copy < 0:
            raise LoopError(f"the copy carries {self.copy:.3g} A, against its sense")
        return self.copy / self.sink

    def problems(self):
        if self.ratio < RATIO_MIN:
            return [f"copy over sink is {self.ratio:.2f}"]
        return []


def comparator_figures(found):
    """Copy and sink of the split bench, each by its source and by its device."""
    for name in ("copy_a", "sink_a", "copy_ids", "sink_ids"):
        if name not in found:
            raise LoopError(f"comparator figure {name} missing")
    copy_a, sink_a = found["copy_a"], -found["sink_a"]

    # The two readings of each current must agree, which also checks their sense
    for name, by_source, by_device in (("copy", copy_a, found["copy_ids"]),
                                       ("sink", sink_a, found["sink_ids"])):
        if not math.isclose(by_source, by_device, rel_tol=0.01, abs_tol=1e-12):
            raise LoopError(f"the {name} carries {by_source:.4g} A by its source and "
                            f"{by_device:.4g} A by its device")
    return Comparator(copy_a, sink_a)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(text, folder, label, figures=(), kit=None):
    run = spice.run_folder(folder, label)
    try:
        found = spice.run(text, run, figures, kit)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    return run, found


def read_columns(path, names):
    try:
        return waveform.read(path, ("time",) + tuple(names))
    except waveform.WaveformError as error:
        raise LoopError(str(error)) from None


def startup(design, point, folder, kit):
    run, _ = run_deck(startup_deck(design, point, kit), folder, f"startup_{point.label}",
                      kit=kit)
    columns = read_columns(run / "startup.txt", STARTUP_COLUMNS)
    try:
        return startup_figures(columns["time"], columns, point.supply)
    except LoopError as error:
        raise LoopError(f"{run}: {error}") from None


def loop_columns(path):
    try:
        columns = waveform.read(path, ("frequency",) + LOOP_COLUMNS)
    except waveform.WaveformError as error:
        raise LoopError(str(error)) from None
    return (columns["frequency"], columns["t_re"] + 1j * columns["t_im"],
            columns["tv_re"] + 1j * columns["tv_im"])


def loop_gain(design, point, folder, kit):
    """Frequency, T and the voltage run's ratio, and the loop current at the DC point."""
    run, found = run_deck(loop_deck(design, point, kit), folder, f"loop_{point.label}",
                          ("loop_a",), kit)
    return (*loop_columns(run / "loop.txt"), found["loop_a"])


def margin(design, point, folder, kit):
    freq, gain, _, _ = loop_gain(design, point, folder, kit)
    try:
        return loop_margin(freq, gain)
    except LoopError as error:
        raise LoopError(f"{point.label}: {error}") from None


def step(design, point, folder, kit):
    """Response of v(y) to the probe's voltage step, over the step's height."""
    run, _ = run_deck(step_deck(design, point, kit), folder, f"step_{point.label}", kit=kit)
    columns = read_columns(run / "step.txt", STEP_COLUMNS)
    time, vy = columns["time"], columns["vy"]
    before = window_mean(time, vy, STEP_AT - 5e-9, STEP_AT - 1e-9)
    after = time > STEP_AT
    return time[after] - STEP_AT, -(vy[after] - before) / STEP_VOLTS


def comparator(design, point, folder, kit):
    _, found = run_deck(split_deck(design, point, kit), folder, f"split_{point.label}",
                        ("copy_a", "sink_a", "copy_ids", "sink_ids"), kit)
    return comparator_figures(found)


def points(limits=tables.LIMITS, supplies=SUPPLIES):
    try:
        corners = tables.corners(limits)
    except tables.TableError as error:
        raise LoopError(str(error)) from None
    return [Point(corner, supply) for corner in corners for supply in supplies]


def mismatch_points(limits=tables.LIMITS, seeds=SEEDS, supply=SUPPLIES[1]):
    nominal = next((point for point in points(limits, (supply,))
                    if point.corner.process == "tt" and point.corner.temp == 27), None)
    if nominal is None:
        raise LoopError(f"{limits}: no tt corner at 27 C")
    return [Point(nominal.corner, supply, seed) for seed in seeds]


def run_all(action, design, where, folder=FOLDER, workers=2, kit=None, progress=None):
    """One figure per point, in the order of the points."""
    kit = find_kit() if kit is None else kit
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(action, design, point, folder, kit) for point in where]
        results = []
        for point, future in zip(where, futures):
            results.append(future.result())
            if progress:
                progress(f"{action.__name__}: {point.label}")
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def by_corner(where, results):
    rows = {}
    for point, result in zip(where, results):
        rows.setdefault(point.corner.name, {})[point.supply] = result
    return rows


def margin_table(where, results, command):
    lines = [f"Phase margin of the threshold-referenced loop, made by `{command}`.", "",
             "| Corner  | 1.08 V | 1.2 V | 1.32 V | Least unity-gain frequency |",
             "|---------|--------|-------|--------|----------------------------|"]
    for name, row in by_corner(where, results).items():
        phases = " | ".join(f"{row[supply].phase:5.1f}" for supply in SUPPLIES)
        least = min(entry.crossover for entry in row.values())
        lines.append(f"| {name:7s} | {phases} | {least / 1e6:.1f} MHz |")
    return "\n".join(lines)


def startup_table(where, results, command):
    lines = [f"Start-up from bias_en, made by `{command}`. Times are from bias_en, and the "
             f"overshoot is the loop current's peak after release over its settled value.", "",
             "| Corner  | Supply | Loop current | Release | bias_ok | Margin | Overshoot | "
             "Rises, falls | ok |",
             "|---------|--------|--------------|---------|---------|--------|-----------|"
             "--------------|----|"]
    for point, entry in zip(where, results):
        lines.append(
            f"| {point.corner.name:7s} | {point.supply:4.2f} V | {entry.settled * 1e6:.2f} uA "
            f"| {(entry.release - EN_AT) * 1e9:4.1f} ns "
            f"| {(entry.first_rise - EN_AT) * 1e9:4.1f} ns | {entry.margin * 1e9:4.1f} ns "
            f"| {entry.overshoot:+4.1f} % | {len(entry.rises)}, {len(entry.falls)} "
            f"| {entry.ok_level:.3f} V |")
    return "\n".join(lines)


def comparator_table(where, results, command):
    lines = [f"Copy and sink of the bias_ok comparator, both drains at mid-rail, made by "
             f"`{command}`.", "",
             "| Corner  | Supply | Copy | Sink | Ratio |",
             "|---------|--------|------|------|-------|"]
    for point, entry in zip(where, results):
        lines.append(f"| {point.corner.name:7s} | {point.supply:4.2f} V "
                     f"| {entry.copy * 1e6:.3f} uA | {entry.sink * 1e6:.3f} uA "
                     f"| {entry.ratio:.2f} |")
    return "\n".join(lines)


def mismatch_summary(starts, comparators, command):
    rises = [len(entry.rises) for entry in starts]
    ratios = [entry.ratio for entry in comparators]
    margins = [entry.margin for entry in starts]
    rose = ("exactly once in each" if min(rises) == max(rises) == 1
            else f"{min(rises)} to {max(rises)} times in each")
    return (f"With {len(starts)} mismatch samples at tt, 27 C and 1.2 V (`{command}`) bias_ok "
            f"rose {rose}, "
            f"{min(margins) * 1e9:.1f} ns or more after the start-up released, the overshoot "
            f"was at most {max(entry.overshoot for entry in starts):+.1f} %, and the copy "
            f"carried {min(ratios):.2f} to {max(ratios):.2f} times the sink "
            f"({len(comparators)} samples).")


def failures(where, results):
    found = []
    for point, entry in zip(where, results):
        found += [f"{point.label}: {problem}" for problem in entry.problems()]
    return found


def margin_failures(where, results):
    return [f"{point.label}: phase margin {entry.phase:.1f} degrees"
            for point, entry in zip(where, results) if entry.phase < PHASE_MIN]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    where:       list
    margins:     list
    starts:      list
    comparators: list
    samples:     list
    sample_starts:      list
    sample_comparators: list

    def failures(self):
        return (margin_failures(self.where, self.margins)
                + failures(self.where, self.starts)
                + failures(self.where, self.comparators)
                + failures(self.samples, self.sample_starts)
                + failures(self.samples, self.sample_comparators))

    def report(self, command):
        return "\n\n".join([
            margin_table(self.where, self.margins, command),
            startup_table(self.where, self.starts, command),
            comparator_table(self.where, self.comparators, command),
            mismatch_summary(self.sample_starts, self.sample_comparators, command),
        ])


def check(design, limits=tables.LIMITS, folder=FOLDER, workers=2, seeds=SEEDS, progress=None,
          kit=None):
    kit = find_kit() if kit is None else kit
    where = points(limits)
    samples = mismatch_points(limits, seeds)

    def run(action, at):
        return run_all(action, design, at, folder, workers, kit, progress)

    return Check(where, run(margin, where), run(startup, where), run(comparator, where),
                 samples, run(startup, samples), run(comparator, samples))
