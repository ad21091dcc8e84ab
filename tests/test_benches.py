# ============================================================================
# test_benches.py    the macro's sign-off benches and their post script
# ============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from titrate import benches, netlist, post, sleep_budget, tables, waveform
from titrate.kit import find_kit

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS  = ROOT / "signoff" / "wakeup_clock.limits.toml"
CASES   = Path(__file__).parent / "cases"
FAULTS  = Path(__file__).parent / "faults"
SUPPLY  = 1.2
STEP    = "tran 50p 1150n 0 100p"
SPEC    = ROOT / "build" / "signoff" / "wakeup_clock" / "spec"


def design():
    return netlist.load_design(DESIGN)


def corner(name):
    for entry in tables.corners(LIMITS):
        if entry.name == name:
            return entry
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------------

def clock(rises=None, falls=None, highs=None, count=12, period=20e-9, start=50e-9,
          supply=SUPPLY, step=10e-12):
    """A trapezoid clock whose edges take the given ramp times, 0.3 and 0.5 ns by default.

    highs gives each high pulse's width at half the supply, half the period by default.
    """
    rises = rises or [0.3e-9] * count
    falls = falls or [0.5e-9] * count
    highs = highs or [period / 2] * count
    time = np.arange(0, start + (count + 1) * period, step)
    value = np.zeros_like(time)
    for index in range(count):
        edge = start + index * period
        fall = edge + rises[index] / 2 + highs[index] - falls[index] / 2
        up = np.clip((time - edge) / rises[index], 0, 1)
        down = np.clip((time - fall) / falls[index], 0, 1)
        value = np.maximum(value, np.where(time >= edge, up - down, 0))
    return time, supply * np.clip(value, 0, 1)


def test_edge_is_slowest_of_default_clock():
    time, value = clock()
    assert post.edge_ns(time, value, SUPPLY) == pytest.approx(0.8 * 0.5, rel=0.02)


@pytest.mark.parametrize("slow", [2, 6])
def test_slow_rise_is_found_wherever_it_lies(slow):
    rises = [0.3e-9] * 12
    rises[slow] = 0.9e-9
    time, value = clock(rises=rises)
    assert post.edge_ns(time, value, SUPPLY) == pytest.approx(0.8 * 0.9, rel=0.02)


@pytest.mark.parametrize("slow", [1, 7])
def test_slow_fall_is_found_wherever_it_lies(slow):
    falls = [0.5e-9] * 12
    falls[slow] = 0.95e-9
    time, value = clock(falls=falls)
    assert post.edge_ns(time, value, SUPPLY) == pytest.approx(0.8 * 0.95, rel=0.02)


def test_edges_after_the_eight_periods_do_not_count():
    # The ninth fall and everything after it lie outside the measured periods
    falls = [0.5e-9] * 12
    falls[8] = falls[10] = 2e-9
    time, value = clock(falls=falls)
    assert post.edge_ns(time, value, SUPPLY) == pytest.approx(0.4, rel=0.02)


def test_too_few_periods_fail():
    time, value = clock(count=8)
    with pytest.raises(post.PostError, match="rises 8 times"):
        post.edge_ns(time, value, SUPPLY)


@pytest.mark.parametrize("index, high", [(2, 7.5e-9), (10, 7.5e-9), (5, 12.5e-9)])
def test_short_run_pulse_is_found_wherever_it_lies(index, high):
    # The eleventh pulse lies after the eight measured periods, and a long
    # high pulse leaves a short low one
    highs = [10e-9] * 12
    highs[index] = high
    time, value = clock(highs=highs)
    assert post.run_min_pulse_pct(time, value, SUPPLY) == pytest.approx(37.5, abs=0.1)


