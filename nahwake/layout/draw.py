# ===========================================================================
#  draw.py                Boxes, contacts, vias and labels
# ===========================================================================
# Every coordinate passed here is in database units and must already lie on
# the 5 nm manufacturing grid, so an off-grid shape fails where it is made.

import math
from typing import NamedTuple

import klayout.db as db

from nahwake.layout.layers import (CONT, DBU, GRID, METAL1, METAL1_PIN,
                                   METAL1_TEXT, METAL2, METAL2_PIN,
                                   METAL2_TEXT, METAL3, METAL3_PIN,
                                   METAL3_TEXT, METAL4, METAL4_PIN,
                                   METAL4_TEXT, METAL5, METAL5_PIN,
                                   METAL5_TEXT, TOPMETAL1, TOPMETAL1_PIN,
                                   TOPMETAL1_TEXT, VIA1, VIA2, VIA3, VIA4,
                                   layer, um)

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
CONT_SIZE       = 0.16    # Cnt.a
CONT_SPACE      = 0.18    # Cnt.b
CONT_SPACE_WIDE = 0.20    # Cnt.b1, arrays above 4 x 4
CONT_IN_ACTIV   = 0.07    # Cnt.c
VIA_SIZE        = 0.19    # V1.a, Vn.a
VIA_PAD         = 0.29    # via plus the 0.05 um endcap on every side
STACK_PAD       = 0.39    # lone pad of a via stack, for the 0.144 um2 of Mn.d

STEP = um(GRID)


class Drawn(NamedTuple):
    """A drawn cell and, for each port, the (level, box) places where the
    level above may connect; level 6 is TopMetal1."""
    cell: db.Cell
    pins: dict

METALS = {
    1: (METAL1, METAL1_PIN, METAL1_TEXT),
    2: (METAL2, METAL2_PIN, METAL2_TEXT),
    3: (METAL3, METAL3_PIN, METAL3_TEXT),
    4: (METAL4, METAL4_PIN, METAL4_TEXT),
    5: (METAL5, METAL5_PIN, METAL5_TEXT),
    6: (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
}


# ---------------------------------------------------------------------------
#  Grid
# ---------------------------------------------------------------------------
def floor_grid(value):
    """The largest grid point at or below value (database units)."""
    return value // STEP * STEP


def ceil_grid(value):
    """The smallest grid point at or above value (database units)."""
    return -(-value // STEP) * STEP


def on_grid(*values):
    return all(value % STEP == 0 for value in values)


def grid_length(value, label):
    """A length in um as database units, refused if it is off the grid."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{label} must be a positive length: {value!r}")
    units = um(number)
    if abs(units / 1000.0 - number) > 1e-6:
        raise ValueError(f"{label} = {number} um is off the {GRID} um grid")
    return units


# ---------------------------------------------------------------------------
#  Shapes
# ---------------------------------------------------------------------------
def rect(cell, pair, left, bottom, right, top):
    """Insert one box on a layer and return it. With cell None the box is
    only checked and returned, so a cell's terminals can be found again."""
    if not on_grid(left, bottom, right, top):
        raise ValueError(f"box {left} {bottom} {right} {top} is off grid")
    if right <= left or top <= bottom:
        raise ValueError(f"empty box {left} {bottom} {right} {top}")
    box = db.Box(left, bottom, right, top)
    if cell is not None:
        cell.shapes(layer(cell.layout(), pair)).insert(box)
    return box


def contact_count(span, space):
    size, over = um(CONT_SIZE), um(CONT_IN_ACTIV)
    return max(1, (span - 2 * over + space) // (size + space))


def contacts(cell, box):
    """Fill a box of Activ or GatPoly with contacts, centred, at the
    enclosure of Cnt.c. Returns the bounding box of the array."""
    size = um(CONT_SIZE)
    space = um(CONT_SPACE)
    columns = contact_count(box.width(), space)
    rows = contact_count(box.height(), space)
    if columns > 4 and rows > 4:
        space = um(CONT_SPACE_WIDE)
        columns = contact_count(box.width(), space)
        rows = contact_count(box.height(), space)
    pitch = size + space
    span_x = columns * pitch - space
    span_y = rows * pitch - space
    left = box.left + floor_grid((box.width() - span_x) // 2)
    bottom = box.bottom + floor_grid((box.height() - span_y) // 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, CONT, x, y, x + size, y + size)
    return db.Box(left, bottom, left + span_x, bottom + span_y)


def length_text(value):
    """A length in database units as a cell-name fragment (2.5 um is 2p5)."""
    return f"{value * DBU:g}".replace(".", "p")


def via(cell, level, x, y):
    """A via from Metal(level) to Metal(level + 1) centred on (x, y), with
    square pads on both metals. Returns the lower pad."""
    cut = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}[level]
    half_cut = um(VIA_SIZE) // 2
    half_pad = um(VIA_PAD) // 2
    rect(cell, cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)
    rect(cell, METALS[level + 1][0], x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    return rect(cell, METALS[level][0], x - half_pad, y - half_pad, x + half_pad, y + half_pad)


def stack(cell, low, high, x, y):
    """Vias from Metal(low) up to Metal(high) centred on (x, y). The metals
    between get pads large enough to stand alone; the end pads are expected
    to lie on wider wires."""
    if not 1 <= low < high <= 5:
        raise ValueError(f"no via stack from Metal{low} to Metal{high}")
    half = um(STACK_PAD) // 2
    for level in range(low, high):
        via(cell, level, x, y)
        if level > low:
            rect(cell, METALS[level][0], x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------------------
#  Labels
# ---------------------------------------------------------------------------
def label_ports(cell, pins, names=None):
    """A port on the first place of each named pin, every pin by default."""
    for name in pins if names is None else names:
        level, box = pins[name][0]
        port(cell, level, box, name)


def port(cell, level, box, name):
    """A port on Metal(level), TopMetal1 being level 6: pin shape over the
    metal and a text label at its centre on the pin and text layers."""
    drawing, pin, text = METALS[level]
    layout = cell.layout()
    cell.shapes(layer(layout, pin)).insert(box)
    x, y = floor_grid(box.center().x), floor_grid(box.center().y)
    for pair in (pin, text):
        cell.shapes(layer(layout, pair)).insert(db.Text(name, db.Trans(x, y)))
