# ============================================================================
# test_controller_cosim.py    controller in ngspice through d_cosim
# ============================================================================

import re
from pathlib import Path

import pytest

from titrate import spice
from titrate.kit import find_kit

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "rtl" / "wakeup_ctrl.so"
OBJECTS = ROOT / "build" / "rtl" / "wakeup_ctrl_obj_dir"
PORT    = re.compile(r"VL_DATA\(\d+,(\w+),0,0\)")
VDD     = 1.2
PERIOD  = 25e-9
EN_RISE = 50e-9
EN_FALL = 1000e-9
BIAS_AT = 100e-9


def ports(kind):
    # d_cosim connects the ports in the order that vlnggen wrote them, which
    # is Verilator's and not the module's
    path = OBJECTS / f"{kind}.h"
    if not path.is_file():
        pytest.fail(f"{path}: not written, make controller builds it")
    found = PORT.findall(path.read_text())
    if not found:
        pytest.fail(f"{path}: no ports")
    return found


def deck():
    half = VDD / 2
    inputs, outputs = ports("inputs"), ports("outputs")
    if sorted(inputs) != sorted(["reset_n", "en", "bias_ok", "gate_open", "clk_ring"]) \
            or sorted(outputs) != sorted(["bias_en", "ring_en", "gate_en", "clk_ready"]):
        pytest.fail(f"unexpected ports {inputs} {outputs}")
    return "\n".join([
        "* wakeup_ctrl through d_cosim with ideal sources",
        *find_kit().corner_lines(),
        f"vres   reset_a  0  pwl(0 0 10n 0 10.1n {VDD})",
        f"ven    en_a     0  pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-10:g} {VDD} "
        f"{EN_FALL:g} {VDD} {EN_FALL + 1e-10:g} 0)",
        f"vbias  ok_a     0  pwl(0 0 {EN_RISE + BIAS_AT:g} 0 {EN_RISE + BIAS_AT + 1e-10:g} "
        f"{VDD})",
        f"vclk   clk_a    0  pulse(0 {VDD} {EN_RISE + BIAS_AT + 20e-9:g} 0.1n 0.1n "
        f"{PERIOD / 2 - 1e-10:g} {PERIOD:g})",
        "",
        "aadc  [reset_a en_a ok_a clk_a] [reset_n en bias_ok clk_ring] adc1",
        f".model adc1 adc_bridge(in_low={0.4 * VDD:g} in_high={0.6 * VDD:g})",
        "",
        "* gate latch, transparent while clk_ring is low, 0.4 ns late",
        "ainv  clk_ring  clk_low  inv1",
        ".model inv1 d_inverter(rise_delay=1p fall_delay=1p)",
        "alat  gate_en  clk_low  null  null  gate_open  null  latch1",
        ".model latch1 d_dlatch(data_delay=0.4n enable_delay=0.4n)",
        "",
        f"adut  [{' '.join(inputs)}] [{' '.join(outputs)}] null dut",
        f'.model dut d_cosim simulation="{LIBRARY}"',
        "",
        "adac  [bias_en ring_en clk_ready] [bias_en_a ring_en_a ready_a] dac1",
        f".model dac1 dac_bridge(out_low=0 out_high={VDD:g} t_rise=0.2n t_fall=0.2n)",
        "rb1   bias_en_a  0  1meg",
        "rb2   ring_en_a  0  1meg",
        "rb3   ready_a    0  1meg",
        "",
        ".control",
        "tran 0.1n 1400n",
        f"meas tran ring_on when v(ring_en_a)={half:g} rise=1",
        f"meas tran ready_on when v(ready_a)={half:g} rise=1",
        f"meas tran ready_off when v(ready_a)={half:g} fall=1",
        f"meas tran bias_off when v(bias_en_a)={half:g} fall=1",
        f"meas tran ready_last max v(ready_a) from={EN_FALL + 200e-9:g} to=1400n",
        ".endc",
        ".end",
    ])


@pytest.mark.ngspice
def test_enable_raises_clk_ready_and_disable_stops(tmp_path):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY}: no controller library, make controller builds it")
    found = spice.run(deck(), tmp_path / "cosim",
                      ("ring_on", "ready_on", "ready_off", "bias_off", "ready_last"))

    # The ring's first rising edge comes 20 ns after bias_ok, and clk_ready
    # rises on the fall of clk_ring after the 16th, a few ns late through the
    # bridges' default delays but well inside half a period
    first_edge = EN_RISE + BIAS_AT + 20e-9
    assert EN_RISE + BIAS_AT <= found["ring_on"] < first_edge
    assert found["ready_on"] == pytest.approx(first_edge + 15.5 * PERIOD, abs=3e-9)

    # After en falls, clk_ready falls once the gate has closed, and the bias
    # falls with it or later, because the latch closes while clk_ring is low
    # and the controller then drops ring_en and bias_en in the same step.
    # clk_ready does not rise again.
    assert EN_FALL < found["ready_off"] <= found["bias_off"] < EN_FALL + 200e-9
    assert found["ready_last"] < 0.1
