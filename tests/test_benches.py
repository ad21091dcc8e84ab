# ============================================================================
# test_benches.py    the macro's sign-off benches and their post script
# ============================================================================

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

def clock(rises=None, falls=None, count=12, period=20e-9, start=50e-9, supply=SUPPLY,
          step=10e-12):
    """A trapezoid clock whose edges take the given ramp times, 0.3 and 0.5 ns by default."""
    rises = rises or [0.3e-9] * count
    falls = falls or [0.5e-9] * count
    time = np.arange(0, start + (count + 1) * period, step)
    value = np.zeros_like(time)
    for index in range(count):
        edge = start + index * period
        up = np.clip((time - edge) / rises[index], 0, 1)
        down = np.clip((time - edge - period / 2) / falls[index], 0, 1)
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


def write_waves(path, time, value, supply=SUPPLY):
    lines = [" time  v(clk_out)  v(vdd)"]
    lines += [f"{at:.9e} {level:.6e} {supply:.6e}" for at, level in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_the_edge(tmp_path, capsys):
    write_waves(tmp_path / post.RUN_WAVES, *clock())
    assert post.main(["run", str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "edge_ns" and float(value) == pytest.approx(0.4, rel=0.02)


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


def test_fault_patch_says_it_is_a_test_bug_and_applies(tmp_path):
    patch = FAULTS / "halve_starving_nmos.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    changed = [line for line in patch.read_text().splitlines()
               if line.startswith(("+starve", "-starve"))]
    assert changed == ["-starve_nmos       = { w = 0.53, l = 1 }",
                       "+starve_nmos       = { w = 0.265, l = 1 }"]


# ----------------------------------------------------------------------------
# Run bench against second measures
# ----------------------------------------------------------------------------

VCD_LINE = "eprvcd en clk_ready_d > controller.vcd"


@pytest.fixture(scope="module")
def run_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run") / "tt"
    replace = [("wrdata run_waves.txt", f"{VCD_LINE}\nwrdata run_waves.txt")]
    found = benches.run("run", design(), corner("tt"), SUPPLY, folder, replace=replace,
                        figures=("freq_mhz", "ready_us", "supply_ua"))
    waves = waveform.read(folder / post.RUN_WAVES, ("time", "v(clk_out)", "i(vdd)"))
    return found, waves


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


@pytest.mark.ngspice
def test_frequency_matches_a_period_count(run_tt):
    found, waves = run_tt
    time, value = waves["time"], waves["v(clk_out)"]
    rises = waveform.crossings(time, value, SUPPLY / 2, True)
    span = 150e-9
    counted = np.sum((rises >= rises[0]) & (rises < rises[0] + span))
    expected = found.figures["freq_mhz"] * 1e6 * span
    assert abs(counted - expected) <= 1


@pytest.mark.ngspice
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


@pytest.mark.ngspice
def test_ready_matches_the_controller_trace(run_tt):
    found, _ = run_tt
    vcd = found.folder / "controller.vcd"
    enable, ready = vcd_rises(vcd, "en"), vcd_rises(vcd, "clk_ready_d")
    assert len(enable) == 1 and len(ready) == 1
    assert (ready[0] - enable[0]) * 1e6 == pytest.approx(found.figures["ready_us"], abs=1e-3)


@pytest.mark.ngspice
def test_edge_at_bench_step_matches_a_20_ps_run(run_tt, tmp_path):
    found, _ = run_tt
    coarse = post.run_figures(found.folder)["edge_ns"]
    fine_run = benches.run("run", design(), corner("tt"), SUPPLY, tmp_path / "fine",
                           replace=[(STEP, "tran 10p 1150n 0 20p")])
    fine = post.run_figures(fine_run.folder)["edge_ns"]
    assert coarse == pytest.approx(fine, rel=0.1)


# ----------------------------------------------------------------------------
# Drift and sleep benches against second simulations
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_drift_matches_the_run_bench_at_three_supplies(tmp_path):
    drift = benches.run("drift", design(), corner("tt"), SUPPLY, tmp_path / "drift",
                        figures=("drift_pct",))
    freq = {supply: benches.run("run", design(), corner("tt"), supply,
                                tmp_path / f"run_{supply:g}", figures=("freq_mhz",))
            .figures["freq_mhz"] for supply in (1.08, 1.2, 1.32)}
    changes = [100 * (freq[supply] / freq[1.2] - 1) for supply in (1.08, 1.32)]
    assert drift.figures["drift_pct"] == pytest.approx(max(map(abs, changes)), abs=0.3)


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
