# ============================================================================
# block.py    cell drawings written to GDS
# ============================================================================

from pathlib import Path

from titrate import netlist
from titrate.kit import KitError, find_kit
from titrate.layout import ring
from titrate.layout.cells import bank, bias_core, clock_gate, nand_stage, ring_stage, tap_buffer
from titrate.layout.primitives import LayoutError, load_pcells

PICTURE = (1600, 900)    # pixels of a layout picture

CELLS = (
    # name               drawing                       options
    ("ring_stage",       ring_stage.ring_stage,        {"reset": "low"}),
    ("ring_stage_high",  ring_stage.ring_stage,        {"reset": "high"}),
    ("ring_nand_stage",  nand_stage.ring_nand_stage,   {}),
    ("tap_buffer",       tap_buffer.tap_buffer,        {}),
    ("clock_gate",       clock_gate.clock_gate,        {}),
    ("bias_core",        bias_core.bias_core,          {}),
    ("nmos_bank",        bank.nmos_bank,               {}),
    ("pmos_bank",        bank.pmos_bank,               {}),
    ("ring",             ring.ring,                    {}),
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


def picture(gds_path, png_path, size=PICTURE):
    """A PNG of every layer of a cell's GDS, in the kit's layer colours."""
    gds_path, png_path = Path(gds_path), Path(png_path)
    if not gds_path.is_file():
        raise LayoutError(f"{gds_path}: GDS not found")
    try:
        colours = find_kit().root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    except KitError as error:
        raise LayoutError(str(error)) from None
    if not colours.is_file():
        raise LayoutError(f"{colours}: the kit's layer properties not found")

    import klayout.lay as lay
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"{gds_path}: cannot be read ({error})") from None
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), *size)
    return png_path
