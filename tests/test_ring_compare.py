# ============================================================================
# test_ring_compare.py    extracted ring against its schematic in the macro
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from titrate import benches, netlist, ring_compare
from titrate.bias_compare import CompareError
from titrate.kit import find_kit

ROOT      = Path(__file__).resolve().parents[1]
DESIGN    = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS    = ROOT / "signoff" / "wakeup_clock.limits.toml"
EXTRACTED = ROOT / "build" / "signoff" / "wakeup_clock" / "netlists" / "ring.spice"
CASES     = Path(__file__).parent / "cases"
FLAT      = CASES / "ring_compare_flat.spice"
SCHEMATIC = CASES / "ring_compare_schematic.spice"
CORNERS   = CASES / "ring_compare_limits.toml"
NETS      = ("n1", "n2", "n3")


def design():
    return netlist.load_design(DESIGN)


def flat_with(old, new, text=None):
    text = FLAT.read_text() if text is None else text
    assert old in text
    return text.replace(old, new)


def renamed(net, name, text=None):
    text = FLAT.read_text() if text is None else text
    return re.sub(rf"\b{net}(?=__|\s|$)", name, text, flags=re.MULTILINE)


# ----------------------------------------------------------------------------
# Subcircuit swap
# ----------------------------------------------------------------------------

def test_ring_block_is_swapped_for_the_extracted_one():
    macro = netlist.wakeup_clock(design())
    swapped = ring_compare.swap_ring(macro, FLAT.read_text())
    assert swapped.count(".subckt ring vbn vbp ring_en clk_ring vdd vss") == 1
    assert "X6 n1 vss cap_cmim l=2u w=2u" in swapped
    assert "xs1   n5  ring_en  ring_en_b  n1  np1  nn1  vdd  vss  ring_nand_stage" not in swapped

    # Every line outside the ring block is kept
    first, last = ring_compare.cell_block(macro, "macro")
    start, end = ring_compare.cell_block(swapped, "swapped")
    old, new = macro.splitlines(), swapped.splitlines()
    assert old[:first] == new[:start]
    assert old[last + 1:] == new[end + 1:]
    assert swapped.endswith("\n") == macro.endswith("\n")


def macro_with(old, new):
    macro = netlist.wakeup_clock(design())
    assert macro.count(old) == 1
    return macro.replace(old, new)


RING_HEAD = ".subckt ring vbn vbp ring_en clk_ring vdd vss"


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace(RING_HEAD, ".subckt loop vbn vbp ring_en clk_ring vdd vss")
     .replace(".ends ring\n", ".ends loop\n"), "schematic macro: holds 0 .subckt ring"),
    (lambda text: text + "\n" + text[text.index(RING_HEAD):text.index(".ends ring\n") + 11],
     "schematic macro: holds 2 .subckt ring"),
    (lambda text: text.replace(RING_HEAD, RING_HEAD.replace("vdd vss", "vss vdd")),
     "schematic macro: ring ports are"),
    (lambda text: text.replace(RING_HEAD, RING_HEAD + " extra"),
     "schematic macro: ring ports are"),
])
def test_macro_without_one_ring_of_its_ports_is_refused(edit, match):
    macro = edit(netlist.wakeup_clock(design()))
    with pytest.raises(CompareError, match=match):
        ring_compare.swap_ring(macro, FLAT.read_text())


OTHER_CELL = ".ends ring\n\n.subckt other a b\nR0 a b 1\n.ends other\n"


@pytest.mark.parametrize("text, match", [
    (flat_with("subckt ring vbn", "subckt loop vbn").replace(".ends ring", ".ends loop"),
     "extracted netlist: holds 0 .subckt ring"),
    (FLAT.read_text() + FLAT.read_text(), "extracted netlist: holds 2 .subckt ring"),
    (flat_with("vbn vbp ring_en clk_ring vdd vss", "vbn vbp ring_en clk_ring vdd"),
     "extracted netlist: ring ports are"),
    (flat_with("vbn vbp ring_en", "vbp vbn ring_en"), "extracted netlist: ring ports are"),
    (flat_with(".ends ring\n", OTHER_CELL), "holds 2 .subckt blocks, a flat netlist"),
    (flat_with("X6 n1 vss cap_cmim", "X7 n1 n2 n3 vdd vss tap_buffer\nX6 n1 vss cap_cmim"),
     "instantiates tap_buffer, a cell of the macro"),
    (flat_with(".ends ring", ".ends other"), ".ends other closes .subckt ring"),
    (flat_with(".ends ring\n", ""), ".subckt ring has no .ends"),
    (flat_with("C6 n3 vdd", ".subckt inner a\n.ends inner\nC6 n3 vdd"),
     "a .subckt opens inside .subckt ring"),
])
def test_extracted_netlist_that_cannot_be_swapped_in_is_refused(text, match):
    with pytest.raises(CompareError, match=match):
        ring_compare.swap_ring(netlist.wakeup_clock(design()), text)


