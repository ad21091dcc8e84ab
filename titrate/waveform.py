# ============================================================================
# waveform.py    waveform files and the clock figures read from them
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path, names, repeats=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With repeats, a row at the same time as the row before it is dropped,
    because ngspice can print its last point twice.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: waveform file not found") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, "
                                f"expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds a field that is not a number") \
                from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if repeats:
        data = data[np.concatenate(([True], steps != 0))]
        steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        raise WaveformError(f"{path}: time does not rise at every point")
    return {name: data[:, header.index(name)] for name in names}


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in where:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"no waveform at {at:g} s")
    return float(np.interp(at, time, value))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pulse:
    start: float
    end:   float
    high:  bool

    @property
    def width(self):
        return self.end - self.start


def pulses(time, value, supply):
    """High pulses and the low gaps between them, complete ones only."""
    half = supply / 2
    rises = crossings(time, value, half, True)
    falls = crossings(time, value, half, False)
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    found = []
    for (start, rising), (end, _) in zip(edges, edges[1:]):
        found.append(Pulse(start, end, rising))
    return found


def shortest_pulse(bursts, period):
    """Shortest high pulse or low gap inside a burst, as a share of the period."""
    if period <= 0 or not math.isfinite(period):
        raise WaveformError(f"period {period!r} is not a positive number")
    widths = [pulse.width for burst in bursts for pulse in burst]
    if not widths:
        raise WaveformError("no complete clk_out pulse to measure")
    return 100 * min(widths) / period


def bursts(time, clock, supply, gap):
    """Runs of pulses split where clk_out stays low longer than gap."""
    found, current = [], []
    for pulse in pulses(time, clock, supply):
        if not pulse.high and pulse.width > gap:
            if current:
                found.append(current)
            current = []
            continue
        current.append(pulse)
    if current:
        found.append(current)

    # A burst ends on its last high pulse
    return [burst[:-1] if not burst[-1].high else burst for burst in found if burst]


def edges_while_low(time, clock, ready, supply):
    """Rising clk_out edges while clk_ready is low."""
    half = supply / 2
    return sum(1 for at in crossings(time, clock, half, True)
               if level_at(time, ready, at) < half)


def extra_transitions(time, ready, enable, supply):
    """clk_ready transitions beyond one rise per enable and one fall per disable."""
    half = supply / 2
    starts = list(crossings(time, enable, half, True))
    if not starts:
        raise WaveformError("en never rises")
    bounds = starts + [time[-1] + 1.0]
    rises = crossings(time, ready, half, True)
    falls = crossings(time, ready, half, False)
    extra = 0
    for begin, end in zip(bounds, bounds[1:]):
        count_rise = sum(1 for at in rises if begin <= at < end)
        count_fall = sum(1 for at in falls if begin <= at < end)
        extra += max(0, count_rise - 1) + max(0, count_fall - 1)
    return extra


def slowest_edge(time, clock, supply):
    """Slowest 10 to 90 % rise or fall of clk_out."""
    low, high = 0.1 * supply, 0.9 * supply
    times = []
    for rising in (True, False):
        first = crossings(time, clock, low if rising else high, rising)
        second = crossings(time, clock, high if rising else low, rising)
        for start in first:
            later = second[second >= start]
            if len(later):
                times.append(later[0] - start)
    if not times:
        raise WaveformError("clk_out makes no complete edge")
    return max(times)
