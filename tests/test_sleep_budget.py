# ============================================================================
# test_sleep_budget.py    device sleep budget against the whole schematic
# ============================================================================

import math
from pathlib import Path

import pytest

from titrate import netlist, sleep_budget, tables
from titrate.sleep_budget import (FACTOR, Draw, Net, SleepError, agrees, flatten, largest,
                                  load_states, misplaced, parse_cells)

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wakeup_40mhz.toml"
LIMITS = ROOT / tables.LIMITS
CASES  = Path(__file__).resolve().parent / "cases"
WHOLE  = 2.8e-9

# Instances of each cell in the sleep netlist
USES = {"bias_core": 1, "ring": 1, "ring_nand_stage": 1, "ring_stage": 2,
        "ring_stage_high": 2, "tap_buffer": 1}


@pytest.fixture(scope="module")
def texts():
    return netlist.cells(netlist.load_design(DESIGN))


def devices_of(texts, states=sleep_budget.STATES):
    return flatten(parse_cells(texts), load_states(states), states)


# ----------------------------------------------------------------------------
# Whole schematic
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_budget_agrees_with_whole_schematic(tmp_path):
    corner = sleep_budget.sleep_corner("tt", LIMITS)
    result = sleep_budget.sleep_budget(netlist.load_design(DESIGN), corner, 1.32,
                                       folder=tmp_path)
    assert (corner.process, corner.temp) == ("tt", 27.0)
    assert result.whole > 0
    assert result.agrees, f"budget {result.total:.4g} A, whole {result.whole:.4g} A"
    assert misplaced(result.nets, result.voltages, 1.32) == []


