# ============================================================================
# target.py    target record of a design file
# ============================================================================

import json
import math
import re
from dataclasses import dataclass
from decimal import Decimal

from titrate.files import read_toml
from titrate.kit import KIT_NAME

# Quantities of the target table and their base units
UNITS = {
    "frequency":  "Hz",
    "load":       "F",
    "supply":     "V",
    "supply_min": "V",
    "supply_max": "V",
    "startup":    "s",
    "sleep":      "A",
}

PREFIXES = {
    "f": -15,
    "p": -12,
    "n": -9,
    "u": -6,
    "m": -3,
    "":   0,
    "k":  3,
    "M":  6,
    "G":  9,
}

KEYS     = ("kit", *UNITS)
QUANTITY = re.compile(
    r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)[ \t]*(?P<unit>.*)")


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    frequency:  float
    load:       float
    supply:     float
    supply_min: float
    supply_max: float
    startup:    float
    sleep:      float
    kit:        str


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def quoted(value):
    try:
        return json.dumps(value, ensure_ascii=False)
    except TypeError:
        return str(value)


def quantity(text, unit):
    if not isinstance(text, str):
        raise ValueError(f"must be text with a unit in {unit}, got {quoted(text)}")
    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{quoted(text)} does not start with a number")

    suffix = match["unit"]
    if not suffix:
        raise ValueError(f"{quoted(text)} has no unit, expected {unit}")
    prefix = suffix[:-len(unit)] if suffix.endswith(unit) else None
    if prefix not in PREFIXES:
        raise ValueError(f"unknown unit {quoted(suffix)}, expected {unit} "
                         f"with or without a prefix ({' '.join(filter(None, PREFIXES))})")

    # Scale in decimal so that "50 fF" gives the float nearest 50e-15, which
    # 50 * 1e-15 misses by one rounding step.
    try:
        value = float(Decimal(match["number"]).scaleb(PREFIXES[prefix]))
    except ArithmeticError:
        value = math.inf
    if not math.isfinite(value):
        raise ValueError(f"{quoted(text)} is out of range")
    return value


# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

def check(table, path):
    def fail(field, what):
        return TargetError(f"{path}: target.{field}: {what}")

    if not isinstance(table, dict):
        raise TargetError(f"{path}: target: must be a table")

    # Unknown keys are reported ahead of missing ones because a misspelt key
    # shows up as both.
    for key in table:
        if key not in KEYS:
            name = key if key.isprintable() else quoted(key)
            raise fail(name, f"unknown key, expected one of {', '.join(KEYS)}")
    for key in KEYS:
        if key not in table:
            raise fail(key, "missing")

    # Kit
    if table["kit"] != KIT_NAME:
        raise fail("kit", f"must be {quoted(KIT_NAME)}, got {quoted(table['kit'])}")

    # Quantities
    values = {}
    for field, unit in UNITS.items():
        try:
            values[field] = quantity(table[field], unit)
        except ValueError as error:
            raise fail(field, error) from None
        if values[field] <= 0:
            raise fail(field, f"must be above zero, got {table[field].strip()}")

    # Supply range
    shown = {field: table[field].strip() for field in ("supply", "supply_min", "supply_max")}
    if values["supply_min"] > values["supply_max"]:
        raise fail("supply_min",
                   f"{shown['supply_min']} lies above supply_max {shown['supply_max']}")
    if not values["supply_min"] <= values["supply"] <= values["supply_max"]:
        raise fail("supply",
                   f"{shown['supply']} lies outside supply_min {shown['supply_min']} "
                   f"to supply_max {shown['supply_max']}")

    return Target(kit=table["kit"], **values)


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def load(path):
    design = read_toml(path, TargetError, "design file")
    if "target" not in design:
        raise TargetError(f"{path}: target: no [target] table")
    return check(design["target"], path)
