# ===========================================================================
#  mim_array.py           cmim units in a grid with joined plates
# ===========================================================================
# Units are placed in rows from the bottom, the last row partial and
# left-aligned, MIM.b apart. Every Metal5 plate is joined into one bottom
# plate and every TopMetal1 plate into one top plate.

import math
from typing import NamedTuple

import klayout.db as db

from nahwake.layout.cmim import M5_OVER_MIM, cmim
from nahwake.layout.draw import rect
from nahwake.layout.layers import METAL5, TOPMETAL1, um

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
UNIT_SPACE = 0.6    # MIM.b


class Cap(NamedTuple):
    name: str
    plus: str
    minus: str
    w: float
    l: float


class MimArray(NamedTuple):
    mims: list
    top_plate: db.Box
    bottom_plate: db.Box


# ---------------------------------------------------------------------------
#  Sizes file
# ---------------------------------------------------------------------------
def parse_caps(sizes, cell, ports):
    """The cap_cmim units of a parsed sizes file and its other device
    entries. The ports must be exactly those given, and the units of one
    size."""
    if not isinstance(sizes, dict):
        raise ValueError(f"{cell} sizes: the top level is not an object")
    if sizes.get("ports") != list(ports):
        raise ValueError(f"{cell} sizes: ports must be {' '.join(ports)}")
    entries = sizes.get("devices")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{cell} sizes: devices must be a non-empty list")

    caps, others, names = [], [], set()
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise ValueError(f"{cell} sizes: a device entry has no name")
        name = entry["name"]
        if name in names:
            raise ValueError(f"{cell} sizes: device {name} appears twice")
        names.add(name)
        if entry.get("kind") != "cap_cmim":
            others.append(entry)
            continue
        pins = entry.get("pins")
        if not isinstance(pins, dict) or sorted(pins) != ["minus", "plus"]:
            raise ValueError(f"{cell} sizes: {name} pins must be plus, minus")
        if not all(isinstance(net, str) and net for net in pins.values()):
            raise ValueError(f"{cell} sizes: {name} has an unnamed net")
        sides = []
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{cell} sizes: {name} {key} is not a number")
            sides.append(float(value))
        caps.append(Cap(name, pins["plus"], pins["minus"], *sides))

    if not caps:
        raise ValueError(f"{cell} sizes: no cap_cmim unit")
    if len({(cap.w, cap.l) for cap in caps}) > 1:
        raise ValueError(f"{cell} sizes: the cap_cmim units differ in size")
    return caps, others


# ---------------------------------------------------------------------------
#  Grid
# ---------------------------------------------------------------------------
def grid_rows(count, columns):
    return -(-count // columns)


def closest_columns(count, w, l):
    """Columns that bring the grid of units closest to square. A tie goes
    to the wider grid, whose top and bottom edges are then longer."""
    space = UNIT_SPACE

    def skew(columns):
        rows = grid_rows(count, columns)
        width = columns * w + (columns - 1) * space
        height = rows * l + (rows - 1) * space
        return abs(math.log(width / height))
    return min(range(count, 0, -1), key=lambda columns: round(skew(columns), 9))


def checked_columns(columns, count, w, l):
    if columns is None:
        return closest_columns(count, w, l)
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise ValueError(f"columns must be a whole number of at least 1: {columns!r}")
    return min(columns, count)


def mim_array(cell, w, l, count, columns):
    """count cmim units of w x l (um) in cell, the first MIM at the origin.
    Returns the MIM boxes and the bounding boxes of both plates."""
    unit = cmim(cell.layout(), w, l)
    width, length = um(w), um(l)
    space = um(UNIT_SPACE)
    rows = grid_rows(count, columns)

    # Units
    mims = []
    for index in range(count):
        row, column = divmod(index, columns)
        x, y = column * (width + space), row * (length + space)
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, y)))
        mims.append(db.Box(x, y, x + width, y + length))

    # Plates over the full rows, and over the partial row down to them
    full = count // columns
    spans = []
    if full:
        spans.append(db.Box(0, 0, columns * (width + space) - space, full * (length + space) - space))
    if count % columns:
        bottom = full * (length + space) - space if full else 0
        spans.append(db.Box(0, bottom, (count % columns) * (width + space) - space, rows * (length + space) - space))
    side, end = -unit.plus.left, -unit.plus.bottom
    over = um(M5_OVER_MIM)
    top_plate, bottom_plate = db.Box(), db.Box()
    for span in spans:
        top_plate += rect(cell, TOPMETAL1, span.left - side, span.bottom - end, span.right + side, span.top + end)
        bottom_plate += rect(cell, METAL5, span.left - over, span.bottom - over, span.right + over, span.top + over)
    return MimArray(mims, top_plate, bottom_plate)