@pytest.mark.ngspice
def test_command_prints_the_table(tmp_path, capsys):
    code = sleep_budget.main([str(DESIGN), "--corner", "tt", "--supply", "1.32",
                              "--limits", str(LIMITS), "--folder", str(tmp_path),
                              "--top", "5"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "xbias." in printed
    for label in ("sum of devices", "whole schematic", "ratio"):
        assert label in printed


def test_unknown_corner_fails():
    with pytest.raises(SleepError, match="no corner 'tt_hot'"):
        sleep_budget.sleep_corner("tt_hot", LIMITS)


def test_sleep_corner_runs_at_27_c():
    corner = sleep_budget.sleep_corner("ss_cold", LIMITS)
    assert (corner.process, corner.temp, corner.res) == ("ss", 27.0, "wcs")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [
    (FACTOR * 0.999,       True),
    (FACTOR * 1.001,       False),
    (1 / FACTOR * 1.001,   True),
    (1 / FACTOR * 0.999,   False),
    (1.0,                  True),
])
def test_ratio_at_each_end_of_the_factor(ratio, inside):
    assert agrees(ratio * WHOLE, WHOLE) is inside


@pytest.mark.parametrize("total, whole", [
    (1e-9, 0.0), (1e-9, -1e-9), (0.0, 1e-9), (math.nan, 1e-9), (1e-9, math.inf),
    (None, 1e-9), (True, 1e-9),
])
def test_garbled_currents_fail(total, whole):
    with pytest.raises(SleepError, match="positive current"):
        agrees(total, whole)


def test_factor_at_or_below_one_is_refused():
    with pytest.raises(ValueError):
        agrees(WHOLE, WHOLE, factor=1.0)


# ----------------------------------------------------------------------------
# Largest contributors
# ----------------------------------------------------------------------------

def test_largest_in_both_orders():
    small, big = Draw("xring.xs2.xmpi", "sg13_lv_pmos", 5e-11), \
        Draw("xbias.xm2", "sg13_lv_nmos", 1.8e-9)
    assert largest([small, big], 1) == [big]
    assert largest([big, small], 1) == [big]
    assert largest([small, big]) == [big, small]
    assert largest([big, small]) == [big, small]


def test_largest_of_nothing_fails():
    with pytest.raises(SleepError):
        largest([])


# ----------------------------------------------------------------------------
# Declared levels
# ----------------------------------------------------------------------------

def test_every_device_is_placed(texts):
    devices, nets = devices_of(texts)
    names = {device.name for device in devices}
    lines = {cell: sum(1 for line in text.splitlines()
                       if line.startswith("x") and set(line.split()) & set(sleep_budget.PORTS))
             for cell, text in texts.items()}
    assert len(devices) == sum(USES[cell] * lines[cell] for cell in USES)
    assert {"xbias.xm2", "xbias.xrb", "xring.xs1.xct", "xring.xtap.xmn5"} <= names
    assert nets["xring.xs2.np"].level == "vss"
    assert nets["xring.n2"].level == "vss"


def test_ports_take_the_level_of_their_net(texts):
    devices, _ = devices_of(texts)
    found = {device.name: device for device in devices}
    assert found["xring.xs2.xmr"].nets == ("xring.n2", "xring.ring_en_b", "vss", "vss")
    assert found["xring.xs2.xmr"].levels == ("vss", "vdd", "vss", "vss")
    assert found["xring.xs1.xmps"].levels == ("vdd", "vdd", "vdd", "vdd")


def test_missing_net_fails(texts):
    with pytest.raises(SleepError) as error:
        devices_of(texts, CASES / "sleep_states_missing_net.toml")
    assert "net nn of cell ring_stage" in str(error.value)


@pytest.mark.parametrize("case, words", [
    ("sleep_states_garbled.toml",      "sleep_states_garbled.toml"),
    ("sleep_states_bad_level.toml",    "ring.n2 is '0'"),
    ("sleep_states_unknown_net.toml",  "ring_stage.nx is not a net of cell ring_stage"),
    ("sleep_states_port_net.toml",     "ring_stage.out is a port"),
    ("sleep_states_unknown_cell.toml", "table ring_stage_low names no cell"),
    ("sleep_states_absent.toml",       "not found"),
])
def test_bad_states_fail(texts, case, words):
    with pytest.raises(SleepError) as error:
        devices_of(texts, CASES / case)
    assert words in str(error.value)


def test_misplaced_net_is_found():
    nets = {"xring.n2": Net("xring.n2", "ring", "vss"),
            "xring.xs1.ne": Net("xring.xs1.ne", "ring_nand_stage", "vdd")}
    assert misplaced(nets, {"xring.n2": 0.001, "xring.xs1.ne": 1.12}, 1.32) == []
    assert misplaced(nets, {"xring.n2": 0.9, "xring.xs1.ne": 0.5}, 1.32) == \
        [nets["xring.n2"], nets["xring.xs1.ne"]]


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_unknown_device_model_fails(texts):
    texts = dict(texts)
    texts["tap_buffer"] = texts["tap_buffer"].replace(
        ".ends tap_buffer",
        "xmh   y  tap  vss  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1\n.ends tap_buffer")
    with pytest.raises(SleepError, match="xmh is a sg13_hv_nmos"):
        devices_of(texts)


def test_element_line_fails(texts):
    texts = dict(texts)
    texts["ring"] = texts["ring"].replace(".ends ring", "r1  n1  n2  1k\n.ends ring")
    with pytest.raises(SleepError, match="'r1  n1  n2  1k' cannot be read"):
        parse_cells(texts)


def test_wrong_terminal_count_fails(texts):
    texts = dict(texts)
    texts["ring"] = texts["ring"].replace("xtap  n5  ring_en  clk_ring  vdd  vss  tap_buffer",
                                          "xtap  n5  clk_ring  vdd  vss  tap_buffer")
    with pytest.raises(SleepError, match="xtap has 4 nets, tap_buffer has 5 ports"):
        devices_of(texts)


def test_every_terminal_has_its_own_source(texts):
    devices, _ = devices_of(texts)
    deck, figures = sleep_budget.device_deck(devices, tables.Corner("tt", "tt", 27.0), 1.32,
                                             sleep_budget.find_kit())
    sources = [line.split() for line in deck.splitlines() if line.startswith("v_")]
    assert len(sources) == sum(len(sleep_budget.PORTS[device.model]) for device in devices)
    assert len({words[1] for words in sources}) == len(sources)
    assert "v_xbias_xm2_d  xbias_xm2_d  0  1.32" in deck
    assert "i(v_xbias_xm2_d)" in figures
    assert "i(v_xbias_xm2_s)" not in figures
