# ============================================================================
# post.py    figures of the sign-off benches that .meas cannot give
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from titrate import waveform

RUN_WAVES   = "run_waves.txt"
RUN_COLUMNS = ("time", "v(clk_out)", "v(vdd)", "v(clk_ready)")
PERIODS     = 8
REGULAR     = 1.5


class PostError(Exception):
    pass


def run_window(time, clock, supply, periods=PERIODS):
    """First and last rising edge of clk_out around the measured periods."""
    rises = waveform.crossings(time, clock, supply / 2, True)
    if len(rises) < periods + 1:
        raise PostError(f"clk_out rises {len(rises)} times, {periods + 1} are needed")
    return float(rises[0]), float(rises[periods])


def edge_ns(time, clock, supply, periods=PERIODS):
    """Slowest 10 to 90 % edge of clk_out over the measured periods, in ns."""
    first, last = run_window(time, clock, supply, periods)
    period = (last - first) / periods
    inside = (time >= first - period / 2) & (time <= last + period / 4)
    try:
        return 1e9 * waveform.slowest_edge(time[inside], clock[inside], supply)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


def shortest_pulse_pct(time, clock, supply, period):
    """Shortest clk_out pulse inside a burst, as a share of period."""
    try:
        groups = waveform.bursts(time, clock, supply, REGULAR * period)
        return waveform.shortest_pulse(groups, period)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


def run_min_pulse_pct(time, clock, supply, periods=PERIODS):
    """Shortest clk_out pulse over the whole bench, over the mean measured period."""
    first, last = run_window(time, clock, supply, periods)
    return shortest_pulse_pct(time, clock, supply, (last - first) / periods)


def read_waves(folder, name, columns):
    """Columns of one bench's waveform file and the supply that they were run at."""
    path = Path(folder) / name
    try:
        waves = waveform.read(path, columns, repeats=True)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None
    supply = float(np.median(waves["v(vdd)"]))
    if supply <= 0:
        raise PostError(f"{path}: the supply reads {supply:g} V")
    return waves, supply


def run_figures(folder):
    waves, supply = read_waves(folder, RUN_WAVES, RUN_COLUMNS)
    time, clock = waves["time"], waves["v(clk_out)"]
    return {
        "edge_ns":       edge_ns(time, clock, supply),
        "early_edges":   waveform.edges_while_low(time, clock, waves["v(clk_ready)"], supply),
        "min_pulse_pct": run_min_pulse_pct(time, clock, supply),
    }


# ----------------------------------------------------------------------------
# Modes bench
# ----------------------------------------------------------------------------

MODES_WAVES   = "modes_waves.txt"
MODES_COLUMNS = ("time", "v(clk_out)", "v(vdd)", "v(en_a)", "v(clk_ready)", "v(ring_en)",
                 "v(clk_ring)")
HELD          = 1e-6
STOP_WAIT     = 50e-9
COUNT         = 16
CLOCK_TO_Q    = 3e-9


def segments(time, enable, supply):
    """(rise, fall) of every enable, fall None for one still high at the end."""
    half = supply / 2
    rises = waveform.crossings(time, enable, half, True)
    falls = waveform.crossings(time, enable, half, False)
    if not len(rises):
        raise PostError("en never rises")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((float(rise), float(later[0]) if len(later) else None))
    return found


def ready_us(time, enable, ready, supply, held=HELD):
    """Largest en-to-clk_ready time over the enables held for held or longer."""
    rises = waveform.crossings(time, ready, supply / 2, True)
    found = []
    for rise, fall in segments(time, enable, supply):
        end = time[-1] if fall is None else fall
        if end - rise < held:
            continue
        inside = rises[(rises > rise) & (rises < end)]
        if not len(inside):
            raise PostError(f"the enable at {rise * 1e9:.1f} ns, held {(end - rise) * 1e6:.2f} us, "
                            f"never raises clk_ready")
        found.append(inside[0] - rise)
    if not found:
        raise PostError(f"no enable is held for {held * 1e6:g} us")
    return 1e6 * max(found)