@pytest.mark.parametrize("high", [7.98e-9, 8.02e-9])
def test_run_pulse_just_either_side_of_forty_percent(high):
    highs = [10e-9] * 12
    highs[4] = high
    time, value = clock(highs=highs)
    found = post.run_min_pulse_pct(time, value, SUPPLY)
    assert found == pytest.approx(100 * high / 20e-9, abs=0.02)
    assert bool(found < 40) is (high < 8e-9)


def write_waves(path, time, value, supply=SUPPLY, ready_at=40e-9):
    """A run bench's waveform file, with clk_ready rising at ready_at, or none without it."""
    if ready_at is None:
        lines = [" time  v(clk_out)  v(vdd)"]
        lines += [f"{at:.9e} {level:.6e} {supply:.6e}" for at, level in zip(time, value)]
    else:
        lines = [" time  v(clk_out)  v(vdd)  v(clk_ready)"]
        lines += [f"{at:.9e} {level:.6e} {supply:.6e} {supply if at >= ready_at else 0:.6e}"
                  for at, level in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def run_printed(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines())}


def test_command_prints_three_figures(tmp_path, capsys):
    write_waves(tmp_path / post.RUN_WAVES, *clock())
    assert post.main(["run", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == \
        ["edge_ns", "early_edges", "min_pulse_pct"]
    found = run_printed(out)
    assert found["edge_ns"] == pytest.approx(0.4, rel=0.02)
    assert found["early_edges"] == 0
    assert found["min_pulse_pct"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("ready_at, count", [(50.1e-9, 0), (50.2e-9, 1), (75e-9, 2)])
def test_edge_before_ready_counts_in_the_run(ready_at, count, tmp_path, capsys):
    # The first rising edge of clk_out crosses half the supply at 50.15 ns
    write_waves(tmp_path / post.RUN_WAVES, *clock(), ready_at=ready_at)
    assert post.main(["run", str(tmp_path)]) == 0
    assert run_printed(capsys.readouterr().out)["early_edges"] == count


def test_run_file_without_clk_ready_fails_and_prints_no_figure(tmp_path, capsys):
    write_waves(tmp_path / post.RUN_WAVES, *clock(), ready_at=None)
    assert post.main(["run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no column v(clk_ready)" in captured.err


@pytest.mark.parametrize("case", ["waves_missing_column.txt", "waves_garbled.txt",
                                  "waves_short_row.txt", None, "empty"])
def test_bad_waveform_fails_and_prints_no_figure(case, tmp_path, capsys):
    target = tmp_path / post.RUN_WAVES
    if case == "empty":
        target.write_text("")
    elif case:
        target.write_text((CASES / case).read_text())
    assert post.main(["run", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["run"]) == 1
    assert post.main(["drift", "/tmp"]) == 2


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["run", "drift", "sleep"])
def test_bench_instantiates_the_macro_by_name(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert text.startswith(f"* wakeup_clock {name} bench\n")
    assert "wakeup_clock\n" in text and "{vdd" in text
    assert ".lib" not in text and ".subckt" not in text


@pytest.mark.parametrize("name, columns", [("run", post.RUN_COLUMNS),
                                           ("modes", post.MODES_COLUMNS)])
def test_bench_writes_every_column_that_its_post_script_reads(name, columns):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata ")]
    assert len(written) == 1
    assert set(columns) - {"time"} <= set(written[0])


def cosim_ports(kind):
    path = ROOT / "build" / "rtl" / "wakeup_ctrl_obj_dir" / f"{kind}.h"
    if not path.is_file():
        pytest.fail(f"{path}: not written, make controller builds it")
    return re.findall(r"VL_DATA\(\d+,(\w+),0,0\)", path.read_text())


@pytest.mark.parametrize("name", ["run", "modes"])
def test_bench_wires_the_controller_in_the_order_of_its_library(name):
    # d_cosim takes the ports in Verilator's order, and every bench net of a
    # controller port is the port's own name or that name with _d
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("adut "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    for nets, kind in ((inputs, "inputs"), (outputs, "outputs")):
        assert [re.sub(r"_d$", "", net) for net in nets.split()] == cosim_ports(kind)


def test_deck_puts_the_header_after_the_title():
    deck = benches.deck("sleep", design(), corner("tt"), 1.32, find_kit())
    lines = deck.splitlines()
    assert lines[0] == "* wakeup_clock sleep bench"
    assert lines[1] == ".lib cornerMOSlv.lib mos_tt"
    assert ".param vdd = 1.32" in lines
    assert deck.count(".subckt wakeup_clock ") == 1


def test_missing_bench_fails():
    with pytest.raises(benches.BenchError, match="not found"):
        benches.deck("modes_nokit", design(), corner("tt"), SUPPLY, find_kit())


# The patch is applied to a copy of the sized design as sign-off applies it,
# and the copy must still build its netlists.
def test_fault_patch_says_it_is_a_test_bug_and_applies(tmp_path):
    patch = FAULTS / "halve_starving_nmos.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    copy = tmp_path / DESIGN.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    copy.write_text(DESIGN.read_text())
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    clean, patched = design(), netlist.load_design(copy)

    units = clean["sizing"]["ring_stage"]["starve_nmos"]["units"]
    halved = patched["sizing"]["ring_stage"]["starve_nmos"]
    assert halved["units"] * 2 == units, f"{units} units patched to {halved['units']}"
    halved["units"] = units
    assert patched == clean, "the patch changes more than the starving nmos units"
    patched["sizing"]["ring_stage"]["starve_nmos"]["units"] = units // 2

    # Each stage keeps half its units in the nmos bank, the reference units all of theirs
    before = bank_devices(netlist.nmos_bank(clean))
    after = bank_devices(netlist.nmos_bank(patched))
    drains = [words[1] for words in after.values() if words[0].startswith("xmns")]
    for stage in netlist.STAGES:
        assert drains.count(f"nn{stage}") == units // 2, f"stage {stage}: {drains}"
    assert len(drains) == len(netlist.STAGES) * units // 2
    kept = {name: words for name, words in before.items() if not name.startswith("xmns")}
    assert kept == {name: words for name, words in after.items()
                    if not name.startswith("xmns")}
    assert [name for name in kept if name.startswith(("xdn", "xmm"))]
    assert netlist.ring_stage(patched) == netlist.ring_stage(clean)
    assert netlist.pmos_bank(patched) == netlist.pmos_bank(clean)


def bank_devices(text):
    """Instance lines of a bank cell by instance name, split into words."""
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("x")}


# ----------------------------------------------------------------------------
# Run bench against second measures
# ----------------------------------------------------------------------------

RUN_TT = SPEC / "run" / "tt_vdd_1.2"


# The sign-off run already simulates the run bench at tt and 1.2 V, so these
# comparisons read its folder instead of running the bench again
@pytest.fixture(scope="module")
def run_tt():
    figures = {name: printed(RUN_TT / "run.log", name)
               for name in ("freq_mhz", "ready_us", "supply_ua")}
    try:
        waves = waveform.read(RUN_TT / post.RUN_WAVES, ("time", "v(clk_out)", "i(vdd)"))
    except waveform.WaveformError as error:
        pytest.fail(str(error))
    return benches.Run(RUN_TT, figures, 0.0), waves


def vcd_rises(path, name):
    """Times of the rising edges of one signal of a VCD file, in s."""
    codes, scale, now, found = {}, 1e-12, 0.0, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.startswith("$timescale"):
            unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            text = "".join(words[1:-1]) if len(words) > 2 else words[1]
            number = "".join(ch for ch in text if ch.isdigit()) or "1"
            scale = int(number) * unit[text.lstrip("0123456789")]
        elif line.startswith("$var"):
            codes[words[3]] = words[4]
        elif line.startswith("#"):
            now = int(line[1:]) * scale
        elif line[:1] in "01" and codes.get(line[1:].strip()) == name and line[0] == "1":
            found.append(now)
    return found


@pytest.mark.signoff_output
def test_frequency_matches_a_period_count(run_tt):
    found, waves = run_tt
    time, value = waves["time"], waves["v(clk_out)"]
    rises = waveform.crossings(time, value, SUPPLY / 2, True)
    span = 150e-9
    counted = np.sum((rises >= rises[0]) & (rises < rises[0] + span))
    expected = found.figures["freq_mhz"] * 1e6 * span
    assert abs(counted - expected) <= 1


@pytest.mark.signoff_output
def test_supply_matches_a_hand_integral(run_tt):
    found, waves = run_tt
    time, value = waves["time"], waves["v(clk_out)"]
    rises = waveform.crossings(time, value, SUPPLY / 2, True)
    first, last = rises[0], rises[8]
    inside = (time >= first) & (time <= last)
    charge = np.trapezoid(waves["i(vdd)"][inside], time[inside])
    assert -charge / (last - first) * 1e6 == pytest.approx(found.figures["supply_ua"], rel=0.01)

    # Five nodes of about 21 fF swing once a period, and 50 fF at clk_out
    ring = (5 * 21e-15 + 50e-15) * SUPPLY * found.figures["freq_mhz"] * 1e6
    assert ring * 1e6 < found.figures["supply_ua"] < ring * 1e6 + 20


@pytest.mark.signoff_output
def test_ready_matches_the_controller_trace(run_tt):
    found, _ = run_tt
    vcd = found.folder / "controller.vcd"
    enable, ready = vcd_rises(vcd, "en"), vcd_rises(vcd, "clk_ready_d")
    assert len(enable) == 1 and len(ready) == 1
    assert (ready[0] - enable[0]) * 1e6 == pytest.approx(found.figures["ready_us"], abs=1e-3)


@pytest.mark.signoff_output
def test_run_pulse_and_early_edges_match_a_plain_reading(run_tt):
    found, _ = run_tt
    figures = post.run_figures(found.folder)
    waves = waveform.read(found.folder / post.RUN_WAVES, post.RUN_COLUMNS, repeats=True)

    # Samples on either side of half the supply, each edge read at its later sample
    time, high = waves["time"], waves["v(clk_out)"] > SUPPLY / 2
    changes = np.nonzero(high[1:] != high[:-1])[0] + 1
    widths = np.diff(time[changes])
    rises = time[changes][high[changes]]
    period = (rises[8] - rises[0]) / 8
    assert len(widths) > 40
    assert 100 * widths.min() / period == pytest.approx(figures["min_pulse_pct"], abs=1.0)

    ready = waves["v(clk_ready)"][changes][high[changes]] > SUPPLY / 2
    assert figures["early_edges"] == np.sum(~ready) == 0


@pytest.mark.signoff_output
def test_edge_at_bench_step_matches_a_20_ps_run(run_tt, tmp_path):
    found, _ = run_tt
    coarse = post.run_figures(found.folder)["edge_ns"]
    fine_run = benches.run("run", design(), corner("tt"), SUPPLY, tmp_path / "fine",
                           replace=[(STEP, "tran 10p 620n 0 20p")])
    fine = post.run_figures(fine_run.folder)["edge_ns"]
    assert coarse == pytest.approx(fine, rel=0.1)


# ----------------------------------------------------------------------------
# Drift and sleep benches against second simulations
# ----------------------------------------------------------------------------

def printed(log, name):
    """A figure that a bench of the sign-off run printed as name = value."""
    if not log.is_file():
        pytest.fail(f"{log}: not written, make signoff writes it")
    for line in log.read_text().splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            return float(value)
    pytest.fail(f"{log}: no {name} printed")


@pytest.mark.signoff_output
def test_drift_matches_the_run_bench_at_three_supplies():
    # The drift bench of the sign-off run at tt against its run bench at the
    # corner supply and 0.9 and 1.1 times it
    drift = printed(SPEC / "drift" / "tt" / "run.log", "drift_pct")
    freq = {supply: printed(SPEC / "run" / f"tt_vdd_{supply:g}" / "run.log", "freq_mhz")
            for supply in (1.08, 1.2, 1.32)}
    changes = [100 * (freq[supply] / freq[1.2] - 1) for supply in (1.08, 1.32)]
    assert drift == pytest.approx(max(map(abs, changes)), abs=0.3)


@pytest.mark.ngspice
def test_sleep_matches_the_sleep_budget_schematic(tmp_path):
    where = sleep_budget.sleep_corner("ff_cold", LIMITS)
    assert (where.process, where.temp) == ("ff", 27.0)
    bench = benches.run("sleep", design(), where, 1.32, tmp_path / "bench",
                        figures=("supply_na",))
    budget = sleep_budget.sleep_budget(design(), where, 1.32, folder=tmp_path / "budget")
    assert bench.figures["supply_na"] == pytest.approx(budget.whole * 1e9, rel=0.01)


# ----------------------------------------------------------------------------
# Cost table
# ----------------------------------------------------------------------------

def test_cost_table_gives_a_row_a_bench_in_corner_order():
    found = [("run", "tt", 14.3), ("run", "ff_cold", 15.8), ("sleep", "tt", 0.3),
             ("sleep", "ff_cold", 0.25)]
    lines = benches.cost_table(found, "cmd").splitlines()
    assert lines[2] == "| Bench | tt | ff_cold |"
    assert lines[4:] == ["| run | 14.3 | 15.8 |", "| sleep | 0.3 | 0.2 |"]


# ----------------------------------------------------------------------------
# Modes figures on made-up waveforms
# ----------------------------------------------------------------------------

NS       = 1e-9
ENABLES  = ((30, 45), (150, 380), (600, 1150), (1300, 1850), (1890, 2940))
READY    = ((960, 1200), (1660, 1900), (2280, 3000))
RING     = ((195, 440), (645, 1200), (1345, 1900), (1960, 3000))
PERIOD   = 20


def levels(time, spans, supply=SUPPLY):
    value = np.zeros_like(time)
    for start, end in spans:
        value[(time >= start * NS) & (time < end * NS)] = supply
    return value


def modes_waves(enables=ENABLES, ready=READY, ring=RING, short=None, stop=3400, step=0.1):
    """Made-up modes waveforms. clk_ring rises 5 ns after each rise of ring_en and every
    period after, so the 16th edge lies 305 ns after it."""
    time = np.arange(0, stop * NS, step * NS)
    pulses = []
    for start, end in ready:
        pulses += [(at, at + PERIOD / 2) for at in np.arange(start + 10, end - 5, PERIOD)]
    if short:
        index, width = short
        pulses[index] = (pulses[index][0], pulses[index][0] + width)
    ring_pulses = []
    for start, end in ring:
        ring_pulses += [(at, at + PERIOD / 2) for at in np.arange(start + 5, end - 10, PERIOD)]
    return {"time": time, "v(en_a)": levels(time, enables), "v(clk_ready)": levels(time, ready),
            "v(ring_en)": levels(time, ring), "v(clk_out)": levels(time, pulses),
            "v(clk_ring)": levels(time, ring_pulses), "v(vdd)": np.full_like(time, SUPPLY)}


def glitches(waves):
    return post.ready_glitches(waves["time"], waves["v(en_a)"], waves["v(clk_ready)"],
                               waves["v(ring_en)"], waves["v(clk_ring)"], SUPPLY)


def test_clean_modes_have_no_departure():
    waves = modes_waves()
    time, enable, ready = waves["time"], waves["v(en_a)"], waves["v(clk_ready)"]
    assert post.ready_us(time, enable, ready, SUPPLY) == pytest.approx(0.39, abs=1e-3)
    assert glitches(waves) == 0
    assert post.min_pulse_pct(time, waves["v(clk_out)"], SUPPLY) == pytest.approx(50, abs=1)
    assert post.stop_v(time, waves["v(clk_out)"], waves["v(ring_en)"], SUPPLY) == 0
    assert waveform.edges_while_low(time, waves["v(clk_out)"], ready, SUPPLY) == 0


@pytest.mark.parametrize("held", [999, 1001])
def test_enable_held_just_either_side_of_one_microsecond(held):
    enables = ENABLES[:4] + ((1890, 1890 + held),)
    ready = READY[:2] + ((1890 + 600, 1890 + held + 50),)
    waves = modes_waves(enables, ready)
    time, enable, ready = waves["time"], waves["v(en_a)"], waves["v(clk_ready)"]
    if held > 1000:
        assert post.ready_us(time, enable, ready, SUPPLY) == pytest.approx(0.6, abs=1e-3)
    else:
        with pytest.raises(post.PostError, match="no enable is held"):
            post.ready_us(time, enable, ready, SUPPLY)


def test_re_enable_that_never_starts_fails():
    waves = modes_waves(ready=READY[:2])
    with pytest.raises(post.PostError, match="never raises clk_ready"):
        post.ready_us(waves["time"], waves["v(en_a)"], waves["v(clk_ready)"], SUPPLY)


@pytest.mark.parametrize("ready, count", [
    (READY[:2] + ((2280, 3500),), 1),                     # still high at the end
    (((960, 1000), (1010, 1200)) + READY[1:], 2),         # a second rise and fall in one enable
    (((960, 1100),) + READY[1:], 1),                      # falls while en is still high
    (READY + ((3100, 3150),), 2),                         # rises and falls while en is low
    (((200, 300),) + READY, 1),                           # falls in an aborted enable before its stop
])
def test_each_ready_departure_counts(ready, count):
    assert glitches(modes_waves(ready=ready)) == count


def late_ready(fall, rise):
    """The first full cycle's en falls at fall and clk_ready rises at rise, in ns.

    Its ring_en rises at 645 ns, so the 16th edge of clk_ring lies at 950 ns,
    and the mean ring period of 20 ns gives a window of 13 ns.
    """
    enables = ENABLES[:2] + ((600, fall),) + ENABLES[3:]
    ready = ((rise, 1000),) + READY[1:]
    ring = RING[:1] + ((645, 1020),) + RING[2:]
    return modes_waves(enables, ready, ring)


@pytest.mark.parametrize("fall, count", [(950.3, 0), (949.7, 2)])
def test_ready_after_a_fall_of_en_either_side_of_the_16th_edge(fall, count):
    # Before the edge both the rise and the fall that follows it depart
    assert glitches(late_ready(fall, fall + 5)) == count


@pytest.mark.parametrize("wait, count", [(12.7, 0), (13.3, 2)])
def test_ready_just_inside_and_past_the_window_after_a_late_fall(wait, count):
    assert glitches(late_ready(951, 951 + wait)) == count


def test_late_ready_is_still_one_rise_an_enable():
    waves = late_ready(951, 956)
    ready = ((940, 950), (956, 1000)) + READY[1:]
    waves["v(clk_ready)"] = levels(waves["time"], ready)
    assert glitches(waves) == 2


def test_ready_glitches_without_a_ring_clock_fail():
    waves = modes_waves()
    waves["v(clk_ring)"] = np.zeros_like(waves["time"])
    with pytest.raises(post.PostError, match="clk_ring rises 0 times"):
        glitches(waves)


@pytest.mark.parametrize("index", [3, 40])
def test_shortest_pulse_is_found_wherever_it_lies(index):
    waves = modes_waves(short=(index, 7.9))
    found = post.min_pulse_pct(waves["time"], waves["v(clk_out)"], SUPPLY)
    assert found == pytest.approx(100 * 7.9 / PERIOD, abs=0.5)


@pytest.mark.parametrize("width", [7.97, 8.03])
def test_pulse_just_either_side_of_forty_percent(width):
    waves = modes_waves(short=(10, width), step=0.01)
    found = post.min_pulse_pct(waves["time"], waves["v(clk_out)"], SUPPLY)
    assert bool(found < 40) is (width < 8)


@pytest.mark.parametrize("late", [0, 2])
def test_highest_level_after_a_stop_is_found(late):
    waves = modes_waves()
    time = waves["time"]
    stops = waveform.crossings(time, waves["v(ring_en)"], SUPPLY / 2, False)
    clock = waves["v(clk_out)"].copy()
    for index, level in ((late, 0.11), (1, 0.05)):
        clock[np.abs(time - (stops[index] + 50 * NS)) < 1 * NS] = level
    assert post.stop_v(time, clock, waves["v(ring_en)"], SUPPLY) == pytest.approx(0.11)


def test_stop_too_near_the_end_fails():
    waves = modes_waves(stop=3030)
    with pytest.raises(post.PostError, match="too late"):
        post.stop_v(waves["time"], waves["v(clk_out)"], waves["v(ring_en)"], SUPPLY)


def test_ring_that_never_stops_fails():
    waves = modes_waves(ring=((195, 4000),))
    with pytest.raises(post.PostError, match="never falls"):
        post.stop_v(waves["time"], waves["v(clk_out)"], waves["v(ring_en)"], SUPPLY)


def test_edge_before_ready_counts():
    waves = modes_waves()
    clock = waves["v(clk_out)"] + levels(waves["time"], ((500, 510),))
    assert waveform.edges_while_low(waves["time"], clock, waves["v(clk_ready)"], SUPPLY) == 1


def write_modes(path, waves):
    names = post.MODES_COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{waves[name][row]:.9e}" for name in names)
              for row in range(0, len(waves["time"]), 5)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("column", ["v(clk_ring)", "v(ring_en)"])
def test_modes_file_without_a_ring_column_fails_and_prints_no_figure(column, tmp_path, capsys):
    waves = modes_waves()
    names = [name for name in post.MODES_COLUMNS if name != column]
    lines = [" ".join(names)]
    lines += [" ".join(f"{waves[name][row]:.9e}" for name in names)
              for row in range(0, len(waves["time"]), 5)]
    (tmp_path / post.MODES_WAVES).write_text("\n".join(lines) + "\n")
    assert post.main(["modes", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and f"no column {column}" in captured.err


def test_modes_command_prints_five_figures(tmp_path, capsys):
    write_modes(tmp_path / post.MODES_WAVES, modes_waves())
    assert post.main(["modes", str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["ready_us", "ready_glitches", "min_pulse_pct", "stop_v", "early_edges"]


@pytest.mark.parametrize("text", ["", "time v(clk_out)\n0 0\n1e-9 1.2\n", "garbled\n1 2 x\n"])
def test_bad_modes_file_fails_and_prints_no_figure(text, tmp_path, capsys):
    (tmp_path / post.MODES_WAVES).write_text(text)
    assert post.main(["modes", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Modes bench against a plain reading of its waveform
# ----------------------------------------------------------------------------

# The sign-off run leaves the waveform of each modes run; make test runs
# this test once the sign-off has ended.
MODES_RUN = SPEC / "modes" / "tt_ctrl_delay_3n"


@pytest.mark.signoff_output
def test_minimum_pulse_matches_a_plain_reading():
    path = MODES_RUN / post.MODES_WAVES
    if not path.is_file():
        pytest.fail(f"{path}: no modes waveform, make signoff writes it")
    waves = waveform.read(path, post.MODES_COLUMNS, repeats=True)
    figure = post.modes_figures(MODES_RUN)["min_pulse_pct"]
    reported = (MODES_RUN / "post.log").read_text()
    assert f"min_pulse_pct = {figure:.6g}" in reported

    # Samples on either side of half the supply, each edge read at its later sample
    time, high = waves["time"], waves["v(clk_out)"] > SUPPLY / 2
    edges = time[1:][high[1:] != high[:-1]]
    widths = np.diff(edges)

    # A period is a high and a low pulse together, because the driver's rise
    # and fall differ and the duty cycle is not exactly half
    period = np.median(widths[1:] + widths[:-1])
    inside = widths[widths < 1.5 * period]
    assert len(inside) > 40
    assert 100 * inside.min() / period == pytest.approx(figure, abs=1.0)


def drops_before_the_16th_edge(waves):
    """Falls of en after the 15th rising edge of clk_ring of their enable whose 16th
    edge comes while en is still low, counting from the last rise of ring_en."""
    half = SUPPLY / 2
    time = waves["time"]
    starts = waveform.crossings(time, waves["v(en_a)"], half, True)
    ring = waveform.crossings(time, waves["v(ring_en)"], half, True)
    clock = waveform.crossings(time, waves["v(clk_ring)"], half, True)
    found = []
    for fall in waveform.crossings(time, waves["v(en_a)"], half, False):
        start = starts[starts < fall]
        since = ring[(ring < fall) & (ring > start[-1])] if len(start) else []
        if not len(since):
            continue
        edges = clock[clock > since[-1]]
        if len(edges) > 15 and edges[14] < fall < edges[15] \
                and waveform.level_at(time, waves["v(en_a)"], edges[15]) < half:
            found.append(fall)
    return found


@pytest.mark.signoff_output
def test_every_modes_run_drops_en_just_before_the_16th_edge():
    runs = sorted((SPEC / "modes").glob("*_ctrl_delay_*"))
    if len(runs) != 14:
        pytest.fail(f"{SPEC / 'modes'}: {len(runs)} modes runs, 14 expected (7 corners at "
                    f"two delays); make signoff writes them")
    for folder in runs:
        waves = waveform.read(folder / post.MODES_WAVES, post.MODES_COLUMNS, repeats=True)
        assert len(drops_before_the_16th_edge(waves)) == 1, folder.name


# ----------------------------------------------------------------------------
# Faults of the modes rows, read from the sign-off run's fault runs
# ----------------------------------------------------------------------------

FAULT_RUNS   = ROOT / "build" / "signoff" / "wakeup_clock" / "faults"
NO_RUNT_MISS = ("titrate:miss:ungated_output_no_runt: with clk_out fed from clk_ring the ring "
                "stops cleanly at every corner, so min_pulse_run stays over 48 % and the fault "
                "is caught by quiet_run alone")


def fault_figures(fault, name):
    # The fault is judged on the run bench, which sign-off runs at each corner at 1.2 V
    found = {}
    for log in sorted((FAULT_RUNS / fault / "run" / "spec" / "run").glob("*/post.log")):
        for line in log.read_text().splitlines():
            key, _, value = line.partition(" = ")
            if key == name:
                found[log.parent.name] = float(value)
    if len(found) != 7:
        pytest.fail(f"{FAULT_RUNS / fault}: {len(found)} run-bench runs give {name}, 7 expected "
                    f"(one a corner); make signoff writes them")
    return found


@pytest.mark.signoff_output
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=NO_RUNT_MISS)
def test_ungated_output_gives_a_runt():
    found = fault_figures("ungated_output", "min_pulse_pct")
    assert min(found.values()) < 40, found


def test_parameter_of_the_bench_is_replaced_in_its_own_line():
    deck = benches.deck("modes", design(), corner("tt"), SUPPLY, find_kit(),
                        params={"ctrl_delay": "3n", "scale": "1"})
    assert ".param ctrl_delay = 3n" in deck and ".param ctrl_delay = 0.3n" not in deck
    assert deck.count(".param ctrl_delay") == 1 and ".param scale = 1" in deck
