# ============================================================================
# test_sleep_budget.py    device sleep budget against the whole schematic
# ============================================================================

import argparse
import math
import tomllib
from pathlib import Path

import pytest

from titrate import netlist, sleep_budget, tables
from titrate.sleep_budget import (FACTOR, MARGIN, Draw, Net, Result, SleepError, agrees,
                                  flatten, largest, load_states, misplaced, off_rail,
                                  parse_cells, sleep_limit, supply_volts, under_limit)

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = ROOT / "titrate" / "starting_sizes.toml"
LIMITS   = ROOT / tables.LIMITS
CASES    = Path(__file__).resolve().parent / "cases"
WHOLE    = 2.8e-9
ROW      = 20e-9
SUPPLIES = (1.2, 1.32)

# Corner of each process, all run at 27 C
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold", "sf": "sf", "fs": "fs"}
POINTS  = [(process, supply) for process in CORNERS for supply in SUPPLIES]

# Instances of each cell in the sleep netlist
USES = {"bias_core": 1, "ring": 1, "ring_nand_stage": 1, "ring_stage": 2,
        "ring_stage_high": 2, "tap_buffer": 1, "nmos_bank": 1, "pmos_bank": 1,
        "clock_gate": 1}


@pytest.fixture(scope="module")
def texts():
    return netlist.cells(netlist.load_design(DESIGN))


@pytest.fixture(scope="module")
def sleep_point(tmp_path_factory):
    design, found = netlist.load_design(DESIGN), {}

    def point(process, supply):
        if (process, supply) not in found:
            corner = sleep_budget.sleep_corner(CORNERS[process], LIMITS)
            assert (corner.process, corner.temp) == (process, 27.0)
            folder = tmp_path_factory.mktemp(f"sleep_{process}_{supply:g}")
            found[process, supply] = sleep_budget.sleep_budget(design, corner, supply,
                                                               folder=folder)
        return found[process, supply]

    return point


def devices_of(texts, states=sleep_budget.STATES):
    return flatten(parse_cells(texts), load_states(states), states)


def write_states(path, states):
    lines = []
    for cell, table in states.items():
        lines += [f"[{cell}]", *(f'{net} = "{level}"' for net, level in table.items()), ""]
    path.write_text("\n".join(lines))
    return path


def live_states():
    with open(sleep_budget.STATES, "rb") as handle:
        return tomllib.load(handle)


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
@pytest.mark.parametrize("process, supply", POINTS)
def test_budget_agrees_at_every_point(sleep_point, process, supply):
    result = sleep_point(process, supply)
    assert result.agrees, f"budget {result.total:.4g} A, whole {result.whole:.4g} A"
    assert misplaced(result.nets, result.voltages, supply) == []


@pytest.mark.ngspice
@pytest.mark.parametrize("process, supply", POINTS)
def test_whole_macro_meets_the_sleep_row(sleep_point, process, supply):
    result = sleep_point(process, supply)
    assert under_limit(result.whole, sleep_limit(LIMITS)), \
        f"whole schematic {result.whole * 1e9:.3f} nA"


# xgate.a2 follows open_b through xmn3, whose gate clk_b is only at vdd, so
# it rests about a threshold below vdd while xmn2 below it leaks.
A2_MISS  = ("titrate:miss:clock_gate_a2_off_rail: xgate.a2, between the on xmn3 and the "
            "off xmn2 of the clock gate's input inverter, sits at {volts} V at {process} "
            "and 1.32 V, {below} mV below vdd")
A2_VOLTS = {"tt": ("1.138", 182), "ss": ("1.139", 181), "ff": ("1.140", 180),
            "sf": ("1.139", 181), "fs": ("1.139", 181)}


@pytest.mark.ngspice
@pytest.mark.parametrize("process", [
    pytest.param(process, marks=pytest.mark.xfail(
        strict=True, reason=A2_MISS.format(volts=A2_VOLTS[process][0], process=process,
                                           below=A2_VOLTS[process][1])))
    for process in CORNERS
])
def test_every_node_sits_at_a_rail(sleep_point, process):
    result = sleep_point(process, 1.32)
    found = off_rail(result.nets, result.voltages, 1.32)
    assert found == [], ", ".join(f"{net.name} at {volts:.3f} V" for net, volts in found)


