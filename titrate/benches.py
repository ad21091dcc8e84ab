# ============================================================================
# benches.py    the macro's sign-off benches run outside sign-off
# ============================================================================

import dataclasses
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from titrate import netlist, spice
from titrate.kit import find_kit

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder:  Path
    figures: dict
    seconds: float


def deck(name, design, corner, supply, kit, seed=0, params=None, replace=()):
    """A bench with the header that sign-off would give it.

    The corner's models and temperature, the supply as the parameter vdd, a
    mismatch seed and the macro's netlist go after the bench's title line.
    """
    path = BENCHES / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: bench not found") from None
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: the first line must be the title")
    header = [*kit.corner_lines(corner.process, corner.res, corner.cap, bool(seed)),
              f".temp {corner.temp:g}", f".param vdd = {supply:g}"]
    if seed:
        header.append(f".option seed={seed}")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))

    # A parameter that the bench sets itself is set in its own line
    for key, value in (params or {}).items():
        line = re.compile(rf"^\.param\s+{re.escape(key)}\s*=.*$", re.MULTILINE)
        if line.search(body):
            body = line.sub(f".param {key} = {value}", body)
        else:
            header.append(f".param {key} = {value}")
    for old, new in replace:
        if body.count(old) != 1:
            raise BenchError(f"{path}: expects one {old!r}")
        body = body.replace(old, new)
    return "\n".join([lines[0], *header, netlist.wakeup_clock(design), body])


def run(name, design, corner, supply, folder, kit=None, seed=0, params=None, figures=(),
        replace=()):
    kit = find_kit() if kit is None else kit
    text = deck(name, design, corner, supply, kit, seed, params, replace)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = spice.run(text, folder, figures, kit)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return Run(Path(folder), found, seconds)


# ----------------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------------

# Every corner of the limits is at 1.2 V, and sign-off runs the sleep bench
# at 27 C alone
NAMES  = ("run", "modes", "drift", "sleep")
SUPPLY = 1.2
TEMPS  = {"sleep": 27.0}


def costs(design, corners, folder, names=NAMES, kit=None, progress=None):
    """One-core seconds of one run of each bench at each corner, run one at a time."""
    kit = find_kit() if kit is None else kit
    found = []
    for name in names:
        for corner in corners:
            where = dataclasses.replace(corner, temp=TEMPS.get(name, corner.temp))
            run_folder = spice.run_folder(folder, f"{name}_{corner.name}")
            result = run(name, design, where, SUPPLY, run_folder, kit)
            found.append((name, corner.name, result.seconds))
            if progress:
                progress(f"cost: {name} {corner.name} {result.seconds:.1f} s")
    return found


def cost_table(found, command):
    corners = list(dict.fromkeys(corner for _, corner, _ in found))
    lines = [f"One-core seconds of one run, made by `{command}`.", "",
             "| Bench | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in dict.fromkeys(bench for bench, _, _ in found):
        cells = [f"{seconds:.1f}" for bench, _, seconds in found if bench == name]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)
