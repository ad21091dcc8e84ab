# ============================================================================
# spice.py    batch ngspice runs and their printed figures
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

from titrate.kit import find_kit

NGSPICE   = "ngspice"
DECK_NAME = "deck.sp"
LOG_NAME  = "ngspice.log"

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.()\[\]@#]*")
FAILED      = re.compile(r"\bfailed\b", re.IGNORECASE)
FATAL_TEXT  = (
    "error:",
    "simulation interrupted",
    "aborted",
    "timestep too small",
    "no simulations run",
)


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers in netlists
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale letter, such as 1.5f or 2meg."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def error_line(line):
    text = line.strip()
    lower = text.lower()
    if lower.startswith("error"):
        return True
    if any(pattern in lower for pattern in FATAL_TEXT):
        return True

    # Gmin and source stepping print "failed" warnings on the way to an
    # operating point that does converge, so warnings are not counted here.
    return bool(FAILED.search(text)) and not lower.startswith("warning")


def figure_line(line):
    """Return (name, value) for a figure line, None for any other line."""
    head, equals, tail = line.partition("=")
    if not equals:
        return None
    words = head.split()
    if len(words) != 1:
        return None

    name = words[0]
    if not FIGURE_NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} holds characters outside letters, "
                         f"digits and _ . ( ) [ ] @ #")
    values = tail.split()
    if not values:
        raise ValueError(f"figure {name} has no value")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"figure {name} has value {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {values[0]}")
    return name, value


def parse_output(text):
    """Return the figures of an ngspice log, raising ValueError on a bad line."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if error_line(line):
            raise ValueError(f"line {number} reports an error, {line.strip()!r}")
        try:
            found = figure_line(line)
        except ValueError as error:
            raise ValueError(f"line {number} {line.strip()!r} cannot be read, {error}") from None
        if found is None:
            continue
        name, value = found
        if name in figures:
            raise ValueError(f"line {number} prints figure {name} a second time")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(base, name):
    base = Path(base)
    number = 1
    while (base / f"{name}-{number}").exists():
        number += 1
    return base / f"{name}-{number}"


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        if not folder.is_dir():
            raise SpiceError(f"{folder}: run folder is a file")
        if any(folder.iterdir()):
            raise SpiceError(f"{folder}: run folder is not empty, each run needs its own")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

def run(deck_text, folder, figures=(), kit=None):
    folder = fresh_folder(folder)
    kit = find_kit() if kit is None else kit

    deck = folder / DECK_NAME
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    kit.copy_spiceinit(folder)

    # No time-out is set, runs are bounded by step counts in the deck.
    try:
        result = subprocess.run(
            [NGSPICE, "-b", DECK_NAME],
            cwd=folder,
            env=kit.env(),
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
        )
    except OSError as error:
        raise SpiceError(f"{folder}: ngspice could not be started, {error}") from None

    output = result.stdout.decode(errors="replace")
    log = folder / LOG_NAME
    log.write_text(output)

    if result.returncode != 0:
        first = next((line.strip() for line in output.splitlines() if error_line(line)), None)
        cause = f", first error {first!r}" if first else ""
        raise SpiceError(f"{folder}: ngspice exited with status {result.returncode}{cause}, "
                         f"see {log}")
    try:
        found = parse_output(output)
    except ValueError as error:
        raise SpiceError(f"{folder}: {LOG_NAME} {error}") from None

    missing = [name for name in figures if name not in found]
    if missing:
        raise SpiceError(f"{folder}: figures missing from {LOG_NAME}, {', '.join(missing)}")
    return found
