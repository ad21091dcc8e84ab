# ============================================================================
# clock_gate.py    latched clock gate and output driver
# ============================================================================

from titrate import netlist
from titrate.layout.channel import logic_cell

# The clocked inverters of the latch pair their devices across by gate net
# (mp3 with mn6, mp6 with mn3), so that the series nodes a1, a2 and b1 are
# joined in their rows and only b2 needs a track.
CLOCK_GATE = (
    # gate        pmos        left      right        nmos        left      right
    ("clk_ring",  "pmos",     "vdd",    "clk_b",     "nmos",     "vss",    "clk_b"),
    ("clk_ring",  "pmos",     "open_b", "a1",        "nmos",     "open_b", "b2"),
    ("gate_en",   "pmos",     "a1",     "vdd",       "nmos",     "vss",    "a2"),
    ("clk_b",     "pmos",     "open_b", "b1",        "nmos",     "a2",     "open_b"),
    ("gate_open", "pmos",     "b1",     "vdd",       "nmos",     "b2",     "vss"),
    ("open_b",    "pmos",     "vdd",    "gate_open", "nmos",     "vss",    "gate_open"),
    ("gate_open", "pmos",     "vdd",    "nd",        "nmos",     "vss",    "a3"),
    ("clk_ring",  "pmos",     "nd",     "vdd",       "nmos",     "a3",     "nd"),
    ("nd",        "pmos",     "vdd",    "an",        "nmos",     "vss",    "an"),
    ("an",        "pre_pmos", "vdd",    "pre",       "pre_nmos", "vss",    "pre"),
    ("pre",       "out_pmos", "vdd",    "clk_out",   "out_nmos", "vss",    "clk_out"),
)


def clock_gate(db, layout, design, name="clock_gate"):
    sizes = dict(netlist.logic_sizes(design))
    sizes.update(netlist.section_sizes(design, "driver", netlist.DRIVER_DEVICES, "design"))
    return logic_cell(db, layout, name, CLOCK_GATE, sizes,
                      ("clk_ring", "gate_en", "gate_open", "clk_out"))
