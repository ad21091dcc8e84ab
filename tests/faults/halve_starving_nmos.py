#!/usr/bin/env python3
# ============================================================================
# halve_starving_nmos.py    writes the halve_starving_nmos fault patch
# ============================================================================

import argparse
import difflib
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
DESIGN  = Path("designs") / "wakeup_40mhz.sized.toml"
PATCH   = Path(__file__).with_suffix(".patch")
SECTION = "sizing.ring_stage"
LINE    = re.compile(r"^(starve_nmos\s*=\s*\{.*\bunits\s*=\s*)(\d+)(\s*[,}].*)$")
TABLE   = re.compile(r"^\s*\[\s*([^\[\]]+?)\s*\]\s*(#.*)?$")

HEADER = """\
Deliberate test bug, applied by sign-off to a copy of the project.
It halves the number of each stage's starving nmos units in the sized 40 MHz
design, from {before} to {after}. The nmos bank loses half of each stage's xmns
units and keeps every unit of the reference diode and the nmos mirror input
(xdn, xmm). Each stage then pulls down at half its current, and the ring must
fail spec:freq_corners.
Written by tests/faults/halve_starving_nmos.py; run it again instead of editing.

"""


class FaultError(Exception):
    pass


def stage_units(text, source):
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FaultError(f"{source}: {error}") from None
    entry = design.get("sizing", {}).get("ring_stage", {}).get("starve_nmos", {})
    units = entry.get("units") if isinstance(entry, dict) else None
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise FaultError(f"{source}: {SECTION}.starve_nmos.units is {units!r}, which "
                         f"cannot be halved to a whole number of 1 or more")
    return units


def halved(text, source):
    """The sized file's text with each stage's starving nmos units halved."""
    units = stage_units(text, source)
    lines = text.splitlines(keepends=True)
    section, found = None, []
    for index, line in enumerate(lines):
        table = TABLE.match(line)
        if table:
            section = table.group(1)
        elif section == SECTION and LINE.match(line.rstrip("\n")):
            found.append(index)
    if len(found) != 1:
        raise FaultError(f"{source}: {len(found)} starve_nmos lines with units in "
                         f"[{SECTION}], one is needed")

    index = found[0]
    match = LINE.match(lines[index].rstrip("\n"))
    ending = lines[index][len(lines[index].rstrip("\n")):]
    lines[index] = f"{match.group(1)}{units // 2}{match.group(3)}{ending}"
    result = "".join(lines)
    after = tomllib.loads(result)["sizing"]["ring_stage"]["starve_nmos"].get("units")
    if after != units // 2:
        raise FaultError(f"{source}: the edited starve_nmos line reads units {after!r}, "
                         f"not {units // 2}")
    return result


def patch(text, source):
    units = stage_units(text, source)
    path = DESIGN.as_posix()
    body = difflib.unified_diff(text.splitlines(keepends=True),
                                halved(text, source).splitlines(keepends=True),
                                f"a/{path}", f"b/{path}")
    return (HEADER.format(before=units, after=units // 2)
            + f"diff --git a/{path} b/{path}\n" + "".join(body))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the halve_starving_nmos fault patch "
                                                 "from the sized 40 MHz design")
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed patch instead of writing it")
    arguments = parser.parse_args(argv)
    try:
        text = patch((ROOT / DESIGN).read_text(), DESIGN.as_posix())
    except (FaultError, OSError) as error:
        print(f"halve_starving_nmos: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        if PATCH.read_text() != text:
            print(f"halve_starving_nmos: {PATCH.name} differs from the sized design's patch",
                  file=sys.stderr)
            return 1
        return 0
    PATCH.write_text(text)
    print(f"wrote {PATCH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
