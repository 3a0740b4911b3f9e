# ===========================================================================
#  rppd.py                Unsalicided p+ poly resistor primitive
# ===========================================================================
# The body runs along y from the lower SalBlock edge (y = 0) to the upper one
# (y = l) and spans x = 0 to w. The kit's model counts l between the SalBlock
# edges and adds its own 0.86 um for the two heads, so each head is drawn
# exactly 0.43 um long (SalBlock space 0.2, contact 0.16, poly end 0.07).

import math
from typing import NamedTuple

import klayout.db as db

from nahwake.layout.layers import (CONT, DBU, EXTBLOCK, GATPOLY, GRID, METAL1,
                                   POLYRES, PSD, SALBLOCK, layer, um)

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
W_MIN          = 0.5     # Rppd.a
L_MIN          = 0.5     # Rppd.e
SAL_TO_CONT    = 0.2     # Rppd.c, minimum and maximum
CONT_SIZE      = 0.16    # Cnt.a
CONT_SPACE     = 0.18    # Cnt.b
POLY_OVER_CONT = 0.07    # Cnt.d
SAL_OVER_POLY  = 0.2     # Sal.c
SAL_SPACE      = 0.42    # Sal.b
IMPLANT_OVER   = 0.18    # Rppd.b, Rppd.d
M1_OVER_CONT   = 0.07
M1_END_OVER    = 0.05    # M1.c1
HEAD           = SAL_TO_CONT + CONT_SIZE + POLY_OVER_CONT

# Poly space between side-by-side units. Up to SPACE_MERGED the neighbours
# share one pSD, EXTBlock and SalBlock. Wider spaces below SPACE_APART leave
# gaps under pSD.b, EXTB.b or Sal.b, so they are refused.
SPACE_MIN      = 0.18    # Gat.b
SPACE_MERGED   = 2 * IMPLANT_OVER
SPACE_APART    = 2 * SAL_OVER_POLY + SAL_SPACE


class Rppd(NamedTuple):
    cell: db.Cell
    term1: db.Box
    term2: db.Box


def pitch(w, space=SPACE_MIN):
    """Centre-to-centre distance of side-by-side units of width w, in um."""
    width = um(_checked(w, W_MIN, "w"))
    gap = um(_checked(space, SPACE_MIN, "space"))
    if um(SPACE_MERGED) < gap < um(SPACE_APART):
        raise ValueError(f"rppd space {space} um lies between {SPACE_MERGED:g} "
                         f"and {SPACE_APART:g} um")
    return round((width + gap) * DBU, 3)


def rppd(layout, w, l, name=None):
    """One straight rppd (w, l in um). Returns the cell and the Metal1
    boxes of terminals 1 (lower head) and 2 (upper head)."""
    return _draw(layout, w, l, name, "rppd", dummy=False)


def rppd_dummy(layout, w, l, name=None):
    """An rppd of the same geometry whose heads are joined on Metal1."""
    return _draw(layout, w, l, name, "rppd_dummy", dummy=True)


# ---------------------------------------------------------------------------
#  Drawing
# ---------------------------------------------------------------------------
def _checked(value, least, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"rppd {label} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"rppd {label} is not finite: {value!r}")
    if number < least - 1e-9:
        raise ValueError(f"rppd {label} = {number} um is below {least} um")
    return number


def _cell_name(prefix, width, length):
    def text(value):
        return f"{value * DBU:g}".replace(".", "p")
    return f"{prefix}_w{text(width)}_l{text(length)}"


def _draw(layout, w, l, name, prefix, dummy):
    width = um(_checked(w, W_MIN, "w"))
    length = um(_checked(l, L_MIN, "l"))

    # Cell, shared by equal sizes
    if name is None:
        name = _cell_name(prefix, width, length)
        if layout.has_cell(name):
            cell = layout.cell(name)
            return Rppd(cell, *_terminals(width, length))
    elif layout.has_cell(name):
        raise ValueError(f"cell {name} already exists")
    cell = layout.create_cell(name)

    def box(pair, left, bottom, right, top):
        shape = db.Box(left, bottom, right, top)
        cell.shapes(layer(layout, pair)).insert(shape)
        return shape

    head = um(HEAD)
    implant = um(IMPLANT_OVER)
    sal = um(SAL_OVER_POLY)

    # Body and heads
    box(GATPOLY, 0, -head, width, length + head)
    box(POLYRES, 0, 0, width, length)
    box(SALBLOCK, -sal, 0, width + sal, length)
    box(PSD, -implant, -head - implant, width + implant, length + head + implant)
    box(EXTBLOCK, -implant, -head - implant, width + implant, length + head + implant)

    # Head contacts
    size, space = um(CONT_SIZE), um(CONT_SPACE)
    inner = width - 2 * um(POLY_OVER_CONT)
    count = max(1, (inner + space) // (size + space))
    row = count * size + (count - 1) * space
    grid = um(GRID)
    start = (width - row) // 2 // grid * grid
    near = um(SAL_TO_CONT)
    for index in range(count):
        x = start + index * (size + space)
        box(CONT, x, -near - size, x + size, -near)
        box(CONT, x, length + near, x + size, length + near + size)

    # Metal1
    term1, term2 = _terminals(width, length)
    if dummy:
        box(METAL1, term1.left, term1.bottom, term2.right, term2.top)
    else:
        box(METAL1, term1.left, term1.bottom, term1.right, term1.top)
        box(METAL1, term2.left, term2.bottom, term2.right, term2.top)
    return Rppd(cell, term1, term2)


def _terminals(width, length):
    near, size, over = um(SAL_TO_CONT), um(CONT_SIZE), um(M1_OVER_CONT)
    side = um(POLY_OVER_CONT) - um(M1_END_OVER)
    term1 = db.Box(side, -near - size - over, width - side, -near + over)
    term2 = db.Box(side, length + near - over, width - side, length + near + size + over)
    return term1, term2
