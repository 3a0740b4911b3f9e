# ===========================================================================
#  cmim.py                MIM capacitor primitive over a Metal5 plate
# ===========================================================================
# The MIM spans x = 0 to w and y = 0 to l, so its area and perimeter are the
# kit model's w and l. The Metal5 bottom plate (MINUS) encloses it by
# MIM.c. A centred TopVia1 array, enclosed by MIM.d, joins the top plate to
# a TopMetal1 plate (PLUS) that covers the MIM and clears TV1.d and TM1.a.

from typing import NamedTuple

import klayout.db as db

from nahwake.layout.draw import ceil_grid, floor_grid, grid_length, length_text, rect
from nahwake.layout.layers import METAL5, MIM, TOPMETAL1, TOPVIA1, um

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
W_MIN          = 1.14    # MIM.a
AREA_MIN       = 1.3     # MIM.f, um2
AREA_MAX       = 5625.0  # MIM.g, um2
M5_OVER_MIM    = 0.6     # MIM.c
MIM_OVER_VIA   = 0.36    # MIM.d
VIA_SIZE       = 0.42    # TV1.a, minimum and maximum
VIA_SPACE      = 0.42    # TV1.b
TM1_OVER_VIA   = 0.42    # TV1.d
TM1_WIDTH_MIN  = 1.64    # TM1.a
TM1_OVER_MIM   = TM1_OVER_VIA - MIM_OVER_VIA


class Cmim(NamedTuple):
    cell: db.Cell
    plus: db.Box
    minus: db.Box


def cmim(layout, w, l, name=None):
    """One MIM capacitor (w, l in um). Returns the cell, the TopMetal1 box
    of PLUS and the Metal5 box of MINUS, the strip left of the MIM."""
    width, length = _checked(w, l)

    # Cell, shared by equal sizes
    if name is None:
        name = f"cmim_w{length_text(width)}_l{length_text(length)}"
        if layout.has_cell(name):
            return Cmim(layout.cell(name), *_terminals(width, length))
    elif layout.has_cell(name):
        raise ValueError(f"cell {name} already exists")
    cell = layout.create_cell(name)

    # Plates
    bottom = um(M5_OVER_MIM)
    rect(cell, MIM, 0, 0, width, length)
    rect(cell, METAL5, -bottom, -bottom, width + bottom, length + bottom)
    plus, minus = _terminals(width, length)
    rect(cell, TOPMETAL1, plus.left, plus.bottom, plus.right, plus.top)

    # TopVia1 array
    size = um(VIA_SIZE)
    for x in _via_starts(width):
        for y in _via_starts(length):
            rect(cell, TOPVIA1, x, y, x + size, y + size)
    return Cmim(cell, plus, minus)


# ---------------------------------------------------------------------------
#  Drawing
# ---------------------------------------------------------------------------
def _checked(w, l):
    width = grid_length(w, "cmim w")
    length = grid_length(l, "cmim l")
    for label, value in (("w", width), ("l", length)):
        if value < um(W_MIN):
            raise ValueError(f"cmim {label} = {value / 1000:g} um is below {W_MIN} um")
    area = width * length / 1e6
    if area < AREA_MIN - 1e-9:
        raise ValueError(f"cmim area {area:g} um2 is below {AREA_MIN} um2")
    if area > AREA_MAX + 1e-9:
        raise ValueError(f"cmim area {area:g} um2 is above {AREA_MAX} um2")
    return width, length


def _via_starts(span):
    size, pitch = um(VIA_SIZE), um(VIA_SIZE + VIA_SPACE)
    count = (span - 2 * um(MIM_OVER_VIA) + um(VIA_SPACE)) // pitch
    row = count * pitch - um(VIA_SPACE)
    start = floor_grid((span - row) // 2)
    return [start + index * pitch for index in range(count)]


def _terminals(width, length):
    def over(span):
        return max(um(TM1_OVER_MIM), ceil_grid(-(-(um(TM1_WIDTH_MIN) - span) // 2)))
    side, end = over(width), over(length)
    bottom = um(M5_OVER_MIM)
    plus = db.Box(-side, -end, width + side, length + end)
    minus = db.Box(-bottom, -bottom, 0, length + bottom)
    return plus, minus
