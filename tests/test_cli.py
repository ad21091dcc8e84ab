# ============================================================================
# test_cli.py    the titrate command
# ============================================================================

from pathlib import Path

import pytest

from titrate import cli, stage_tables, tables

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wakeup_40mhz.sized.toml"
CASES  = Path(__file__).resolve().parent / "cases"


def test_netlist_writes_files(tmp_path, capsys):
    assert cli.main(["netlist", str(DESIGN), str(tmp_path)]) == 0
    assert (tmp_path / "ring_stage.spice").is_file()
    assert "wrote" in capsys.readouterr().out


def test_bad_design_is_one_line_and_non_zero(tmp_path, capsys):
    status = cli.main(["netlist", str(CASES / "design_missing_cap.toml"), str(tmp_path)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "timing_cap" in error[0]


def test_missing_kit_is_one_line_and_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    status = cli.main(["layout", str(DESIGN), str(tmp_path)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "nowhere" in error[0]


def test_unknown_command_fails():
    with pytest.raises(SystemExit) as stop:
        cli.main(["shrink", str(DESIGN)])
    assert stop.value.code != 0


# ----------------------------------------------------------------------------
# Tables and check
# ----------------------------------------------------------------------------

LIMITS = ROOT / "signoff" / "wakeup_clock.limits.toml"
TABLES = ROOT / "build" / "tables"


@pytest.mark.ngspice
def test_check_prints_every_corner_and_supply(capsys):
    status = cli.main(["check", str(DESIGN), "--limits", str(LIMITS), "--folder", str(TABLES)])
    out = capsys.readouterr().out.splitlines()
    rows = [line for line in out if line.endswith(" pass") or line.endswith(" FAIL")]
    assert status == 0
    assert len(rows) == 21
    assert out[0].startswith("target:") and out[-1].startswith("worst:")


@pytest.mark.parametrize("case, field", [
    ("target_zero_frequency.toml", "target.frequency"),
    ("target_supply_outside.toml", "target.supply"),
])
def test_check_bad_target_is_one_line_and_non_zero(case, field, capsys):
    status = cli.main(["check", str(CASES / case), "--folder", "/nonexistent/tables"])
    captured = capsys.readouterr()
    error = captured.err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and field in error[0]
    assert captured.out == ""


def test_tables_bad_limits_is_one_line_and_non_zero(tmp_path, capsys):
    status = cli.main(["tables", "--limits", str(CASES / "limits_no_corner.toml"),
                       "--folder", str(tmp_path)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "no [[corner]]" in error[0]


@pytest.mark.parametrize("workers", ["0", "two"])
def test_tables_bad_worker_count_fails(workers):
    with pytest.raises(SystemExit) as stop:
        cli.main(["tables", "--workers", workers])
    assert stop.value.code != 0


# ----------------------------------------------------------------------------
# Bias check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seeds", ["0", "-3", "many"])
def test_bias_check_bad_seed_count_fails(seeds):
    with pytest.raises(SystemExit) as stop:
        cli.main(["bias-check", str(DESIGN), "--seeds", seeds])
    assert stop.value.code != 0


def test_bias_check_bad_limits_is_one_line_and_non_zero(tmp_path, capsys):
    status = cli.main(["bias-check", str(DESIGN), "--limits",
                       str(CASES / "limits_no_corner.toml"), "--folder", str(tmp_path)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "no [[corner]]" in error[0]


def test_bench_cost_refuses_an_unknown_bench():
    with pytest.raises(SystemExit) as stop:
        cli.main(["bench-cost", str(DESIGN), "--bench", "jitter_nokit"])
    assert stop.value.code != 0


# ----------------------------------------------------------------------------
# Size and size check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, field", [
    ("target_garbled_load.toml",      "target.load"),
    ("target_missing_frequency.toml", "target.frequency"),
    ("field_supply_over_tables.toml", "target.supply_max: 1.4 V"),
])
def test_size_bad_target_is_one_line_and_sweeps_nothing(case, field, capsys, monkeypatch,
                                                        tmp_path):
    def sweep(*args, **kwargs):
        raise AssertionError("a table was swept")
    monkeypatch.setattr(tables, "build", sweep)
    monkeypatch.setattr(stage_tables, "build", sweep)
    status = cli.main(["size", str(CASES / case), "--out", str(tmp_path / "out.toml")])
    captured = capsys.readouterr()
    error = captured.err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and error[0].startswith(f"titrate: {CASES / case}: {field}")
    assert captured.out == ""
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("case, words", [
    ("sized_supply_over_tables.toml", "target.supply_max: 1.4 V lies outside 1.08 to 1.32 V"),
    ("sized_no_bias.toml",            "no [sizing.bias] section"),
    ("sized_absent.toml",             "sized file not found"),
])
def test_size_check_names_a_refused_file_by_its_path(case, words, capsys):
    status = cli.main(["size-check", str(CASES / case), "--workers", "1"])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and error[0].startswith(f"titrate: {CASES / case}: {words}")
