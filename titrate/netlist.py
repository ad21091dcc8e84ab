# ============================================================================
# netlist.py    SPICE netlists of the clock's cells from templates
# ============================================================================

from pathlib import Path

import jinja2

from titrate.files import read_toml

TEMPLATES = Path(__file__).parent / "templates"
RESETS    = ("low", "high")
STAGES    = (1, 2, 3, 4, 5)

# Cells built from the design file: name and reset rail
STAGE_CELLS = {
    "ring_stage":      "low",
    "ring_stage_high": "high",
}
STAGE_DEVICES = ("starve_nmos", "starve_pmos", "inv_nmos", "inv_pmos",
                 "reset_nmos", "reset_pmos", "timing_cap")
NAND_DEVICES  = ("enable_nmos", "enable_pmos")
LOGIC_DEVICES = ("nmos", "pmos")
DRIVER_DEVICES = ("pre_nmos", "pre_pmos", "out_nmos", "out_pmos")
BIAS_DEVICES  = ("r_bias", "r_vt", "switch", "loop_nmos", "follower", "loop_pmos",
                 "sum_pmos", "startup", "release_delay", "diode", "mirror_nmos",
                 "mirror_pmos", "ok_source", "ok_sink", "loop_cap", "logic_nmos",
                 "logic_pmos")

# Mirror devices drawn as parallel unit devices, by section
UNIT_DEVICES = {
    "ring_stage": ("starve_nmos", "starve_pmos"),
    "bias":       ("diode", "mirror_nmos", "mirror_pmos"),
}

# Cells of cells, with the cells that each instantiates
CHILDREN = {
    "ring": ("ring_nand_stage", "ring_stage", "ring_stage_high", "nmos_bank", "pmos_bank",
             "tap_buffer"),
}

# Devices that share one unit size, the first being the reference
SHARED_UNITS = {
    "nmos": (("bias", "diode"), ("bias", "mirror_nmos"), ("ring_stage", "starve_nmos")),
    "pmos": (("bias", "mirror_pmos"), ("ring_stage", "starve_pmos")),
}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def load_design(path):
    return read_toml(path, NetlistError, "design file")


def section_sizes(design, section, devices, path):
    try:
        sizes = design["sizing"][section]
    except (KeyError, TypeError):
        raise NetlistError(f"{path}: no [sizing.{section}] section") from None
    for device in devices:
        entry = sizes.get(device)
        if not isinstance(entry, dict):
            raise NetlistError(f"{path}: sizing.{section}.{device} is missing")
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise NetlistError(
                    f"{path}: sizing.{section}.{device}.{key} must be a positive number of um")

    # unit counts, read once every size is known to be there
    for device in devices:
        field = f"{path}: sizing.{section}.{device}.units"
        entry = sizes[device]
        if device not in UNIT_DEVICES.get(section, ()):
            if "units" in entry:
                raise NetlistError(f"{field} is set, but only the mirror devices are units")
            continue
        if "units" not in entry:
            raise NetlistError(f"{field} is missing, the number of unit devices")
        count = entry["units"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise NetlistError(f"{field} must be a whole number of 1 or more, not {count!r}")
    return sizes


def stage_sizes(design, path="design"):
    return section_sizes(design, "ring_stage", STAGE_DEVICES, path)


def logic_sizes(design, path="design"):
    return section_sizes(design, "logic", LOGIC_DEVICES, path)


def unit_sizes(design, path="design"):
    """Unit (w, l) of the nmos and the pmos mirror devices, which must be shared."""
    sections = {"ring_stage": stage_sizes(design, path), "bias": bias_sizes(design, path)}
    units = {}
    for kind, members in SHARED_UNITS.items():
        first = members[0]
        for section, device in members:
            entry = sections[section][device]
            size = (entry["w"], entry["l"])
            if kind not in units:
                units[kind] = size
            elif size != units[kind]:
                raise NetlistError(
                    f"{path}: sizing.{section}.{device} ({size[0]:g} um by {size[1]:g} um) "
                    f"and sizing.{first[0]}.{first[1]} ({units[kind][0]:g} um by "
                    f"{units[kind][1]:g} um) must share one {kind} unit")
    return units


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


def ring_nand_stage(design, name="ring_nand_stage", source="the design file"):
    section_sizes(design, "ring_stage", STAGE_DEVICES + NAND_DEVICES, source)
    template = environment().get_template("ring_nand_stage.sp.j2")
    return template.render(name=name, s=stage_sizes(design, source), um=micro, source=source)


def tap_buffer(design, name="tap_buffer", source="the design file"):
    template = environment().get_template("tap_buffer.sp.j2")
    return template.render(name=name, g=logic_sizes(design, source), um=micro, source=source)


def clock_gate(design, name="clock_gate", source="the design file"):
    template = environment().get_template("clock_gate.sp.j2")
    return template.render(name=name, g=logic_sizes(design, source),
                           d=section_sizes(design, "driver", DRIVER_DEVICES, source),
                           um=micro, source=source)


def ring(design, name="ring", source="the design file"):
    template = environment().get_template("ring.sp.j2")
    return template.render(name=name, g=logic_sizes(design, source), um=micro, source=source)


def mirror_bank(design, kind, name, source):
    unit_sizes(design, source)
    template = environment().get_template(f"{kind}_bank.sp.j2")
    return template.render(name=name, b=bias_sizes(design, source),
                           s=stage_sizes(design, source), stages=STAGES, um=micro,
                           source=source)


def nmos_bank(design, name="nmos_bank", source="the design file"):
    return mirror_bank(design, "nmos", name, source)


def pmos_bank(design, name="pmos_bank", source="the design file"):
    return mirror_bank(design, "pmos", name, source)


def bias_sizes(design, path="design"):
    return section_sizes(design, "bias", BIAS_DEVICES, path)


def bias_core(design, name="bias_core", source="the design file", sizes=None):
    template = environment().get_template("bias_core.sp.j2")
    sizes = bias_sizes(design, source) if sizes is None else sizes
    return template.render(name=name, p=sizes, um=micro, source=source)


def wakeup_clock(design, name="wakeup_clock", source="the design file"):
    """The macro with every cell that it instantiates, in one netlist."""
    template = environment().get_template("wakeup_clock.sp.j2")
    return template.render(name=name, cells=list(cells(design, source).values()),
                           source=source)


def cells(design, source="the design file"):
    """Every cell of the ring, in the order a deck includes them."""
    unit_sizes(design, source)
    return {
        "ring_stage":      ring_stage(design, "low", "ring_stage", source),
        "ring_stage_high": ring_stage(design, "high", "ring_stage_high", source),
        "ring_nand_stage": ring_nand_stage(design, "ring_nand_stage", source),
        "tap_buffer":      tap_buffer(design, "tap_buffer", source),
        "nmos_bank":       nmos_bank(design, "nmos_bank", source),
        "pmos_bank":       pmos_bank(design, "pmos_bank", source),
        "ring":            ring(design, "ring", source),
        "bias_core":       bias_core(design, "bias_core", source),
        "clock_gate":      clock_gate(design, "clock_gate", source),
    }


def build(design_path, out_dir):
    design = load_design(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    source = Path(design_path).name
    views = {**cells(design, source), "wakeup_clock": wakeup_clock(design, source=source)}

    # A cell of cells carries the cells that it instantiates in its own file,
    # so that LVS reads each view whole.
    for name, children in CHILDREN.items():
        views[name] = "\n".join([*(views[child] for child in children), views[name]])
    for name, text in views.items():
        target = out_dir / f"{name}.spice"
        target.write_text(text)
        written.append(target)
    return written
