# ============================================================================
# gds.py    flattened cell reading and violation lines
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    item: str
    x:    float
    y:    float
    text: str

    def __str__(self):
        return f"{self.item} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass(frozen=True)
class Result:
    violations: list
    summary:    str


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError("no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise RuleError(f"unreadable layout ({reason})") from None
    if layout.cells() == 0:
        raise RuleError("the file holds no cell")

    if name is None:
        tops = [layout.cell(index) for index in layout.each_top_cell()]
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"the file holds {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"the file holds no cell {name}")

    cell.flatten(True)
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, specs):
    found = db.Texts()
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is not None:
            found += db.Texts(cell.begin_shapes_rec(index))
    return found


# ----------------------------------------------------------------------------
# Places in um
# ----------------------------------------------------------------------------

def centre(box, dbu):
    middle = box.center()
    return middle.x * dbu, middle.y * dbu


def corner(polygon, dbu):
    point = next(iter(polygon.each_point_hull()))
    return point.x * dbu, point.y * dbu
