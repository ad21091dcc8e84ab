# ============================================================================
# test_bias_loop.py    loop gain, start-up and bias_ok of the bias core
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from titrate import bias_loop, netlist, tables
from titrate.bias_loop import Comparator, LoopError, Point
from titrate.kit import find_kit

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS  = ROOT / "signoff" / "wakeup_clock.limits.toml"
CASES   = Path(__file__).parent / "cases"
SUPPLY  = 1.2
WORKERS = 2


def design():
    return netlist.load_design(DESIGN)


# ----------------------------------------------------------------------------
# Analytic loops
# ----------------------------------------------------------------------------

FREQ = np.logspace(3, 10, 141)


def two_pole(gain, first, second, freq=FREQ):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    crossing = optimize.brentq(lambda f: abs(two_pole(gain, first, second, f)) - 1,
                               first, 1e12)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def second_pole_for(phase, gain=20.0, first=1e6):
    return optimize.brentq(lambda second: two_pole_margin(gain, first, second) - phase,
                           1e6, 1e11)


def test_phase_margin_of_two_pole_loop():
    second = 40e6
    found = bias_loop.loop_margin(FREQ, two_pole(20, 1e6, second))
    assert found.dc_gain == pytest.approx(20, rel=1e-3)
    assert found.phase == pytest.approx(two_pole_margin(20, 1e6, second), abs=0.3)


@pytest.mark.parametrize("phase, fails", [(59.9, True), (60.1, False)])
def test_phase_margin_just_either_side_of_limit(phase, fails):
    freq = np.logspace(3, 10, 2001)
    gain = two_pole(20, 1e6, second_pole_for(phase), freq)
    found = bias_loop.loop_margin(freq, gain)
    assert found.phase == pytest.approx(phase, abs=0.02)
    point = Point(tables.Corner("tt", "tt", 27.0), SUPPLY)
    assert bool(bias_loop.margin_failures([point], [found])) is fails


def test_positive_feedback_is_refused():
    with pytest.raises(LoopError, match="positive"):
        bias_loop.loop_margin(FREQ, -two_pole(20, 1e6, 40e6))


def test_gain_under_unity_is_refused():
    with pytest.raises(LoopError, match="under unity"):
        bias_loop.loop_margin(FREQ, two_pole(0.5, 1e6, 40e6))


def test_gain_that_never_falls_to_unity_is_refused():
    with pytest.raises(LoopError, match="stays above unity"):
        bias_loop.loop_margin(FREQ[:20], two_pole(20, 1e6, 40e6)[:20])


@pytest.mark.parametrize("freq, gain", [
    (FREQ[::-1], two_pole(20, 1e6, 40e6)),
    (FREQ[:-1], two_pole(20, 1e6, 40e6)),
    (FREQ, np.where(FREQ > 1e6, np.nan, two_pole(20, 1e6, 40e6))),
    (FREQ[:1], two_pole(20, 1e6, 40e6)[:1]),
])
def test_garbled_loop_gain_is_refused(freq, gain):
    with pytest.raises(LoopError):
        bias_loop.loop_margin(freq, gain)


@pytest.mark.parametrize("margins", [(130, 20, 90), (20, 130, 90), (90, 130, 20)])
def test_least_margin_over_several_unity_crossings(margins):
    freq = np.logspace(3, 10, 8)
    magnitude = np.array([10, 10, 0.5, 0.5, 2, 2, 0.5, 0.5])

    # Both points either side of each crossing hold that crossing's phase
    phase = np.array([0, *[margins[0]] * 2, *[margins[1]] * 2, *[margins[2]] * 3]) - 180.0
    phase[0] = 0
    found = bias_loop.loop_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
    assert found.phase == pytest.approx(20)


# ----------------------------------------------------------------------------
# Step response from the loop gain
# ----------------------------------------------------------------------------

