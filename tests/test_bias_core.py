# ============================================================================
# test_bias_core.py    bias generator and ring on the schematic
# ============================================================================

from pathlib import Path

import pytest

from titrate import netlist, spice, tables
from titrate.kit import find_kit

ROOT      = Path(__file__).resolve().parents[1]
DESIGN    = ROOT / "designs" / "wakeup_40mhz.sized.toml"
LIMITS    = ROOT / "signoff" / "wakeup_clock.limits.toml"
RAIL      = 0.05
SLEEP_MAX = 20e-9
READY_MAX = 150e-9
EN_AT     = 10e-9
STARTUP   = "xsu   y     su_b     vdd"
HELD_OFF  = "xsu   y     vdd      vdd"
PASSIVES  = ("rppd", "cap_cmim")
DEVICES   = ("sg13_lv_nmos", "sg13_lv_pmos")


def design():
    return netlist.load_design(DESIGN)


def corner(name):
    for entry in tables.corners(LIMITS):
        if entry.name == name:
            return entry
    raise KeyError(name)


def sleep_corner(process):
    return tables.Corner(f"{process}_27", process, 27.0)


def bench(title, where, supply, body, control, bias=None):
    kit = find_kit()
    cells = netlist.cells(design())
    if bias is not None:
        cells["bias_core"] = bias
    return "\n".join([
        title,
        *kit.corner_lines(where.process, where.res, where.cap),
        f".temp {where.temp:g}",
        *cells.values(),
        f"vdd   vdd  0  {supply:g}",
        "vss   vss  0  0",
        "xbias vbn  vbp  bias_en  bias_ok  vdd  vss  bias_core",
        "xring vbn  vbp  ring_en  clk_ring  vdd  vss  ring",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_only_kit_devices_and_passives():
    text = netlist.bias_core(design())
    body = [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    assert body
    for words in body:
        assert words[0].startswith("x"), words
        model = next(word for word in words[1:] if "=" not in word and
                     (word.startswith("sg13_") or word in PASSIVES or word == words[-1]))
        assert any(word in DEVICES + PASSIVES for word in words), words
        assert model


def test_start_up_device_line_is_where_the_test_expects():
    assert netlist.bias_core(design()).count(STARTUP) == 1


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

STUCK_MISS = ("titrate:miss:stuck_loop_ff_hot: at ff, 125 C leakage alone starts the loop "
              "with the start-up device held off, so no stuck state exists there")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [
    "tt", "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=STUCK_MISS)),
])
def test_loop_stays_off_without_start_up(name, tmp_path):
    supply = 1.2
    held = netlist.bias_core(design()).replace(STARTUP, HELD_OFF)
    deck = bench(
        "* loop with its start-up device held off", corner(name), supply,
        [f"vbias bias_en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + 1e-10:g} {supply:g})",
         "vring ring_en 0 0"],
        ["tran 0.1n 400n",
         "meas tran loop_v max v(xbias.x) from=100n to=400n",
         "meas tran ok_v max v(bias_ok) from=0 to=400n",
         "meas tran node_v max v(xbias.ok) from=100n to=400n",
         "meas tran vbn_v find v(vbn) at=400n"],
        bias=held)
    found = spice.run(deck, tmp_path / "held", ("loop_v", "ok_v", "node_v", "vbn_v"))

    # R_bias still feeds the diode, so vbn is up while the loop is off
    assert found["vbn_v"] > 0.3
    assert found["loop_v"] < 0.02
    assert found["ok_v"] < RAIL
    assert found["node_v"] < 0.1 * supply


@pytest.mark.ngspice
def test_bias_ok_within_150_ns_at_ss_cold_low_supply(tmp_path):
    supply = 1.08
    deck = bench(
        "* bias_ok after bias_en", corner("ss_cold"), supply,
        [f"vbias bias_en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + 1e-10:g} {supply:g})",
         "vring ring_en 0 0"],
        ["tran 0.1n 400n",
         f"meas tran ok_at when v(bias_ok)={supply / 2:g} rise=1",
         f"let ready = ok_at - {EN_AT:g}",
         "print ready",
         "meas tran ok_end find v(bias_ok) at=400n"])
    found = spice.run(deck, tmp_path / "ready", ("ready", "ok_end"))
    assert 0 < found["ready"] < READY_MAX
    assert found["ok_end"] > supply - RAIL


# ----------------------------------------------------------------------------
# Sleep
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_sleep_nodes_on_rails_and_current(process, tmp_path):
    supply = 1.32
    deck = bench(
        f"* sleep operating point at {process}", sleep_corner(process), supply,
        ["vbias bias_en 0 0", "vring ring_en 0 0"],
        ["op", "print all", "let sleep_na = -i(vdd) * 1e9", "print sleep_na"])
    found = spice.run(deck, tmp_path / "sleep", ("sleep_na",))

    nodes = {name: value for name, value in found.items()
             if "#" not in name and name not in ("sleep_na",)}
    assert len(nodes) > 40
    floating = {name: value for name, value in nodes.items()
                if min(abs(value), abs(value - supply)) > RAIL}
    assert not floating
    assert 0 < found["sleep_na"] < SLEEP_MAX * 1e9
