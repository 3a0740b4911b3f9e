# ===========================================================================
#  ntap.py                NWell tie primitive
# ===========================================================================

from nahwake.layout.draw import contacts, length_text, rect
from nahwake.layout.layers import ACTIV, METAL1, NWELL, um
from nahwake.layout.ptap import grown, tie_size

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
NWELL_OVER     = 0.24    # NW.e
NWELL_SIDE_MIN = 0.62    # NW.a


def ntap(layout, width, height):
    """An n+ tie with an Activ of width x height (um) in its own NWell,
    filled with contacts and covered with Metal1. Returns the cell and its
    Metal1 terminal b in database units."""
    across, along = tie_size("ntap", width, height)
    name = f"ntap_w{length_text(across)}_h{length_text(along)}"
    if layout.has_cell(name):
        cell = layout.cell(name)
        return cell, {"b": rect(None, METAL1, 0, 0, across, along)}
    cell = layout.create_cell(name)
    activ = rect(cell, ACTIV, 0, 0, across, along)
    contacts(cell, activ)
    metal = rect(cell, METAL1, 0, 0, across, along)
    grown(cell, NWELL, activ, um(NWELL_OVER), um(NWELL_SIDE_MIN))
    return cell, {"b": metal}