def test_decks_differ_in_the_ring_alone():
    point = ring_compare.corner_points(["ss_cold"], LIMITS)[0]
    kit = find_kit()
    for bench in (ring_compare.RUN, ring_compare.DRIFT):
        schematic = ring_compare.bench_deck(bench, design(), point, kit)
        extracted = ring_compare.bench_deck(bench, design(), point, kit, FLAT.read_text())
        assert schematic == benches.deck(bench, design(), point.corner, 1.2, kit)
        assert extracted == schematic.replace(
            netlist.wakeup_clock(design()),
            ring_compare.swap_ring(netlist.wakeup_clock(design()), FLAT.read_text()))
        assert ".lib cornerMOSlv.lib mos_ss" in extracted.splitlines()
        assert "X0 n2__a_1_2t0 n1 vdd__label5xt0" in extracted


@pytest.mark.signoff_output
def test_extracted_ring_swaps_in():
    text = ring_compare.read_netlist(EXTRACTED)
    swapped = ring_compare.swap_ring(netlist.wakeup_clock(design()), text)
    assert swapped.count(RING_HEAD) == 1
    assert "xnb   vbn  vbp  nn1  nn2  nn3  nn4  nn5  vss  nmos_bank" not in swapped


# ----------------------------------------------------------------------------
# Capacitance sums
# ----------------------------------------------------------------------------

def wired(text=None, nets=NETS):
    rows = ring_compare.wiring(FLAT.read_text() if text is None else text,
                               [SCHEMATIC.read_text()], nets)
    return {row.net: row for row in rows}


@pytest.mark.parametrize("net, pieces, count, rails, others", [
    ("n1", 2, 4, 1.5e-15 + 250e-18,  2e-15 + 1e-15),
    ("n2", 2, 3, 3e-18,              2e-15 + 0.5e-15),
    ("n3", 1, 3, 0.45e-15,           1e-15 + 0.5e-15),
])
def test_capacitors_on_every_piece_of_a_net_are_summed(net, pieces, count, rails, others):
    row = wired()[net]
    assert (row.pieces, row.capacitors, row.mapping) == (pieces, count, "label")
    assert row.rails == pytest.approx(rails, rel=1e-12)
    assert row.others == pytest.approx(others, rel=1e-12)
    assert row.total == pytest.approx(rails + others, rel=1e-12)


def test_terminals_are_counted_from_the_schematic():
    assert {net: row.terminals for net, row in wired().items()} == {"n1": 5, "n2": 4, "n3": 4}


@pytest.mark.parametrize("old, new", [
    ("C0 n1 vss 1.5f", "C0 n1 vss 1.5x"),
    ("C0 n1 vss 1.5f", "C0 n1 vss f"),
    ("C0 n1 vss 1.5f", "C0 n1 vss nan"),
    ("C0 n1 vss 1.5f", "C0 n1 vss -1.5f"),
    ("C0 n1 vss 1.5f", "C0 n1 vss"),
    ("C0 n1 vss 1.5f", "C0 n1 vss 1.5f m=2"),
    ("C1 n1__a_3_4t1 vdd__label5xt0 250a", "C1 n1__a_3_4t1 vdd__label5xt0 250aF"),
    ("R0 n1 n1__a_3_4t1 12.5", "R0 n1 n1__a_3_4t1 12.5ohm"),
    ("C6 n3 vdd 4.5e-16", "C6 n3 vdd 4.5e-16\nL0 n3 vdd 1n"),
    ("C6 n3 vdd 4.5e-16", "C6 n3 vdd 4.5e-16\n.param extra = 1"),
    ("X6 n1 vss cap_cmim l=2u w=2u", "X6 n1 vss cap_cmim l=2u w=2u 3"),
])
def test_garbled_element_fails(old, new):
    with pytest.raises(CompareError, match="cannot be read"):
        wired(flat_with(old, new))


def test_garbled_device_size_fails():
    with pytest.raises(CompareError, match="w=1uu cannot be read"):
        wired(flat_with("sg13_lv_pmos w=1u l=0.13u\nX3", "sg13_lv_pmos w=1uu l=0.13u\nX3"))


