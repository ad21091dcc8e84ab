# ============================================================================
# post.py    figures of the sign-off benches that .meas cannot give
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from titrate import waveform

RUN_WAVES   = "run_waves.txt"
RUN_COLUMNS = ("time", "v(clk_out)", "v(vdd)")
PERIODS     = 8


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
    return {"edge_ns": edge_ns(waves["time"], waves["v(clk_out)"], supply)}


# ----------------------------------------------------------------------------
# Modes bench
# ----------------------------------------------------------------------------

MODES_WAVES   = "modes_waves.txt"
MODES_COLUMNS = ("time", "v(clk_out)", "v(vdd)", "v(en_a)", "v(clk_ready)", "v(ring_en)")
HELD          = 1e-6
STOP_WAIT     = 50e-9
REGULAR       = 1.5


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


def ready_glitches(time, enable, ready, supply):
    """clk_ready edges that depart from one rise an enable and one fall a stop.

    clk_ready must alternate, starting with a rise. A rise counts as a
    departure when en is low or when the same enable has risen it before, a
    fall when en has not fallen since the rise before it, and a clk_ready
    still high at the end counts once.
    """
    half = supply / 2
    starts = np.array([rise for rise, _ in segments(time, enable, supply)])
    stops = waveform.crossings(time, enable, half, False)
    edges = sorted([(float(at), True) for at in waveform.crossings(time, ready, half, True)]
                   + [(float(at), False) for at in waveform.crossings(time, ready, half, False)])
    count, high, risen_at, risen_by = 0, False, None, set()
    for at, rising in edges:
        if rising == high:
            count += 1
        if rising:
            owner = int(np.sum(starts < at))
            if waveform.level_at(time, enable, at) < half or owner in risen_by:
                count += 1
            risen_by.add(owner)
            risen_at = at
        elif risen_at is not None and not np.any((stops > risen_at) & (stops < at)):
            count += 1
        high = rising
    if ready[-1] > half:
        count += 1
    return count


def mean_period(time, clock, supply):
    rises = waveform.crossings(time, clock, supply / 2, True)
    if len(rises) < 3:
        raise PostError(f"clk_out rises {len(rises)} times, too few for a period")
    steps = np.diff(rises)
    regular = steps[steps < REGULAR * np.median(steps)]
    return float(np.mean(regular))


def min_pulse_pct(time, clock, supply):
    period = mean_period(time, clock, supply)
    try:
        groups = waveform.bursts(time, clock, supply, REGULAR * period)
        return waveform.shortest_pulse(groups, period)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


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
    return {
        "ready_us":       ready_us(time, enable, ready, supply),
        "ready_glitches": ready_glitches(time, enable, ready, supply),
        "min_pulse_pct":  min_pulse_pct(time, clock, supply),
        "stop_v":         stop_v(time, clock, waves["v(ring_en)"], supply),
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
