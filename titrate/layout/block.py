# ============================================================================
# block.py    cell drawings written to GDS
# ============================================================================

from pathlib import Path

from titrate import netlist
from titrate.layout.cells import clock_gate, ring_stage, tap_buffer
from titrate.layout.primitives import load_pcells

CELLS = (
    # name              drawing                  options
    ("ring_stage",      ring_stage.ring_stage,   {"reset": "low"}),
    ("ring_stage_high", ring_stage.ring_stage,   {"reset": "high"}),
    ("tap_buffer",      tap_buffer.tap_buffer,   {}),
    ("clock_gate",      clock_gate.clock_gate,   {}),
)


def build(design_path, out_dir):
    db = load_pcells()
    design = netlist.load_design(design_path)
    netlist.unit_sizes(design, Path(design_path).name)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, draw, options in CELLS:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        draw(db, layout, design, name=name, **options)
        target = out_dir / f"{name}.gds"
        layout.write(str(target))
        written.append(target)
    return written