# ----------------------------------------------------------------------------
# Net mapping
# ----------------------------------------------------------------------------

# A net is found by its label alone; one named after a pin or left unnamed fails
@pytest.mark.parametrize("name", ["xc_out", "xa_in", "a_5_6"])
def test_net_without_its_label_fails(name):
    with pytest.raises(CompareError, match="n1: no extracted net carries its label"):
        wired(renamed("n1", name))


@pytest.mark.parametrize("old, new, match", [
    ("X6 n1 vss cap_cmim", "X6 n2 vss cap_cmim", "n1: .* 1 cap_cmim top missing"),
    ("X4 n1__a_3_4t1 n3 vdd vdd sg13_lv_pmos w=1u", "X4 n1__a_3_4t1 n3 vdd vdd sg13_lv_pmos w=2u",
     "n1: extracted net n1 reaches other devices"),
    ("X1 n2 n1__a_3_4t1 vss", "X1 n1__a_3_4t1 n2 vss", "n1: .* sg13_lv_nmos sd extra"),
])
def test_net_reaching_other_devices_fails(old, new, match):
    with pytest.raises(CompareError, match=match):
        wired(flat_with(old, new))


def test_net_missing_from_both_sides_fails():
    with pytest.raises(CompareError, match="n4: not a net of the schematic ring"):
        wired(nets=("n1", "n4"))


def test_net_missing_from_the_extraction_fails():
    text = "\n".join(line for line in FLAT.read_text().splitlines()
                     if " n3" not in line and not line.startswith("+"))
    with pytest.raises(CompareError, match="n3: no extracted net carries its label"):
        wired(text, ("n3",))


@pytest.mark.signoff_output
def test_extracted_ring_nets_are_all_labelled():
    rows = ring_compare.wiring(ring_compare.read_netlist(EXTRACTED),
                               netlist.cells(design()).values())
    assert [row.net for row in rows] == [*ring_compare.STAGE_NETS, *ring_compare.INNER_NETS]
    assert all(row.mapping == "label" and row.total > 0 for row in rows)
    assert [row.terminals for row in rows[:5]] == [6, 6, 6, 6, 8]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_run_corners_are_found_at_the_bench_supply():
    where = ring_compare.corner_points(["ff_hot", "tt"], CORNERS)
    assert [point.corner.name for point in where] == ["ff_hot", "tt"]
    assert [point.supply for point in where] == [1.2, 1.2]
    assert where[0].corner.res == "bcs"


def test_drift_runs_at_every_corner_at_its_own_supply():
    where, maximum = ring_compare.drift_points(CORNERS)
    assert [(point.corner.name, point.supply) for point in where] == \
        [("tt", 1.2), ("ss_cold", 1.08), ("ff_hot", 1.32)]
    assert maximum == 8.0


def test_project_limits_give_seven_drift_corners():
    where, maximum = ring_compare.drift_points(LIMITS)
    assert [point.corner.name for point in where] == \
        ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
    assert maximum == 8


def limits_with(tmp_path, old, new):
    text = CORNERS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


DRIFT_ROW = 'name   = "drift"\nfigure = "drift.drift_pct"\nmax    = 8\n'


def test_drift_row_corners_narrow_the_runs(tmp_path):
    path = limits_with(tmp_path, 'max    = 8\n', 'max    = 8\ncorners = ["ff_hot", "tt"]\n')
    where, _ = ring_compare.drift_points(path)
    assert [point.corner.name for point in where] == ["ff_hot", "tt"]


@pytest.mark.parametrize("old, new, match", [
    ('name   = "drift"', 'name   = "drift_wide"', "holds 0 spec rows named drift"),
    (DRIFT_ROW, DRIFT_ROW + '\n[[spec]]\n' + DRIFT_ROW, "holds 2 spec rows named drift"),
    ('figure = "drift.drift_pct"', 'figure = "run.freq_mhz"', "judges 'run.freq_mhz'"),
    ('max    = 8\n', 'max    = 8\nat     = {vdd = [1.08, 1.2]}\n', "sets at ="),
    ('max    = 8\n', 'max    = "8"\n', "no numeric max"),
    ('max    = 8\n', 'max    = 8\ncorners = ["tt", "nominal"]\n', "names no corner nominal"),
    ('max    = 8\n', 'max    = 8\ncorners = []\n', "corners must be a list"),
    ('max    = 8\n', 'max    = 8\ncorners = "tt"\n', "corners must be a list"),
])
def test_drift_row_that_cannot_be_run_fails(tmp_path, old, new, match):
    with pytest.raises(CompareError, match=match):
        ring_compare.drift_points(limits_with(tmp_path, old, new))


