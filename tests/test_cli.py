# ============================================================================
# test_cli.py    the titrate command
# ============================================================================

from pathlib import Path

import pytest

from titrate import cli

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wakeup_40mhz.toml"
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
        cli.main(["size", str(DESIGN)])
    assert stop.value.code != 0
