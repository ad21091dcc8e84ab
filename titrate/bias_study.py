# ============================================================================
# bias_study.py    ring frequency against supply for each bias candidate
# ============================================================================

import concurrent.futures
import copy
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

from titrate import netlist, spice, tables
from titrate.files import read_toml
from titrate.kit import find_kit

SUPPLIES   = (1.08, 1.2, 1.32)
FOLDER     = Path("build") / "bias_study"
TEMPLATES  = Path(__file__).parent / "templates"
STEP       = 50e-12
REFERENCE  = ("diode", "mirror_nmos", "mirror_pmos")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    ring_start: float = 300e-9
    stop:       float = 1100e-9
    first_rise: int   = 4
    last_rise:  int   = 14


TIMING = Timing()


# ----------------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name:      str
    template:  str
    about:     str
    params:    dict
    design:    dict
    wiring_ff: float = 0.0


def load_candidate(path, name, design):
    study = read_toml(path, StudyError, "study file")
    entries = study.get("candidate", {})
    if name not in entries:
        known = ", ".join(sorted(entries)) or "none"
        raise StudyError(f"{path}: no candidate {name!r}, known are {known}")
    entry = dict(entries[name])
    for key in ("template", "about"):
        if not isinstance(entry.get(key), str):
            raise StudyError(f"{path}: candidate.{name}.{key} must be text")

    # A candidate may change ring sizes for its own runs
    design = copy.deepcopy(design)
    for section, sizes in entry.pop("ring", {}).items():
        design["sizing"].setdefault(section, {}).update(sizes)
    template, about = entry.pop("template"), entry.pop("about")

    # The bias core starts from the design file's sizes
    if template == "bias_core.sp.j2":
        entry = {**design["sizing"].get("bias", {}), **entry}

    # The reference devices are units of the ring's mirror banks, so the
    # candidate's sizes go to the design that builds the banks.
    for device in REFERENCE:
        if not isinstance(entry.get(device), dict):
            raise StudyError(f"{path}: candidate.{name}.{device} must be a table of sizes")
        design.setdefault("sizing", {}).setdefault("bias", {})[device] = dict(entry[device])
    try:
        netlist.unit_sizes(design, f"{path}: candidate {name}")
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    return Candidate(name, template, about, entry, design)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bias_text(candidate):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        template = environment.get_template(candidate.template)
    except jinja2.TemplateNotFound:
        raise StudyError(f"candidate {candidate.name}: no template {candidate.template}") \
            from None
    try:
        return template.render(p=candidate.params, um=netlist.micro,
                               name=bias_name(candidate), source="the study file")
    except jinja2.UndefinedError as error:
        raise StudyError(f"candidate {candidate.name}: {error}") from None


def bias_name(candidate):
    return Path(candidate.template).name.split(".")[0]


def starving_devices(design, ring="xring"):
    """Unit 0 of each stage's starving nmos and pmos in the mirror banks, by stage.

    The unit stands for its stage's units, which share their gate, source
    and drain.
    """
    try:
        sizes = netlist.stage_sizes(design)
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    nmos, pmos = sizes["starve_nmos"]["units"], sizes["starve_pmos"]["units"]
    return {stage: (f"{ring}.xnb.xmns{(stage - 1) * nmos}",
                    f"{ring}.xpb.xmps{(stage - 1) * pmos}") for stage in netlist.STAGES}


def probes(ring="xring", *, design):
    lines = []
    for nmos, pmos in starving_devices(design, ring).values():
        lines.append(f"@n.{nmos}.nsg13_lv_nmos[vdss]")
        lines.append(f"@n.{pmos}.nsg13_lv_pmos[vdss]")
    return lines


def headroom_measures(supply, ring="xring", crossing=6, *, design):
    """Starving devices at the instant their stage output crosses mid-rail."""
    half = supply / 2
    lines = []
    for stage, (nmos, pmos) in starving_devices(design, ring).items():
        node = f"{ring}.n{stage}"
        lines += [
            f"meas tran t_fall{stage} when v({node})={half:g} fall={crossing}",
            f"meas tran vds_n{stage} find v({ring}.nn{stage}) at=t_fall{stage}",
            f"meas tran sat_n{stage} find @n.{nmos}.nsg13_lv_nmos[vdss] at=t_fall{stage}",
            f"let head_n{stage} = vds_n{stage} - sat_n{stage}",
            f"print head_n{stage}",
            f"meas tran t_rise{stage} when v({node})={half:g} rise={crossing}",
            f"meas tran v_np{stage} find v({ring}.np{stage}) at=t_rise{stage}",
            f"meas tran sat_p{stage} find @n.{pmos}.nsg13_lv_pmos[vdss] at=t_rise{stage}",
            f"let head_p{stage} = {supply:g} - v_np{stage} - abs(sat_p{stage})",
            f"print head_p{stage}",
        ]
    return lines


def with_wiring(cells, wiring_ff):
    """Cells with the wiring estimate lumped on each stage output of the ring."""
    if wiring_ff:
        wires = "".join(f"cw{stage}  n{stage}  vss  {wiring_ff:g}f\n" for stage in range(1, 6))
        cells["ring"] = cells["ring"].replace(".ends ring", wires + ".ends ring")
    return cells


