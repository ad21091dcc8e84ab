# ============================================================================
# test_controller.py    controller RTL against its Icarus testbench
# ============================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
RTL     = Path("rtl") / "wakeup_ctrl.v"
BENCH   = Path("tb") / "wakeup_ctrl_tb.v"
FAULTS  = Path(__file__).resolve().parent / "faults"

CASES = [
    "off_en_rise",
    "off_en_fall",
    "bias_en_rise",
    "bias_en_fall",
    "count_early_en_fall",
    "count_en_fall",
    "count_en_rise",
    "count_en_held",
    "run_en_fall",
    "run_en_rise",
    "stop_en_fall",
    "stop_en_rise",
    "reenable_during_stop",
    "reenable_after_stop",
    "reset_any_state",
    "first_edge_abort",
    "last_edge_abort",
    "late_drop_ff_cold",
    "late_drop_ss_hot",
    "late_drop_28mhz",
    "late_pulse_ff_cold",
    "late_pulse_ss_hot",
    "late_pulse_28mhz",
    "slow_gate_ready",
    "gate_en_window",
    "short_en_pulse",
]

PATCHES = [
    "sync_bypassed",
    "sync_reset_zero",
    "ready_gate_en_only",
    "busy_removed",
    "kill_removed",
    "reset_removed",
    "end_count_on_sync",
]

PASS_LINE = re.compile(r"RESULT (\w+) PASS")
FAIL_LINE = re.compile(r"RESULT (\w+) FAIL (\S.*)")
DONE_LINE = re.compile(r"DONE (\d+)")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, folder, what):
    # No time-out is set, the testbench ends every case by simulated time
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{what} failed with status {done.returncode}:\n"
                    f"{done.stdout}{done.stderr}")
    return done.stdout


def copy_sources(folder):
    for source in (RTL, BENCH):
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / source, folder / source)
    (folder / "build").mkdir(exist_ok=True)


def parse_results(text):
    results = {}
    done = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("RESULT"):
            passed = PASS_LINE.fullmatch(line)
            failed = FAIL_LINE.fullmatch(line)
            if passed:
                name, outcome = passed.group(1), ("PASS", "")
            elif failed:
                name, outcome = failed.group(1), ("FAIL", failed.group(2))
            else:
                raise ValueError(f"unparsable result line: {line!r}")
            if name in results:
                raise ValueError(f"case {name} reported twice")
            results[name] = outcome
        elif line.startswith("DONE"):
            match = DONE_LINE.fullmatch(line)
            if match is None or done is not None:
                raise ValueError(f"bad or repeated DONE line: {line!r}")
            done = int(match.group(1))
    if done is None:
        raise ValueError("no DONE line, the testbench did not finish")
    if done != len(results):
        raise ValueError(f"DONE {done} after {len(results)} results")
    missing = [name for name in CASES if name not in results]
    if missing:
        raise ValueError(f"cases missing from the output: {', '.join(missing)}")
    unknown = sorted(set(results) - set(CASES))
    if unknown:
        raise ValueError(f"cases not listed in this test: {', '.join(unknown)}")
    return results


def run_bench(folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    run([iverilog, "-g2005", "-o", "build/ctrl_tb", str(RTL), str(BENCH)], folder,
        "iverilog")
    output = run([vvp, "-n", "build/ctrl_tb"], folder, "vvp")
    try:
        return parse_results(output)
    except ValueError as error:
        pytest.fail(f"{error}\n{output}")


@pytest.fixture(scope="module")
def bench_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controller")
    copy_sources(folder)
    return run_bench(folder)


# ----------------------------------------------------------------------------
# Output parser
# ----------------------------------------------------------------------------

def full_output(lines):
    return "\n".join([*lines, f"DONE {len(lines)}"])


def test_parser_reads_pass_and_fail():
    lines = [f"RESULT {name} PASS" for name in CASES[1:]]
    lines.insert(0, f"RESULT {CASES[0]} FAIL clk_ready never rose")
    results = parse_results(full_output(lines) + "\nbench.v:1: $finish called at 5 (1ps)")
    assert results[CASES[0]] == ("FAIL", "clk_ready never rose")
    assert results[CASES[1]] == ("PASS", "")


@pytest.mark.parametrize("bad_line", [
    "RESULT off_en_rise",
    "RESULT off_en_rise PASSED",
    "RESULT off_en_rise FAIL",
    "RESULT off_en_rise pass",
])
def test_parser_refuses_bad_result_line(bad_line):
    lines = [f"RESULT {name} PASS" for name in CASES[1:]]
    with pytest.raises(ValueError, match="unparsable"):
        parse_results(full_output([bad_line, *lines]))


def test_parser_needs_done():
    lines = [f"RESULT {name} PASS" for name in CASES]
    with pytest.raises(ValueError, match="no DONE"):
        parse_results("\n".join(lines))


def test_parser_needs_every_case():
    lines = [f"RESULT {name} PASS" for name in CASES[:-1]]
    with pytest.raises(ValueError, match=CASES[-1]):
        parse_results(full_output(lines))


def test_parser_refuses_unknown_case():
    lines = [f"RESULT {name} PASS" for name in [*CASES, "extra_case"]]
    with pytest.raises(ValueError, match="extra_case"):
        parse_results(full_output(lines))


# ----------------------------------------------------------------------------
# Controller cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_case(bench_results, case):
    outcome, reason = bench_results[case]
    assert outcome == "PASS", f"{case}: {reason}"


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def test_every_patch_is_listed():
    # The circuit faults are planted by sign-off, from its [[fault]] entries
    with open(ROOT / "signoff" / "wakeup_clock.toml", "rb") as handle:
        entries = tomllib.load(handle).get("fault", [])
    circuit = [Path(entry["patch"]).stem for entry in entries]
    assert circuit and not set(circuit) & set(PATCHES)
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(PATCHES + circuit)


@pytest.mark.parametrize("fault", PATCHES)
def test_fault_is_caught(tmp_path, fault):
    patch_file = FAULTS / f"{fault}.patch"
    assert patch_file.is_file(), f"{patch_file} missing"
    copy_sources(tmp_path)
    run([tool("patch"), "-p1", "--batch", "--forward", "--fuzz=0",
         "--no-backup-if-mismatch", "-i", str(patch_file)], tmp_path, f"patch {fault}")
    assert (tmp_path / RTL).read_text() != (ROOT / RTL).read_text()

    results = run_bench(tmp_path)
    failed = [name for name in CASES if results[name][0] == "FAIL"]
    print(f"{fault} fails: "
          + ", ".join(f"{name} ({results[name][1]})" for name in failed))
    assert failed, f"{fault}: every case passed"