def test_step_of_two_pole_loop_matches_second_order_formula():
    gain, first, second = 20, 1e6, 60e6
    natural = 2 * math.pi * math.sqrt(first * second * (1 + gain))
    damping = 2 * math.pi * (first + second) / (2 * natural)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))

    times = np.linspace(0.02e-9, 200e-9, 4000)
    found = bias_loop.step_figures(times, bias_loop.closed_step(FREQ, two_pole(gain, first,
                                                                               second), times))
    assert found.final == pytest.approx(gain / (1 + gain), rel=2e-3)
    assert found.overshoot == pytest.approx(expected, abs=0.3)


def test_step_of_one_pole_loop_rises_in_2_2_time_constants():
    gain, first = 20, 1e6
    times = np.linspace(0.02e-9, 200e-9, 4000)
    found = bias_loop.step_figures(times, bias_loop.closed_step(FREQ, two_pole(gain, first, 1e14),
                                                                times))
    constant = 1 / (2 * math.pi * first * (1 + gain))
    assert found.rise == pytest.approx(math.log(9) * constant, rel=0.02)
    assert found.overshoot < 0.2


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1, 1]),
    ([0, 1, 2, 3, 4], [0, 0.5, 0.5, 0.5, 1.0][:4]),
    (np.linspace(0, 10, 50), np.zeros(50)),
    (np.linspace(0, 10, 50), np.full(50, 0.5)),
])
def test_garbled_step_is_refused(time, value):
    with pytest.raises(LoopError):
        bias_loop.step_figures(time, value)


# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------

def start_up(overshoot=0.0, release=40e-9, rises=(50e-9,), falls=(), ok_level=1.2,
             kick_end=None, settle=1.0, supply=SUPPLY):
    time = np.arange(0, 400e-9 + 1e-12, 0.1e-9)
    settled = 1e-6
    kick = np.where((time >= bias_loop.EN_AT) & (time < release), 5e-6, 1e-12)
    if kick_end is not None:
        kick[time >= kick_end] = 5e-6

    # The loop current peaks just after release and decays onto its settled value
    loop = np.where(time < release, 3e-6 * (time > bias_loop.EN_AT), settled)
    bump = overshoot / 100 * settled * np.exp(-((time - release - 20e-9) / 5e-9) ** 2)
    loop = loop + np.where(time >= release, bump, 0)
    # A drift over the last 100 ns moves the last 50 ns by half of it
    loop = loop * (1 + np.clip((time - 300e-9) / 100e-9, 0, 1) * (settle - 1))

    edges = sorted([(at, supply) for at in rises] + [(at, 0.0) for at in falls])
    bias_ok = np.zeros_like(time)
    for at, level in edges:
        bias_ok[time >= at] = level
    ok = np.where(time > 60e-9, ok_level, 0.0)
    return time, {"loop": loop, "kick": kick, "bias_ok": bias_ok, "ok": ok}


def figures(**case):
    time, columns = start_up(**case)
    return bias_loop.startup_figures(time, columns, SUPPLY)


def test_clean_start_up_has_no_problem():
    found = figures()
    assert found.problems() == []
    assert found.release == pytest.approx(40e-9, abs=0.2e-9)
    assert found.margin == pytest.approx(10e-9, abs=0.3e-9)
    assert found.settled == pytest.approx(1e-6)


@pytest.mark.parametrize("overshoot, fails", [(9.9, False), (10.1, True)])
def test_overshoot_just_either_side_of_limit(overshoot, fails):
    found = figures(overshoot=overshoot)
    assert found.overshoot == pytest.approx(overshoot, abs=0.01)
    assert bool(found.problems()) is fails


def test_overshoot_before_release_does_not_count():
    # 3 uA flows while the start-up drives the loop, three times the settled value
    assert figures().overshoot < 0.01


def test_second_rise_fails():
    found = figures(rises=(50e-9, 80e-9), falls=(70e-9,))
    assert len(found.rises) == 2 and len(found.falls) == 1
    assert any("rises 2 times" in problem for problem in found.problems())