def deck(candidate, corner, supply, kit, timing=TIMING):
    half = supply / 2
    measures = [
        f"meas tran t_first when v(clk_ring)={half:g} rise={timing.first_rise}",
        f"meas tran t_last when v(clk_ring)={half:g} rise={timing.last_rise}",
        f"let freq_mhz = {timing.last_rise - timing.first_rise} / (t_last - t_first) / 1e6",
        "print freq_mhz",
        "meas tran supply_avg avg i(vdd) from=t_first to=t_last",
        "let supply_ua = -supply_avg * 1e6",
        "print supply_ua",
    ]

    measures += headroom_measures(supply, design=candidate.design)

    # The candidate's own bias template replaces the design file's bias core
    cells = netlist.cells(candidate.design, "the study's design")
    cells.pop("bias_core")

    # Extracted wiring of each stage output, lumped in the bench alone
    with_wiring(cells, candidate.wiring_ff)
    return "\n".join([
        f"* bias study, {candidate.name} at {corner.name} and {supply:g} V",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        "",
        *cells.values(),
        bias_text(candidate),
        f"vdd      vdd      0  {supply:g}",
        "vss      vss      0  0",
        f"vbias    bias_en  0  pwl(0 0 1n {supply:g})",
        f"vring    ring_en  0  pwl(0 0 {timing.ring_start:g} 0 "
        f"{timing.ring_start + 1e-10:g} {supply:g})",
        f"xbias    vbn  vbp  bias_en  bias_ok  vdd  vss  {bias_name(candidate)}",
        "xring    vbn  vbp  ring_en  clk_ring  vdd  vss  ring",
        "",
        ".control",
        f"save all {' '.join(probes(design=candidate.design))}",
        f"tran {STEP:g} {timing.stop:g} 0 {STEP:g}",
        *measures,
        ".endc",
        ".end",
    ])


@dataclass(frozen=True)
class Point:
    corner:    str
    supply:    float
    freq_mhz:  float
    supply_ua: float
    headroom:  float
    weakest:   str


def run_point(candidate, corner, supply, folder, kit, timing=TIMING):
    names = ["freq_mhz", "supply_ua"] + [f"head_{side}{stage}" for stage in range(1, 6)
                                         for side in "np"]
    run = spice.run_folder(folder, f"{candidate.name}_{corner.name}_{supply:g}")
    try:
        found = spice.run(deck(candidate, corner, supply, kit, timing), run, names, kit)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    heads = {name.replace("head_", ""): found[name] for name in names[2:]}
    device = weakest(heads)
    return Point(corner.name, supply, found["freq_mhz"], found["supply_ua"],
                 heads[device], device)


def weakest(heads):
    """The starving device with the least headroom."""
    if not heads:
        raise StudyError("no headroom figures")
    return min(heads, key=heads.get)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    corner:   str
    points:   tuple

    def at(self, supply):
        for point in self.points:
            if math.isclose(point.supply, supply):
                return point
        raise StudyError(f"{self.corner}: no run at {supply:g} V")

    def drift_pct(self, nominal=SUPPLIES[1]):
        centre = self.at(nominal).freq_mhz
        changes = [100 * (point.freq_mhz / centre - 1) for point in self.points
                   if not math.isclose(point.supply, nominal)]
        return max(changes, key=abs)


def study(candidate, limits=tables.LIMITS, folder=FOLDER, workers=4, progress=print,
          kit=None, names=None, timing=TIMING):
    kit = find_kit() if kit is None else kit
    try:
        found = tables.corners(limits)
    except tables.TableError as error:
        raise StudyError(str(error)) from None
    if names:
        unknown = sorted(set(names) - {corner.name for corner in found})
        if unknown:
            raise StudyError(f"{limits}: no corner {', '.join(unknown)}")
        found = [corner for corner in found if corner.name in names]
    folder = Path(folder)
    jobs = [(corner, supply) for corner in found for supply in SUPPLIES]
    points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(run_point, candidate, corner, supply, folder, kit, timing):
                   (corner, supply) for corner, supply in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, supply = futures[future]
            point = future.result()
            points[(corner.name, supply)] = point
            progress(f"study: {candidate.name} {corner.name} {supply:g} V "
                     f"{point.freq_mhz:.2f} MHz")
    return [Row(corner.name, tuple(points[(corner.name, supply)] for supply in SUPPLIES))
            for corner in found]


def markdown(candidate, rows, command):
    lines = [
        f"Candidate `{candidate.name}`: {candidate.about} Made by `{command}`.",
        "",
        "| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | "
        "Headroom at 1.08 V |",
        "|---------|----------|---------|----------|-------|-----------------|"
        "--------------------|",
    ]
    for row in rows:
        low = row.at(SUPPLIES[0])
        lines.append(
            f"| {row.corner:7s} | {row.at(1.08).freq_mhz:6.2f} | {row.at(1.2).freq_mhz:6.2f} "
            f"| {row.at(1.32).freq_mhz:6.2f} | {row.drift_pct():+5.1f} % "
            f"| {row.at(1.2).supply_ua:5.1f} uA "
            f"| {1000 * low.headroom:+4.0f} mV ({low.weakest}) |")
    return "\n".join(lines)
