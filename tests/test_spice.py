# ============================================================================
# test_spice.py    batch ngspice runs and figure parsing
# ============================================================================

import pytest

from titrate import spice
from titrate.kit import find_kit
from titrate.spice import SpiceError, figure_line, parse_output, run, run_folder


def divider_deck(control):
    # 1k over 3k from 1.2 V puts 0.9 V on mid
    return "\n".join([
        "divider",
        *find_kit().corner_lines(),
        "vtop top 0 1.2",
        "rup  top mid 1k",
        "rdn  mid 0   3k",
        ".control",
        *control,
        ".endc",
        ".end",
    ])


GOOD_CONTROL = [
    "op",
    "print v(mid)",
    "let ratio = v(mid) / v(top)",
    "print ratio",
    "tran 0.1n 10n",
    "meas tran mid_avg avg v(mid) from=1n to=9n",
]


# ----------------------------------------------------------------------------
# Line parser
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, expected", [
    ("v(out) = 7.541681e-01",                                  ("v(out)", 0.7541681)),
    ("mid_avg             =  9.000000e-01 from=  1.0e-09 to=  9.0e-09", ("mid_avg", 0.9)),
    ("tpd = 2.5e-09 targ= 7.5e-09 trig= 5.0e-09",              ("tpd", 2.5e-09)),
    ("v(x1.nn) = 3.1e-07",                                     ("v(x1.nn)", 3.1e-07)),
    ("gm_m1[0] = 1.2e-05",                                     ("gm_m1[0]", 1.2e-05)),
    ("_gain=-3",                                               ("_gain", -3.0)),
    ("x1.v#branch = -4.0e-06",                                 ("x1.v#branch", -4.0e-06)),
])
def test_figure_lines_are_read(line, expected):
    assert figure_line(line) == expected


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Total elapsed time (seconds) = 0.125",
    "No. of Data Rows : 59",
    "Circuit: divider",
    "Note: Simulation executed from .control section",
    "",
    "= 3",
])
def test_other_lines_are_not_figures(line):
    assert figure_line(line) is None


@pytest.mark.parametrize("line", [
    "gain = abc",
    "gain =",
    "gain = ",
    "gain = 1.0e-3x",
    "gain = ,1.0",
    "gain = nan",
    "gain = inf",
    "v(a)-v(b) = 0.4",
    "3db = 1e6",
    "@m1[gm] = 1.2e-05",
    "gain: = 2",
])
def test_garbled_figure_lines_are_refused(line):
    with pytest.raises(ValueError):
        figure_line(line)


def test_output_with_error_is_refused():
    text = "v(mid) = 9.0e-01\nError: unknown subckt: x1 a b nosuch\n"
    with pytest.raises(ValueError, match="line 2"):
        parse_output(text)


@pytest.mark.parametrize("line", [
    " meas tran tpd when v(out)=5 failed!",
    "ERROR, library file cornerMOSlv.lib not found",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-22",
    "run simulation(s) aborted",
])
def test_ngspice_failures_are_refused(line):
    with pytest.raises(ValueError):
        parse_output(f"v(mid) = 9.0e-01\n{line}\n")


def test_stepping_warnings_are_not_failures():
    text = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nv(mid) = 0.9\n"
    assert parse_output(text) == {"v(mid)": 0.9}


def test_repeated_figure_is_refused():
    with pytest.raises(ValueError, match="second time"):
        parse_output("gain = 1\ngain = 2\n")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_run_folder_takes_next_free_number(tmp_path):
    assert run_folder(tmp_path, "divider") == tmp_path / "divider-1"
    (tmp_path / "divider-1").mkdir()
    (tmp_path / "divider-2").mkdir()
    assert run_folder(tmp_path, "divider") == tmp_path / "divider-3"


def test_used_run_folder_is_refused(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* earlier run\n")
    with pytest.raises(SpiceError) as caught:
        run(divider_deck(GOOD_CONTROL), folder)
    assert str(folder) in str(caught.value)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_good_deck_returns_figures(tmp_path):
    folder = tmp_path / "divider"
    figures = run(divider_deck(GOOD_CONTROL), folder, figures=("v(mid)", "ratio", "mid_avg"))

    assert figures["v(mid)"] == pytest.approx(0.9, rel=1e-4)
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-4)
    assert figures["mid_avg"] == pytest.approx(0.9, rel=1e-4)

    assert (folder / spice.DECK_NAME).is_file()
    assert (folder / spice.LOG_NAME).is_file()
    assert (folder / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


@pytest.mark.ngspice
@pytest.mark.parametrize("case, control, extra", [
    ("unknown_subcircuit", ["op", "print v(mid)"], "xbad mid 0 nosuch_device w=1u"),
    ("failed_measure", ["tran 0.1n 10n", "meas tran cross when v(mid)=5"], ""),
    ("bad_expression", ["op", "let lost = v(nosuch)", "echo \"lost = $&lost\""], ""),
])
def test_ngspice_error_is_raised(tmp_path, case, control, extra):
    folder = tmp_path / case
    deck = divider_deck(control)
    if extra:
        deck = deck.replace("rdn  mid 0   3k", "rdn  mid 0   3k\n" + extra)
    with pytest.raises(SpiceError) as caught:
        run(deck, folder)
    assert str(folder) in str(caught.value)


@pytest.mark.ngspice
def test_missing_figure_is_raised(tmp_path):
    folder = tmp_path / "divider"
    with pytest.raises(SpiceError) as caught:
        run(divider_deck(GOOD_CONTROL), folder, figures=("v(mid)", "gain"))
    assert str(folder) in str(caught.value)
    assert "gain" in str(caught.value)


@pytest.mark.ngspice
def test_unparsable_figure_is_raised(tmp_path):
    folder = tmp_path / "divider"
    control = ["op", "print v(mid)", "echo \"gain = abc\""]
    with pytest.raises(SpiceError) as caught:
        run(divider_deck(control), folder, figures=("v(mid)",))
    assert str(folder) in str(caught.value)
    assert "gain" in str(caught.value)


# ----------------------------------------------------------------------------
# Numbers in netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("250a", 2.5e-16), ("0.002p", 2e-15), ("1e-15", 1e-15),
    ("4.5e-16", 4.5e-16), ("0.5F", 5e-16), (".5p", 5e-13), ("+1e+3", 1e3), ("12", 12.0),
    ("2.5Meg", 2.5e6), ("3m", 3e-3), ("7u", 7e-6), ("2n", 2e-9), ("1k", 1e3),
])
def test_spice_numbers_are_read_with_their_scale(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5x", "1,5f", "f", "1.5e", "--1f", "nan", "inf", "1.5ff",
                                  "", "1.2.3f"])
def test_garbled_spice_numbers_are_refused(text):
    with pytest.raises(ValueError):
        spice.number(text)