def test_rise_before_release_fails():
    found = figures(rises=(35e-9,))
    assert found.margin < 0
    assert any("before the start-up releases" in problem for problem in found.problems())


def test_no_rise_fails():
    assert any("rises 0 times" in problem for problem in figures(rises=()).problems())


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True), (0.901, False),
                                          (0.899, True)])
def test_ok_level_just_either_side_of_ten_percent(share, fails):
    found = figures(ok_level=share * SUPPLY)
    assert bool(found.problems()) is fails


def test_loop_just_settled_is_read():
    assert figures(settle=1.019).problems() == []


def test_unsettled_loop_is_refused():
    with pytest.raises(LoopError, match="still moves"):
        figures(settle=1.021)


def test_start_up_that_never_releases_is_refused():
    with pytest.raises(LoopError, match="still conducts"):
        figures(kick_end=390e-9)


def test_start_up_that_never_conducts_is_refused():
    with pytest.raises(LoopError, match="never conducts"):
        figures(release=bias_loop.EN_AT)


def test_short_run_is_refused():
    time, columns = start_up()
    short = time < 150e-9
    with pytest.raises(LoopError, match="too soon"):
        bias_loop.startup_figures(time[short], {key: value[short] for key, value
                                                in columns.items()}, SUPPLY)


@pytest.mark.parametrize("name", ["waves_missing_column.txt", "waves_garbled.txt",
                                  "waves_short_row.txt", "no_such_file.txt"])
def test_bad_waveform_file_is_refused(name):
    with pytest.raises(LoopError):
        bias_loop.read_columns(CASES / name, bias_loop.STARTUP_COLUMNS)


def test_empty_waveform_file_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(LoopError, match="empty"):
        bias_loop.read_columns(tmp_path / "empty.txt", bias_loop.STARTUP_COLUMNS)


# ----------------------------------------------------------------------------
# Comparator figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("copy, fails", [(1.99e-6, True), (2.01e-6, False), (0.0, True)])
def test_ratio_just_either_side_of_two_and_stuck(copy, fails):
    assert bool(Comparator(copy, 1e-6).problems()) is fails


@pytest.mark.parametrize("copy, sink", [(1e-6, 0.0), (1e-6, -1e-7), (-1e-7, 1e-7)])
def test_currents_against_their_sense_are_refused(copy, sink):
    with pytest.raises(LoopError):
        Comparator(copy, sink).ratio


def test_comparator_readings_must_agree():
    good = {"copy_a": 1e-6, "sink_a": -1e-7, "copy_ids": 1e-6, "sink_ids": 1e-7}
    assert bias_loop.comparator_figures(good).ratio == pytest.approx(10)
    for key, value in (("sink_a", 1e-7), ("copy_ids", 2e-6)):
        with pytest.raises(LoopError):
            bias_loop.comparator_figures({**good, key: value})
    with pytest.raises(LoopError, match="missing"):
        bias_loop.comparator_figures({key: good[key] for key in good if key != "sink_ids"})


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_points(names, supplies=bias_loop.SUPPLIES):
    return [Point(tables.Corner(name, "tt", 27.0), supply) for name in names
            for supply in supplies]


@pytest.mark.parametrize("order", [(5e6, 9e6, 7e6), (9e6, 7e6, 5e6)])
def test_margin_table_gives_least_unity_gain_frequency(order):
    where = corner_points(["tt"])
    margins = [bias_loop.Margin(20, crossover, 70) for crossover in order]
    assert "| 5.0 MHz |" in bias_loop.margin_table(where, margins, "cmd")


