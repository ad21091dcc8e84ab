# ============================================================================
# tap_buffer.py    enabled buffer from the ring tap
# ============================================================================

from titrate import netlist
from titrate.layout.channel import logic_cell

# One column a gate: the pmos above and the nmos below share its poly. Each
# device names its size and the nets of its left and right diffusion.
TAP_BUFFER = (
    # gate        pmos   left      right        nmos   left    right
    ("tap",       "pmos", "vdd",   "y",         "nmos", "vss",  "n1"),
    ("ring_en",   "pmos", "y",     "vdd",       "nmos", "n1",   "y"),
    ("ring_en",   "pmos", "vdd",   "z",         "nmos", "z",    "n2"),
    ("y",         "pmos", "z",     "vdd",       "nmos", "n2",   "vss"),
    ("z",         "pmos", "vdd",   "clk_ring",  "nmos", "vss",  "clk_ring"),
)


def tap_buffer(db, layout, design, name="tap_buffer"):
    sizes = netlist.logic_sizes(design)
    return logic_cell(db, layout, name, TAP_BUFFER, sizes, ("tap", "ring_en", "clk_ring"))