@pytest.mark.parametrize("old, new, match", [
    ("vdd     = 1.08", 'vdd     = "1.08"', "ss_cold: vdd must be a positive number"),
    ("vdd     = 1.08", "vdd     = 0", "ss_cold: vdd must be a positive number"),
    ("vdd     = 1.08", "vdd     = true", "ss_cold: vdd must be a positive number"),
    ("vdd     = 1.08\n", "", "ss_cold: vdd must be a positive number"),
    ('name    = "ff_hot"', 'name    = "tt"', "corner tt is given twice"),
    ('process = "ff"', 'process = "nokit"', "not a MOS corner"),
    ("temp    = 125", "temp    = hot", "limits"),
])
def test_corner_that_cannot_be_read_fails(tmp_path, old, new, match):
    path = limits_with(tmp_path, old, new)
    with pytest.raises(CompareError, match=match):
        ring_compare.corner_points(["tt"], path)
    with pytest.raises(CompareError, match=match):
        ring_compare.drift_points(path)


def test_unknown_run_corner_fails():
    with pytest.raises(CompareError, match="no corner ss_hot"):
        ring_compare.corner_points(["tt", "ss_hot"], CORNERS)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CompareError, match="not found"):
        ring_compare.drift_points(tmp_path / "limits.toml")


def test_drift_jobs_go_first():
    run = ring_compare.corner_points(["tt"], CORNERS)
    drift, _ = ring_compare.drift_points(CORNERS)
    labels = [job.label for job in ring_compare.jobs(run, drift)]
    assert labels == ["drift_schematic_tt", "drift_extracted_tt", "drift_schematic_ss_cold",
                      "drift_extracted_ss_cold", "drift_schematic_ff_hot",
                      "drift_extracted_ff_hot", "run_schematic_tt", "run_extracted_tt"]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def measures(figures):
    """{(bench, side, corner): Measure} from {(bench, side, corner): figures}."""
    return {key: ring_compare.Measure(*key, figures=found) for key, found in figures.items()}


RUN_FIGURES   = {"freq_mhz": 46.64011, "supply_ua": 23.67517}
DRIFT_FIGURES = {"drift_pct": 2.5}


def results(extracted_run=None, extracted_drift=None):
    found = {}
    for corner in ("tt", "ff_hot"):
        found[("run", "schematic", corner)] = RUN_FIGURES
        found[("run", "extracted", corner)] = extracted_run or RUN_FIGURES
        found[("drift", "schematic", corner)] = DRIFT_FIGURES
        found[("drift", "extracted", corner)] = extracted_drift or DRIFT_FIGURES
    return measures(found)


def test_every_figure_gets_a_row():
    rows = ring_compare.table_rows(results(), ["tt", "ff_hot"], ["tt", "ff_hot"])
    assert [(row.corner, row.figure) for row in rows] == [
        ("tt", "freq_mhz"), ("tt", "supply_ua"), ("ff_hot", "freq_mhz"),
        ("ff_hot", "supply_ua"), ("tt", "drift_pct"), ("ff_hot", "drift_pct")]
    assert ring_compare.failures(rows) == []


@pytest.mark.parametrize("value", ["absent", None, math.nan, math.inf, "46.6", True])
@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_missing_or_garbled_figure_fails(side, value):
    broken = {key: entry for key, entry in RUN_FIGURES.items() if key != "freq_mhz"}
    if value != "absent":
        broken["freq_mhz"] = value
    sides = (broken, RUN_FIGURES) if side == "schematic" else (RUN_FIGURES, broken)
    row = ring_compare.compare("tt", "freq_mhz", *(found.get("freq_mhz") for found in sides))
    assert row.problem == f"missing in {side}"
    assert getattr(row, side) is None and row.change is None
    assert ring_compare.failures([row]) == [f"tt freq_mhz: missing in {side}"]


def test_failed_run_is_listed_with_its_rows():
    found = results()
    found[("drift", "extracted", "tt")] = ring_compare.Measure(
        "drift", "extracted", "tt", error="ngspice exited with status 1")
    rows = ring_compare.table_rows(found, ["tt"], ["tt"])
    problems = ring_compare.failures(rows, ring_compare.run_errors(found))
    assert problems == ["drift extracted at tt: ngspice exited with status 1",
                        "tt drift_pct: missing in extracted"]