@pytest.mark.parametrize("ratios, reverse", [((3.0, 9.0), False), ((9.0, 3.0), True)])
def test_mismatch_summary_gives_least_and_greatest(ratios, reverse):
    early, late = figures(overshoot=4.0), figures(overshoot=1.0, rises=(60e-9,))
    starts = [late, early] if reverse else [early, late]
    comparators = [Comparator(ratio * 1e-7, 1e-7) for ratio in ratios]
    text = bias_loop.mismatch_summary(starts, comparators, "cmd")
    assert "3.00 to 9.00 times" in text
    assert early.margin < late.margin
    assert f"{early.margin * 1e9:.1f} ns or more" in text
    assert "at most +4.0 %" in text


# ----------------------------------------------------------------------------
# Bias core variants
# ----------------------------------------------------------------------------

def test_probe_breaks_only_the_follower_gate():
    core = netlist.bias_core(design())
    probe = bias_loop.probe_core(core)
    changed = [(old, new) for old, new in zip(core.splitlines(), probe.splitlines())
               if old != new]
    assert [new.split()[:3] for _, new in changed[1:-1]] == [["xm2", "pg", "yg"]]
    assert changed[0][1].endswith(" y yg")


def test_split_moves_only_the_copy_and_sink_drains():
    core = netlist.bias_core(design())
    split = bias_loop.split_core(core)
    changed = [new.split()[:2] for old, new in zip(core.splitlines(), split.splitlines())
               if old != new]
    assert changed[1:-1] == [["xok1", "copy"], ["xok2", "sink"]]


DECKS = (bias_loop.startup_deck, bias_loop.loop_deck, bias_loop.step_deck,
         bias_loop.split_deck)


# The bias core holds no reference devices, and the ring's banks hold them
# once, so every bench has the diode, the mirror input and the pmos diode of
# the design file once each.
@pytest.mark.parametrize("build", DECKS, ids=[build.__name__ for build in DECKS])
def test_bench_holds_the_reference_devices_once(build):
    point = Point(tables.Corner("tt", "tt", 27.0), SUPPLY)
    lines = [line.split() for line in build(design(), point, find_kit()).splitlines()
             if line.startswith("x")]
    instances = [words[-1] for words in lines]
    assert (instances.count("ring"), instances.count("nmos_bank"),
            instances.count("pmos_bank")) == (1, 1, 1)
    bias = netlist.bias_sizes(design())
    for prefix, device in (("xdn", "diode"), ("xmm", "mirror_nmos"), ("xdp", "mirror_pmos")):
        found = [words for words in lines if words[0].startswith(prefix)]
        assert len(found) == bias[device]["units"] == 2, prefix


def test_variant_of_a_changed_core_is_refused():
    core = netlist.bias_core(design()).replace("xm2   pg    y     x", "xm2   pg    x     x")
    with pytest.raises(LoopError, match="bias_probe"):
        bias_loop.probe_core(core)


# ----------------------------------------------------------------------------
# Schematic at every corner and supply
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def where():
    return bias_loop.points(LIMITS)


@pytest.fixture(scope="module")
def samples():
    return bias_loop.mismatch_points(LIMITS)


def run_every(action, at, tmp_path_factory):
    folder = tmp_path_factory.mktemp(action.__name__)
    return bias_loop.run_all(action, design(), at, folder, WORKERS)


@pytest.mark.ngspice
def test_phase_margin_at_every_corner_and_supply(where, tmp_path_factory):
    margins = run_every(bias_loop.margin, where, tmp_path_factory)
    assert len(margins) == 21
    assert bias_loop.margin_failures(where, margins) == []


@pytest.mark.ngspice
def test_start_up_at_every_corner_and_supply(where, tmp_path_factory):
    starts = run_every(bias_loop.startup, where, tmp_path_factory)
    assert bias_loop.failures(where, starts) == []
    assert all(len(entry.rises) == 1 for entry in starts)


@pytest.mark.ngspice
def test_comparator_ratio_at_every_corner_and_supply(where, tmp_path_factory):
    comparators = run_every(bias_loop.comparator, where, tmp_path_factory)
    assert bias_loop.failures(where, comparators) == []
    worst = min(entry.ratio for entry in comparators)
    assert worst >= bias_loop.RATIO_MIN