def late_ready(at, starts, stops, ring_rises, clock_rises, window):
    """Whether a rise of clk_ready at a time en is low may follow en's fall.

    en must have fallen after the 16th rising edge of clk_ring of its own
    enable, counted from the last rise of ring_en, and clk_ready must rise
    within window of that fall.
    """
    before = stops[stops < at]
    if not len(before):
        return False
    fall = before[-1]
    start = starts[starts < fall]
    if not len(start):
        return False
    ring = ring_rises[(ring_rises > start[-1]) & (ring_rises < fall)]
    if not len(ring):
        return False
    edges = np.sum((clock_rises > ring[-1]) & (clock_rises < fall))
    return bool(edges >= COUNT and at - fall <= window)


def ready_glitches(time, enable, ready, ring, clock, supply):
    """clk_ready edges that depart from one rise an enable and one fall a stop.

    clk_ready must alternate, starting with a rise. A rise counts as a
    departure when the same enable has risen it before, or when en is low,
    unless en fell after the 16th edge and the rise comes within half a
    ring period and the controller's clock-to-output time of that fall. A
    fall counts when en has not fallen since the rise before it, save after
    such a late rise, and a clk_ready still high at the end counts once.
    """
    half = supply / 2
    starts = np.array([rise for rise, _ in segments(time, enable, supply)])
    stops = waveform.crossings(time, enable, half, False)
    ring_rises = waveform.crossings(time, ring, half, True)
    clock_rises = waveform.crossings(time, clock, half, True)
    window = mean_period(time, clock, supply, "clk_ring") / 2 + CLOCK_TO_Q
    edges = sorted([(float(at), True) for at in waveform.crossings(time, ready, half, True)]
                   + [(float(at), False) for at in waveform.crossings(time, ready, half, False)])
    count, high, risen_at, late, risen_by = 0, False, None, False, set()
    for at, rising in edges:
        if rising == high:
            count += 1
        if rising:
            owner = int(np.sum(starts < at))
            low = waveform.level_at(time, enable, at) < half
            late = low and late_ready(at, starts, stops, ring_rises, clock_rises, window)
            if owner in risen_by or (low and not late):
                count += 1
            risen_by.add(owner)
            risen_at = at
        elif risen_at is not None and not late \
                and not np.any((stops > risen_at) & (stops < at)):
            count += 1
        high = rising
    if ready[-1] > half:
        count += 1
    return count


def mean_period(time, clock, supply, name="clk_out"):
    rises = waveform.crossings(time, clock, supply / 2, True)
    if len(rises) < 3:
        raise PostError(f"{name} rises {len(rises)} times, too few for a period")
    steps = np.diff(rises)
    regular = steps[steps < REGULAR * np.median(steps)]
    return float(np.mean(regular))


def min_pulse_pct(time, clock, supply):
    return shortest_pulse_pct(time, clock, supply, mean_period(time, clock, supply))


def stop_v(time, clock, ring, supply, wait=STOP_WAIT):
    """Highest clk_out level a wait after each fall of ring_en."""
    stops = waveform.crossings(time, ring, supply / 2, False)
    if not len(stops):
        raise PostError("ring_en never falls, so no stop completes")
    try:
        return max(waveform.level_at(time, clock, at + wait) for at in stops)
    except waveform.WaveformError as error:
        raise PostError(f"a stop ends too late to read, {error}") from None


def modes_figures(folder):
    waves, supply = read_waves(folder, MODES_WAVES, MODES_COLUMNS)
    time, clock = waves["time"], waves["v(clk_out)"]
    enable, ready = waves["v(en_a)"], waves["v(clk_ready)"]
    ring, ring_clock = waves["v(ring_en)"], waves["v(clk_ring)"]
    return {
        "ready_us":       ready_us(time, enable, ready, supply),
        "ready_glitches": ready_glitches(time, enable, ready, ring, ring_clock, supply),
        "min_pulse_pct":  min_pulse_pct(time, clock, supply),
        "stop_v":         stop_v(time, clock, ring, supply),
        "early_edges":    waveform.edges_while_low(time, clock, ready, supply),
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

BENCHES = {"run": run_figures, "modes": modes_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python -m titrate.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = BENCHES[argv[0]](folder)
    except PostError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
