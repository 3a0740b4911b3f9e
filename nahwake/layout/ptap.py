# ===========================================================================
#  ptap.py                Substrate tie primitive
# ===========================================================================

from nahwake.layout.draw import ceil_grid, contacts, grid_length, length_text, rect
from nahwake.layout.layers import ACTIV, DBU, METAL1, PSD, um

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
SIDE_MIN      = 0.30    # one contact with Cnt.c around it
AREA_MIN      = 0.122   # Act.d, um2
PSD_OVER      = 0.03    # pSD.c1
PSD_SIDE_MIN  = 0.50    # pSD.a and the 0.25 um2 of pSD.k


def tie_size(kind, width, height):
    across = grid_length(width, f"{kind} width")
    along = grid_length(height, f"{kind} height")
    if min(across, along) < um(SIDE_MIN):
        raise ValueError(f"{kind} sides must be at least {SIDE_MIN} um: {width} x {height}")
    if across * along < round(AREA_MIN / DBU ** 2):
        raise ValueError(f"{kind} Activ must be at least {AREA_MIN} um2: {width} x {height}")
    return across, along


def grown(cell, pair, box, over, least):
    """A box on pair around box, over beyond it and at least least wide."""
    extra_x = max(over, ceil_grid(-(-(least - box.width()) // 2)))
    extra_y = max(over, ceil_grid(-(-(least - box.height()) // 2)))
    return rect(cell, pair, box.left - extra_x, box.bottom - extra_y,
                box.right + extra_x, box.top + extra_y)


def tie(layout, kind, width, height, implant, over, least):
    """A tie of kind with an Activ of width x height (um), filled with
    contacts and covered with Metal1, inside implant grown by over (dbu) to
    at least least (dbu) wide. Returns the cell and its Metal1 terminal b in
    database units."""
    across, along = tie_size(kind, width, height)
    name = f"{kind}_w{length_text(across)}_h{length_text(along)}"
    if layout.has_cell(name):
        cell = layout.cell(name)
        return cell, {"b": rect(None, METAL1, 0, 0, across, along)}
    cell = layout.create_cell(name)
    activ = rect(cell, ACTIV, 0, 0, across, along)
    contacts(cell, activ)
    metal = rect(cell, METAL1, 0, 0, across, along)
    grown(cell, implant, activ, over, least)
    return cell, {"b": metal}


def ptap(layout, width, height):
    """A p+ substrate tie with an Activ of width x height (um)."""
    return tie(layout, "ptap", width, height, PSD, um(PSD_OVER), um(PSD_SIDE_MIN))