@pytest.mark.ngspice
def test_start_up_in_mismatch_samples(samples, tmp_path_factory):
    starts = run_every(bias_loop.startup, samples, tmp_path_factory)
    assert len(starts) == 40
    assert bias_loop.failures(samples, starts) == []


@pytest.mark.ngspice
def test_comparator_ratio_in_mismatch_samples(samples, tmp_path_factory):
    comparators = run_every(bias_loop.comparator, samples, tmp_path_factory)
    assert len(comparators) == 40
    assert bias_loop.failures(samples, comparators) == []


@pytest.mark.ngspice
def test_mismatch_samples_differ_and_repeat(samples, tmp_path):
    kit = find_kit()
    first = bias_loop.comparator(design(), samples[0], tmp_path / "a", kit)
    again = bias_loop.comparator(design(), samples[0], tmp_path / "b", kit)
    other = bias_loop.comparator(design(), samples[1], tmp_path / "c", kit)
    assert first == again
    assert first.copy != other.copy and first.sink != other.sink


# ----------------------------------------------------------------------------
# Loop gain against a transient step
# ----------------------------------------------------------------------------

def nominal(where):
    return next(point for point in where if point.corner.name == "tt"
                and point.supply == SUPPLY)


@pytest.mark.ngspice
def test_probe_keeps_the_dc_point(where, tmp_path):
    kit = find_kit()
    point = nominal(where)
    *_, probed = bias_loop.loop_gain(design(), point, tmp_path, kit)
    whole = bias_loop.startup(design(), point, tmp_path, kit)
    assert probed == pytest.approx(whole.settled, rel=2e-3)


@pytest.mark.ngspice
def test_loop_gain_predicts_the_transient_step(where, tmp_path):
    kit = find_kit()
    point = nominal(where)
    freq, gain, _, _ = bias_loop.loop_gain(design(), point, tmp_path, kit)
    time, value = bias_loop.step(design(), point, tmp_path, kit)
    measured = bias_loop.step_figures(time, value)

    times = np.linspace(0.05e-9, time[-1], 3000)
    predicted = bias_loop.step_figures(times, bias_loop.closed_step(freq, gain, times))
    assert predicted.final == pytest.approx(measured.final, rel=0.01)
    assert predicted.overshoot == pytest.approx(measured.overshoot, abs=1.0)
    assert predicted.rise == pytest.approx(measured.rise, rel=0.15)


@pytest.mark.ngspice
def test_start_up_figures_match_ngspice_measures(where, tmp_path):
    kit = find_kit()
    point = nominal(where)
    found = bias_loop.startup(design(), point, tmp_path, kit)
    half, end = SUPPLY / 2, bias_loop.STOP
    measures = [
        f"meas tran loop_end avg loop from={end - bias_loop.SETTLE_SPAN:g} to={end:g}",
        f"meas tran kick_off when kick={bias_loop.RELEASE_SHARE * found.settled:g} fall=last",
        f"meas tran loop_peak max loop from={found.release:g} to={end:g}",
        f"meas tran ok_rise when bias_ok={half:g} rise=1",
    ]
    deck = bias_loop.startup_deck(design(), point, kit, measures)
    _, measured = bias_loop.run_deck(deck, tmp_path, "measures",
                                     ("loop_end", "kick_off", "loop_peak", "ok_rise"), kit)

    assert found.settled == pytest.approx(measured["loop_end"], rel=1e-3)
    assert found.release == pytest.approx(measured["kick_off"], abs=bias_loop.STEP)
    assert found.overshoot == pytest.approx(100 * (measured["loop_peak"] / measured["loop_end"]
                                                   - 1), abs=0.05)
    assert found.first_rise == pytest.approx(measured["ok_rise"], abs=10e-12)