@pytest.mark.parametrize("schematic, extracted, share", [
    (46.64011, 35.32419, -24.2623), (35.32419, 46.64011, 32.0345), (2.0, 2.0, 0.0),
])
def test_change_is_against_the_schematic(schematic, extracted, share):
    row = ring_compare.compare("tt", "freq_mhz", schematic, extracted)
    assert row.change == pytest.approx(extracted - schematic)
    assert row.share == pytest.approx(share, abs=1e-4)


def test_change_from_a_zero_figure_is_infinite():
    assert ring_compare.compare("tt", "drift_pct", 0.0, 0.0).share == 0.0
    assert ring_compare.compare("tt", "drift_pct", 0.0, 0.1).share == math.inf


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_row_cells_show_units_and_changes():
    row = ring_compare.compare("ss_cold", "freq_mhz", 46.64011, 35.32419)
    assert ring_compare.cells(row) == ["ss_cold", "freq_mhz (MHz)", "46.6401", "35.3242",
                                       "-11.3159", "-24.26"]
    row = ring_compare.compare("tt", "drift_pct", 2.5, 2.75)
    assert ring_compare.cells(row) == ["tt", "drift_pct (%)", "2.500", "2.750", "+0.250",
                                       "+10.00"]
    row = ring_compare.compare("tt", "supply_ua", None, 22.79869)
    assert ring_compare.cells(row) == ["tt", "supply_ua (uA)", "missing", "22.799", "-", "-"]
    row = ring_compare.compare("tt", "drift_pct", 1e-6, 0.5)
    assert ring_compare.cells(row)[5] == "+5e+07"


def test_text_table_lines_up_its_columns():
    rows = [ring_compare.compare("tt", "freq_mhz", 46.64011, 35.32419),
            ring_compare.compare("ss_cold", "drift_pct", 2.5, None)]
    lines = ring_compare.text_table(ring_compare.HEADINGS,
                                    [ring_compare.cells(row) for row in rows]).splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("Corner   Figure          Schematic  Extracted")
    assert lines[1].index("46.6401") == lines[0].index("Schematic")
    assert lines[2].index("missing") == lines[0].index("Extracted")
    assert all(line == line.rstrip() for line in lines)


def test_markdown_tables_have_one_line_a_row():
    rows = ring_compare.table_rows(results(), ["tt", "ff_hot"], ["tt", "ff_hot"])
    lines = ring_compare.markdown_table(rows, "make it", 8.0).splitlines()
    assert "`make it`" in lines[0] and "8 %" in lines[0]
    assert lines[2] == "| Corner | Figure | Schematic | Extracted | Change | Change (%) |"
    assert lines[3] == "|--------|--------|-----------|-----------|--------|------------|"
    assert lines[4:] == ["| " + " | ".join(ring_compare.cells(row)) + " |" for row in rows]

    table = ring_compare.markdown_wiring(list(wired().values())).splitlines()
    assert table[2].startswith("| Net | Found by | Pieces |")
    assert table[4] == "| n1 | label | 2 | 4 | 5 | 1.750 | 3.000 | 4.750 |"
    assert len(table) == 4 + len(NETS)


def test_time_table_shows_a_failed_run():
    found = results()
    found[("run", "schematic", "tt")].seconds = 23.09
    lines = ring_compare.time_table(found, 61.2).splitlines()
    assert lines[1].split() == ["run", "schematic", "tt", "23.1"]
    assert lines[2].split() == ["run", "extracted", "tt", "-"]
    assert lines[-1].split() == ["wall", "time", "61.2"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_is_read():
    arguments = ring_compare.parser().parse_args(["ring.spice", "--corners", "tt, ff_hot",
                                                  "--workers", "3", "--markdown"])
    assert (arguments.extracted, arguments.corners, arguments.workers, arguments.markdown) == \
        ("ring.spice", ["tt", "ff_hot"], 3, True)
    defaults = ring_compare.parser().parse_args([])
    assert defaults.extracted == str(ring_compare.EXTRACTED)
    assert defaults.corners == list(ring_compare.CORNERS)
    assert defaults.workers == 4


@pytest.mark.parametrize("option, value", [("--corners", "tt,,ff_hot"), ("--corners", "tt,"),
                                           ("--corners", "tt,tt"), ("--workers", "0"),
                                           ("--workers", "two")])
def test_bad_command_line_is_refused(option, value):
    with pytest.raises(SystemExit) as stopped:
        ring_compare.parser().parse_args([option, value])
    assert stopped.value.code == 2


def test_missing_netlist_stops_the_command(tmp_path, capsys):
    assert ring_compare.main([str(tmp_path / "ring.spice"), "--folder", str(tmp_path)]) == 1
    assert "netlist not found" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
