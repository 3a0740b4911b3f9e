# ===========================================================================
#  pmos.py                Thin-oxide PMOS primitive
# ===========================================================================
# The body is the NMOS body of nmos.py. The pSD box also covers the poly bar,
# so the whole gate is p+ poly, and the NWell is drawn around the pSD.

from nahwake.layout.draw import length_text, rect
from nahwake.layout.layers import NWELL, PSD, um
from nahwake.layout.nmos import checked_size, transistor

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
PSD_OVER_ACTIV = 0.18    # pSD.c
PSD_OVER_GATE  = 0.30    # pSD.i
NWELL_OVER     = 0.13    # NWell beyond the pSD, so 0.31 um beyond Activ (NW.c)


def implants(cell, activ, channel, poly):
    """pSD and NWell boxes around a PMOS body (database units)."""
    over = um(PSD_OVER_ACTIV)
    gate_over = um(PSD_OVER_GATE)
    left = min(activ.left - over, channel.left - gate_over)
    right = max(activ.right + over, channel.right + gate_over)
    bottom = min(activ.bottom - over, channel.bottom - gate_over)
    top = max(activ.top + over, channel.top + gate_over, poly.top)
    psd = rect(cell, PSD, left, bottom, right, top)
    well = um(NWELL_OVER)
    nwell = rect(cell, NWELL, left - well, bottom - well, right + well, top + well)
    return psd, nwell


def pmos(layout, w, l, ng=1, strapped=False):
    """An sg13_lv_pmos of total width w and length l (um) in ng fingers, in
    its own NWell. Returns the cell and its Metal1 terminals d, g and s in
    database units, or for a strapped body (nmos.py) g, s and the source
    and drain columns. Equal sizes share one cell."""
    width, length, ng = checked_size("pmos", w, l, ng)
    name = f"pmos_w{length_text(width)}_l{length_text(length)}_ng{ng}"
    if strapped:
        name += "_strapped"
    if layout.has_cell(name):
        return layout.cell(name), transistor(None, width, length, ng, strapped)[0]
    cell = layout.create_cell(name)
    terminals, activ, channel, poly = transistor(cell, width, length, ng, strapped)
    implants(cell, activ, channel, poly)
    return cell, terminals
