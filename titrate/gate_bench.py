# ============================================================================
# gate_bench.py    controller, clock gate and tap buffer through d_cosim
# ============================================================================

import re
import resource
from dataclasses import dataclass
from pathlib import Path

from titrate import netlist, spice, tables, target, waveform

ROOT       = Path(__file__).resolve().parents[1]
LIBRARY    = ROOT / "build" / "rtl" / "wakeup_ctrl.so"
OBJECTS    = ROOT / "build" / "rtl" / "wakeup_ctrl_obj_dir"
PORT       = re.compile(r"VL_DATA\(\d+,(\w+),0,0\)")
PERIOD     = 25e-9        # tap source, 40 MHz
BIAS_START = 50e-9        # bias_ok after bias_en
STEP       = 50e-12
STOP       = 1700e-9
WAVES      = "waves.txt"
COLUMNS    = ("time", "v(clk_out)", "v(clk_ready_a)", "v(en_a)", "v(ring_en_a)")

# The two full cycles drop en at different phases of the clock, and the third
# drops it during the count
ENABLES = ((10e-9, 560.3e-9), (640e-9, 1197.7e-9), (1280e-9, 1480e-9))

# The three corners of the bench, each with its supply
CORNERS = (("tt", 1.2), ("ss_cold", 1.08), ("ff_hot", 1.32))


class BenchError(Exception):
    pass


def ports(kind):
    # d_cosim connects the ports in the order that vlnggen wrote them
    path = OBJECTS / f"{kind}.h"
    try:
        found = PORT.findall(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: not written, make controller builds it") from None
    if not found:
        raise BenchError(f"{path}: no ports")
    return found


def enable_source(supply):
    points = ["0 0"]
    for rise, fall in ENABLES:
        points += [f"{rise:g} 0", f"{rise + 1e-10:g} {supply:g}",
                   f"{fall:g} {supply:g}", f"{fall + 1e-10:g} 0"]
    return f"ven    en_a  0  pwl({' '.join(points)})"


def load_of(design, source="the sized design"):
    if not isinstance(design, dict) or "target" not in design:
        raise BenchError(f"{source}: no [target] table, the load on clk_out comes from it")
    try:
        return target.check(design["target"], source).load
    except target.TargetError as error:
        raise BenchError(str(error)) from None


def deck(design, corner, supply, kit, step=STEP):
    if not LIBRARY.is_file():
        raise BenchError(f"{LIBRARY}: no controller library, make controller builds it")
    load = load_of(design)
    inputs, outputs = ports("inputs"), ports("outputs")
    cells = netlist.cells(design, "the sized design")
    half = supply / 2
    return "\n".join([
        f"* clock gate bench at {corner.name} and {supply:g} V",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        cells["tap_buffer"],
        cells["clock_gate"],
        f"vdd    vdd  0  {supply:g}",
        "vss    vss  0  0",
        f"vres   reset_a  0  pwl(0 0 5n 0 5.1n {supply:g})",
        enable_source(supply),
        f"vtap   tap  0  pulse({supply:g} 0 0 0.2n 0.2n {PERIOD / 2 - 2e-10:g} {PERIOD:g})",
        "",
        "* macro under test",
        "xtap   tap  ring_en_a  clk_ring_a  vdd  vss  tap_buffer",
        "xgate  clk_ring_a  gate_en_a  gate_open_a  clk_out  vdd  vss  clock_gate",
        f"cload  clk_out  0  {load:g}",
        "",
        "* controller and its bridges",
        "aadc   [reset_a en_a gate_open_a clk_ring_a] [reset_n en gate_open clk_ring] adc1",
        f".model adc1 adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p)",
        "abias  bias_en  bias_ok  start1",
        f".model start1 d_buffer(rise_delay={BIAS_START:g} fall_delay=1n)",
        f"adut   [{' '.join(inputs)}] [{' '.join(outputs)}] null dut",
        f'.model dut d_cosim simulation="{LIBRARY}"',
        "adac   [gate_en ring_en clk_ready] [gate_en_a ring_en_a clk_ready_a] dac1",
        f".model dac1 dac_bridge(out_low=0 out_high={supply:g} t_rise=0.1n t_fall=0.1n)",
        "",
        ".control",
        f"tran {step:g} {STOP:g} 0 {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {WAVES} v(clk_out) v(clk_ready_a) v(en_a) v(ring_en_a)",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    corner:         str
    supply:         float
    min_pulse_pct:  float
    stop_v:         float
    early_edges:    int
    ready_glitches: int
    edge_ns:        float
    seconds:        float


def figures(waves, supply):
    time = waves["time"]
    clock, ready = waves["v(clk_out)"], waves["v(clk_ready_a)"]
    enable, ring = waves["v(en_a)"], waves["v(ring_en_a)"]
    half = supply / 2

    groups = waveform.bursts(time, clock, supply, 1.5 * PERIOD)
    if len(groups) < 2:
        raise BenchError(f"clk_out ran in {len(groups)} bursts, two enable cycles expected")
    minimum = waveform.shortest_pulse(groups, PERIOD)

    stops = waveform.crossings(time, ring, half, False)
    if len(stops) < 3:
        raise BenchError(f"ring_en fell {len(stops)} times, three expected")
    level = max(waveform.level_at(time, clock, at + 10e-9) for at in stops)

    return (float(minimum), float(level),
            int(waveform.edges_while_low(time, clock, ready, supply)),
            int(waveform.extra_transitions(time, ready, enable, supply)),
            float(waveform.slowest_edge(time, clock, supply)))


def run(design, corner, supply, folder, kit, step=STEP):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(deck(design, corner, supply, kit, step), folder, kit=kit)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    try:
        waves = waveform.read(Path(folder) / WAVES, COLUMNS)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    minimum, level, early, extra, edge = figures(waves, supply)
    return Figures(corner.name, supply, minimum, level, early, extra, edge * 1e9, seconds)


def corner_named(name, limits=tables.LIMITS):
    for corner in tables.corners(limits):
        if corner.name == name:
            return corner
    raise BenchError(f"{limits}: no corner {name}")
