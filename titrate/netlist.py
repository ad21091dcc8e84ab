# ============================================================================
# netlist.py    SPICE netlists of the clock's cells from templates
# ============================================================================

from pathlib import Path

import jinja2

from titrate.files import read_toml

TEMPLATES = Path(__file__).parent / "templates"
RESETS    = ("low", "high")

# Cells built from the design file: name and reset rail
STAGE_CELLS = {
    "ring_stage":      "low",
    "ring_stage_high": "high",
}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def load_design(path):
    return read_toml(path, NetlistError, "design file")


def stage_sizes(design, path="design"):
    try:
        sizes = design["sizing"]["ring_stage"]
    except KeyError:
        raise NetlistError(f"{path}: no [sizing.ring_stage] section") from None
    for device in ("starve_nmos", "starve_pmos", "inv_nmos", "inv_pmos",
                   "reset_nmos", "reset_pmos", "timing_cap"):
        entry = sizes.get(device)
        if not isinstance(entry, dict):
            raise NetlistError(f"{path}: sizing.ring_stage.{device} is missing")
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise NetlistError(
                    f"{path}: sizing.ring_stage.{device}.{key} must be a positive number of um")
    return sizes


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

def micro(value):
    return f"{value:g}u"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def check_reset(reset):
    if reset not in RESETS:
        raise NetlistError(f"reset rail must be one of {RESETS}, not {reset!r}")


def ring_stage(design, reset="low", name="ring_stage", source="the design file"):
    check_reset(reset)
    template = environment().get_template("ring_stage.sp.j2")
    return template.render(name=name, reset=reset, s=stage_sizes(design, source),
                           um=micro, source=source)


def build(design_path, out_dir):
    design = load_design(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, reset in STAGE_CELLS.items():
        target = out_dir / f"{name}.spice"
        target.write_text(ring_stage(design, reset, name, Path(design_path).name))
        written.append(target)
    return written