# The miss above hides every other node, so these are held apart from it.
@pytest.mark.ngspice
@pytest.mark.parametrize("process", CORNERS)
def test_every_node_but_the_listed_miss_sits_at_a_rail(sleep_point, process):
    result = sleep_point(process, 1.32)
    found = [(net, volts) for net, volts in off_rail(result.nets, result.voltages, 1.32)
             if net.name != "xgate.a2"]
    assert found == [], ", ".join(f"{net.name} at {volts:.3f} V" for net, volts in found)


@pytest.mark.ngspice
def test_command_prints_the_table(tmp_path, capsys):
    code = sleep_budget.main([str(DESIGN), "--corner", "tt", "--supply", "1.32",
                              "--limits", str(LIMITS), "--folder", str(tmp_path),
                              "--top", "5"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "xbias." in printed
    assert "xgate " in printed
    for label in ("sum of devices", "whole schematic", "ratio"):
        assert label in printed


def test_command_without_a_sleep_row_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name   = "sleep"\n', 'name   = "asleep"\n'))
    code = sleep_budget.main([str(DESIGN), "--limits", str(limits),
                              "--folder", str(tmp_path / "runs")])
    assert code == 1
    assert "0 spec rows named sleep" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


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
# Sleep row
# ----------------------------------------------------------------------------

def test_sleep_row_of_the_limits():
    assert sleep_limit(LIMITS) == pytest.approx(ROW)


@pytest.mark.parametrize("current, inside", [
    (ROW * 0.999, True),
    (ROW,         True),
    (ROW * 1.001, False),
])
def test_current_at_the_sleep_row(current, inside):
    assert under_limit(current, ROW) is inside


@pytest.mark.parametrize("current, limit", [
    (math.nan, ROW), (None, ROW), (-1e-9, ROW), (1e-9, 0.0), (1e-9, "20"),
])
def test_garbled_sleep_figures_fail(current, limit):
    with pytest.raises(SleepError, match="positive current"):
        under_limit(current, limit)


SLEEP_ROW = '''
[[spec]]
name   = "sleep"
figure = "sleep.supply_na"
max    = {max}
unit   = {unit}
'''


@pytest.mark.parametrize("text, words", [
    (SLEEP_ROW.format(max=20, unit='"uA"'),           "in 'uA', not nA"),
    (SLEEP_ROW.format(max=0, unit='"nA"'),            "has max 0"),
    (SLEEP_ROW.format(max='"20"', unit='"nA"'),       "has max '20'"),
    (SLEEP_ROW.format(max="nan", unit='"nA"'),        "has max nan"),
    (SLEEP_ROW.format(max=20, unit='"nA"') * 2,       "2 spec rows named sleep"),
    (SLEEP_ROW.replace('"sleep"', '"stopped"').format(max=20, unit='"nA"'),
                                                      "0 spec rows named sleep"),
    ("[target]\nsleep = 20\n",                        "no [[spec]] rows"),
    ("[[spec]\nname = \"sleep\"\n",                   "limits.toml"),
])
def test_bad_sleep_row_fails(tmp_path, text, words):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SleepError) as error:
        sleep_limit(limits)
    assert words in str(error.value)


def test_absent_limits_file_fails(tmp_path):
    with pytest.raises(SleepError, match="limits file not found"):
        sleep_limit(tmp_path / "absent.toml")


def result_of(whole, total):
    return Result("tt", 1.32, 27.0, (Draw("xbias.xm2", "sg13_lv_nmos", total),), whole, {}, {})


def test_problems_name_the_sleep_row():
    assert sleep_budget.problems(result_of(ROW * 0.999, ROW * 0.999), ROW) == []
    found = sleep_budget.problems(result_of(ROW * 1.001, ROW * 1.001), ROW)
    assert found == ["whole schematic draws 20.020 nA, over the sleep row of 20 nA"]


# ----------------------------------------------------------------------------
# Nodes at the rails
# ----------------------------------------------------------------------------

def nets_named(*names):
    return {name: Net(name, "clock_gate", "vss") for name in names}


@pytest.mark.parametrize("voltage, off", [
    (MARGIN * 0.98,         False),
    (MARGIN * 1.02,         True),
    (1.32 - MARGIN * 0.98,  False),
    (1.32 - MARGIN * 1.02,  True),
    (-MARGIN * 1.02,        True),
    (0.66,                  True),
])
def test_node_at_each_end_of_the_margin(voltage, off):
    nets = nets_named("xgate.b2")
    assert off_rail(nets, {"xgate.b2": voltage}, 1.32) == \
        ([(nets["xgate.b2"], voltage)] if off else [])


def test_farthest_node_first_in_both_orders():
    near, far = ("xgate.b2", 0.2), ("xgate.a2", 0.62)
    for order in ((near, far), (far, near)):
        nets = nets_named(*(name for name, _ in order))
        found = off_rail(nets, dict(order), 1.32)
        assert [(net.name, volts) for net, volts in found] == [far, near]


@pytest.mark.parametrize("voltages", [
    {}, {"xgate.a2": math.nan}, {"xgate.a2": None}, {"xgate.a2": "1.1"},
])
def test_missing_or_garbled_node_voltage_fails(voltages):
    with pytest.raises(SleepError, match="xgate.a2 has no usable voltage"):
        off_rail(nets_named("xgate.a2"), voltages, 1.32)


# ----------------------------------------------------------------------------
# Supply option
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, volts", [("1.2", 1.2), ("1.32", 1.32), ("0.001", 0.001)])
def test_supply_option_reads_volts(text, volts):
    assert supply_volts(text) == volts
    assert sleep_budget.parser().parse_args([str(DESIGN), "--supply", text]).supply == volts


def test_supply_option_defaults_to_1_32():
    assert sleep_budget.parser().parse_args([str(DESIGN)]).supply == 1.32


@pytest.mark.parametrize("text", ["0", "-0.001", "-1.32", "nan", "inf", "1.32V", "", "x"])
def test_bad_supply_fails(text, capsys):
    with pytest.raises(argparse.ArgumentTypeError, match="not a positive supply"):
        supply_volts(text)
    with pytest.raises(SystemExit) as stop:
        sleep_budget.main([str(DESIGN), "--supply", text])
    assert stop.value.code == 2
    assert "--supply" in capsys.readouterr().err


@pytest.mark.parametrize("supply", [0.0, -1.2, math.nan, None, True])
def test_bad_supply_is_refused_before_a_run(tmp_path, supply):
    corner = sleep_budget.sleep_corner("tt", LIMITS)
    with pytest.raises(SleepError, match="supply must be a positive number of V"):
        sleep_budget.sleep_budget(netlist.load_design(DESIGN), corner, supply,
                                  folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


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


def test_instance_sums_in_both_orders():
    ring = [Draw("xring.xs2.xmpi", "sg13_lv_pmos", 5e-11),
            Draw("xring.xs1.xmps", "sg13_lv_pmos", 2e-10)]
    gate = [Draw("xgate.xmn2", "sg13_lv_nmos", 1e-10)]
    for draws in (ring + gate, gate + ring):
        found = sleep_budget.by_instance(draws)
        assert [name for name, _ in found] == ["xring", "xgate"]
        assert found[0][1] == pytest.approx(2.5e-10)


def test_instance_sums_of_nothing_fail():
    with pytest.raises(SleepError):
        sleep_budget.by_instance([])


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
    assert {"xbias.xm2", "xbias.xrb", "xring.xs1.xct", "xring.xtap.xmn5",
            "xgate.xmn2", "xgate.xmp11"} <= names
    assert nets["xring.np2"].level == "vss"
    assert nets["xring.n2"].level == "vss"
    assert (nets["xgate.a2"].level, nets["xgate.b2"].level) == ("vdd", "vss")
    assert (nets["gate_open"].level, nets["clk_out"].level) == ("vss", "vss")


def units_design(stage, bias):
    design = netlist.load_design(DESIGN)
    for section, count in (("ring_stage", stage), ("bias", bias)):
        for device in netlist.UNIT_DEVICES[section]:
            design["sizing"][section][device]["units"] = count
    return design


# Five stages with two starving devices each, and three bias mirror devices
@pytest.mark.parametrize("stage, bias", [(2, 3), (3, 2)])
def test_every_unit_is_a_device_with_the_same_levels(texts, stage, bias):
    single, _ = devices_of(texts)
    devices, _ = devices_of(netlist.cells(units_design(stage, bias)))
    assert len(devices) == len(single) + 5 * 2 * (stage - 1) + 3 * (bias - 1)
    found = {device.name: device for device in devices}
    groups = [[f"xring.{bank}.{prefix}{(number - 1) * stage + unit}" for unit in range(stage)]
              for number in range(1, 6) for bank, prefix in (("xnb", "xmns"), ("xpb", "xmps"))]
    groups += [[f"xring.{bank}.{prefix}{unit}" for unit in range(bias)]
               for bank, prefix in (("xnb", "xdn"), ("xnb", "xmm"), ("xpb", "xdp"))]
    for names in groups:
        assert {(found[name].nets, found[name].levels, found[name].params)
                for name in names} == {(found[names[0]].nets, found[names[0]].levels,
                                        found[names[0]].params)}
    assert found[f"xring.xnb.xmns{2 * stage + 1}"].nets == \
        ("xring.nn3", "vbn", "vss", "vss")
    assert found[f"xring.xnb.xmns{2 * stage + 1}"].levels == ("vss", "vss", "vss", "vss")
    assert found["xring.xpb.xdp2" if bias == 3 else "xring.xpb.xdp1"].levels == \
        ("vdd", "vdd", "vdd", "vdd")


@pytest.mark.ngspice
def test_budget_agrees_with_units_at_tt(tmp_path):
    corner = sleep_budget.sleep_corner("tt", LIMITS)
    result = sleep_budget.sleep_budget(units_design(2, 2), corner, 1.32, folder=tmp_path)
    assert len(result.draws) > len(devices_of(netlist.cells(netlist.load_design(DESIGN)))[0])
    assert result.agrees, f"budget {result.total:.4g} A, whole {result.whole:.4g} A"
    assert misplaced(result.nets, result.voltages, 1.32) == []


def test_tap_buffer_sits_inside_the_ring(texts):
    cells = parse_cells(texts)
    assert [part.model for part in cells["ring"].instances].count("tap_buffer") == 1
    assert not any("tap_buffer" in line for line in sleep_budget.TOP_LINES)


def test_ports_take_the_level_of_their_net(texts):
    devices, _ = devices_of(texts)
    found = {device.name: device for device in devices}
    assert found["xring.xs2.xmr"].nets == ("xring.n2", "xring.ring_en_b", "vss", "vss")
    assert found["xring.xs2.xmr"].levels == ("vss", "vdd", "vss", "vss")
    assert found["xring.xpb.xmps0"].nets == ("xring.np1", "vbp", "vdd", "vdd")
    assert found["xring.xpb.xmps0"].levels == ("vdd", "vdd", "vdd", "vdd")
    assert found["xring.xs2.xmh"].nets[0] == "xring.np2"
    assert found["xgate.xmn3"].nets == ("xgate.open_b", "xgate.clk_b", "xgate.a2", "vss")
    assert found["xgate.xmn3"].levels == ("vdd", "vdd", "vdd", "vss")
    assert found["xgate.xmn2"].levels == ("vdd", "vss", "vss", "vss")
    assert found["xgate.xmp1"].nets == ("xgate.clk_b", "clk_ring", "vdd", "vdd")


# The missing-net cases are cut from the live states file, so a template
# change that renames other nets leaves the case about the one net it drops.
@pytest.mark.parametrize("cell, net, words", [
    ("ring",       "nn3",       "net nn3 of cell ring"),
    ("clock_gate", "a2",        "net a2 of cell clock_gate"),
    ("top",        "gate_open", "net gate_open of cell top"),
])
def test_missing_net_fails(texts, tmp_path, cell, net, words):
    states = live_states()
    del states[cell][net]
    with pytest.raises(SleepError) as error:
        devices_of(texts, write_states(tmp_path / "states.toml", states))
    assert words in str(error.value)


def test_live_states_cover_the_macro(texts, tmp_path):
    copy = write_states(tmp_path / "states.toml", live_states())
    assert devices_of(texts, copy) == devices_of(texts)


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
