# ============================================================================
# test_waveform.py    clock figures on made-up waveforms
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from titrate import waveform
from titrate.waveform import WaveformError

CASES  = Path(__file__).resolve().parent / "cases"
VDD    = 1.2
PERIOD = 25e-9
EDGE   = 0.1e-9


def clock(highs, start=0.0, stop=None, edge=EDGE):
    """Piecewise-linear clock from (rise, fall) pairs."""
    time, value = [start], [0.0]
    for rise, fall in highs:
        time += [rise, rise + edge, fall, fall + edge]
        value += [0.0, VDD, VDD, 0.0]
    end = stop if stop is not None else time[-1] + PERIOD
    time.append(end)
    value.append(0.0)
    return np.array(time), np.array(value)


def steady(count, first=10e-9, high=12.5e-9):
    return [(first + k * PERIOD, first + k * PERIOD + high) for k in range(count)]


# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------

def test_steady_clock_is_half_the_period():
    time, value = clock(steady(6))
    groups = waveform.bursts(time, value, VDD, 1.5 * PERIOD)
    assert waveform.shortest_pulse(groups, PERIOD) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("short_first", [True, False])
def test_shortest_pulse_in_both_orders(short_first):
    pulses = steady(4)
    runt = (pulses[1][0], pulses[1][0] + 0.39 * PERIOD)
    if short_first:
        pulses[1] = runt
    else:
        pulses[2] = (pulses[2][0], pulses[2][0] + 0.39 * PERIOD)
    time, value = clock(pulses)
    groups = waveform.bursts(time, value, VDD, 1.5 * PERIOD)
    assert waveform.shortest_pulse(groups, PERIOD) == pytest.approx(39.0, abs=0.1)


@pytest.mark.parametrize("share, passes", [(0.401, True), (0.399, False)])
def test_pulse_just_inside_and_past_the_limit(share, passes):
    pulses = steady(4)
    pulses[2] = (pulses[2][0], pulses[2][0] + share * PERIOD)
    time, value = clock(pulses)
    groups = waveform.bursts(time, value, VDD, 1.5 * PERIOD)
    assert bool(waveform.shortest_pulse(groups, PERIOD) >= 40.0) is passes


def test_gap_between_bursts_is_not_a_pulse():
    time, value = clock(steady(3) + steady(3, first=400e-9))
    groups = waveform.bursts(time, value, VDD, 1.5 * PERIOD)
    assert len(groups) == 2
    assert waveform.shortest_pulse(groups, PERIOD) == pytest.approx(50.0, abs=0.1)


def test_no_pulse_fails():
    time, value = clock([])
    with pytest.raises(WaveformError):
        waveform.shortest_pulse(waveform.bursts(time, value, VDD, 1.5 * PERIOD), PERIOD)


# ----------------------------------------------------------------------------
# Edges, ready and stop level
# ----------------------------------------------------------------------------

def test_edges_while_ready_low_are_counted():
    time, value = clock(steady(4))
    ready = np.where(time > 40e-9, VDD, 0.0)
    assert waveform.edges_while_low(time, value, ready, VDD) == 2
    assert waveform.edges_while_low(time, value, np.full_like(time, VDD), VDD) == 0


def test_extra_ready_transitions():
    time = np.linspace(0, 1e-6, 10001)
    enable = np.where((time > 10e-9) & (time < 500e-9), VDD, 0.0)
    ready = np.where((time > 200e-9) & (time < 520e-9), VDD, 0.0)
    assert waveform.extra_transitions(time, ready, enable, VDD) == 0
    glitch = ready.copy()
    glitch[(time > 300e-9) & (time < 301e-9)] = 0.0
    assert waveform.extra_transitions(time, glitch, enable, VDD) == 2


@pytest.mark.parametrize("rise, fall, slowest", [(0.9e-9, 0.3e-9, 0.9e-9), (0.3e-9, 1.1e-9, 1.1e-9)])
def test_slowest_edge_in_both_orders(rise, fall, slowest):
    time = np.array([0, 10e-9, 10e-9 + rise / 0.8, 20e-9, 20e-9 + fall / 0.8, 30e-9])
    value = np.array([0, 0, VDD, VDD, 0, 0])
    assert waveform.slowest_edge(time, value, VDD) == pytest.approx(slowest, rel=1e-6)


@pytest.mark.parametrize("edge, passes", [(0.99e-9, True), (1.01e-9, False)])
def test_edge_just_inside_and_past_the_limit(edge, passes):
    time, value = clock(steady(2), edge=edge / 0.8)
    assert bool(waveform.slowest_edge(time, value, VDD) <= 1e-9) is passes


def test_level_outside_the_run_fails():
    time, value = clock(steady(2))
    with pytest.raises(WaveformError):
        waveform.level_at(time, value, time[-1] + 1e-9)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("waves_garbled.txt", "not a number"),
    ("waves_missing_column.txt", "no column v(clk_ready_a)"),
    ("waves_short_row.txt", "has 2 fields"),
    ("waves_absent.txt", "not found"),
])
def test_bad_waveform_file_fails(case, words):
    with pytest.raises(WaveformError) as error:
        waveform.read(CASES / case, ("time", "v(clk_out)", "v(clk_ready_a)"))
    assert words in str(error.value)


def test_waveform_file_reads(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1.2\n")
    found = waveform.read(path, ("time", "v(a)"))
    assert list(found["v(a)"]) == [0.0, 1.2]


# ----------------------------------------------------------------------------
# Repeated last point
# ----------------------------------------------------------------------------

def write_rows(path, times):
    lines = [" time  v(a)"] + [f"{at:.7e} {index:.3e}" for index, at in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def test_repeated_time_is_dropped_only_when_asked(tmp_path):
    write_rows(tmp_path / "w.txt", [0.0, 1e-9, 2e-9, 3.15e-6, 3.15e-6])
    with pytest.raises(WaveformError, match="does not rise"):
        waveform.read(tmp_path / "w.txt", ("time", "v(a)"))
    found = waveform.read(tmp_path / "w.txt", ("time", "v(a)"), repeats=True)
    assert list(found["time"]) == [0.0, 1e-9, 2e-9, 3.15e-6]
    assert found["v(a)"][-1] == 3.0


def test_falling_time_fails_even_with_repeats(tmp_path):
    write_rows(tmp_path / "w.txt", [0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(WaveformError, match="does not rise"):
        waveform.read(tmp_path / "w.txt", ("time", "v(a)"), repeats=True)
