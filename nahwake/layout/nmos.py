# ===========================================================================
#  nmos.py                Thin-oxide NMOS primitive
# ===========================================================================
# Source and drain columns alternate from the left. Sources join a Metal1
# bar below the Activ and drains a bar above the poly bar, which is
# contacted once above the leftmost source. A finger narrower than 0.3 um
# gets its contact regions widened to 0.3 um, with the gate moved to keep
# Gat.d from the wider Activ. A strapped body leaves its drains to a Metal2
# strap above: no column crosses the poly bar, which is then contacted
# along its whole length under a Metal1 gate bar, and every column is one
# via pad wide.

import klayout.db as db

from nahwake.layout.draw import (CONT_IN_ACTIV, CONT_SIZE, VIA_PAD,
                                 contacts, floor_grid, grid_length,
                                 length_text, on_grid, rect)
from nahwake.layout.layers import ACTIV, CONT, DBU, GATPOLY, METAL1, um

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
L_MIN          = 0.13    # Gat.a1, Gat.a2
W_MIN          = 0.15    # Act.a, per finger
CONT_REGION    = 0.30    # contact plus Cnt.c on both sides
CONT_TO_GATE   = 0.11    # Cnt.f
POLY_TO_ACTIV  = 0.07    # Gat.d
ENDCAP         = 0.18    # Gat.c
M1_END         = 0.05    # M1.c1
M1_SPACE_WIDE  = 0.22    # M1.e
BAR            = 0.29    # Metal1 bar, one via tall
BAR_OVER       = 0.065   # bar beyond its outer columns, one via wide

# Poly bar and gate pad above the Activ top, chosen so that the gate pad
# clears the source strips by M1.b and its contact clears the Activ by Cnt.e.
POLY_BAR_LOW   = 0.16
POLY_BAR_HIGH  = 0.46
GATE_CONT_LOW  = 0.23
PAD_HALF_WIDTH = 0.155


def finger_count(ng):
    if isinstance(ng, bool) or not isinstance(ng, (int, float)) or ng != int(ng) or ng < 1:
        raise ValueError(f"ng must be a whole number of fingers: {ng!r}")
    return int(ng)


def checked_size(kind, w, l, ng):
    """Total width, length and fingers in database units, refused when the
    per-finger width or the length is below its rule or off the grid."""
    ng = finger_count(ng)
    width = grid_length(w, f"{kind} w")
    length = grid_length(l, f"{kind} l")
    if width % ng:
        raise ValueError(f"{kind} w = {w} um does not divide into {ng} fingers")
    finger = width // ng
    if not on_grid(finger):
        raise ValueError(f"{kind} finger width {finger * DBU:g} um is off the grid")
    if finger < um(W_MIN):
        raise ValueError(f"{kind} finger width {finger * DBU:g} um is below {W_MIN} um")
    if length < um(L_MIN):
        raise ValueError(f"{kind} l = {length * DBU:g} um is below {L_MIN} um")
    return width, length, ng


# ---------------------------------------------------------------------------
#  Transistor body, shared with pmos
# ---------------------------------------------------------------------------
def transistor(cell, width, length, ng, strapped=False):
    """Draw Activ, poly, contacts and Metal1 of a device in cell (sizes in
    database units). Returns the terminals and the geometry that the
    implants of a PMOS are drawn around. A strapped body has no drain
    terminal; its terminals hold the Metal1 columns as sources and drains
    instead."""
    finger = width // ng
    cont = um(CONT_SIZE)
    over = um(CONT_IN_ACTIV)
    region = um(CONT_REGION)
    dog_bone = finger < region
    to_gate = um(CONT_TO_GATE)
    if dog_bone:
        to_gate = over + um(POLY_TO_ACTIV)

    # Columns and gates
    pitch = cont + 2 * to_gate + length
    columns = [over + index * pitch for index in range(ng + 1)]
    gates = [column + cont + to_gate for column in columns[:-1]]
    right = columns[-1] + cont + over

    # Activ
    if dog_bone:
        low = floor_grid((finger - region) // 2)
        high = low + region
    else:
        low, high = 0, finger
    rect(cell, ACTIV, 0, 0, right, finger)
    if dog_bone:
        for column in columns:
            rect(cell, ACTIV, column - over, low, column + cont + over, high)
    top = high

    # Source and drain columns
    strips = [contacts(cell, db.Box(column - over, low, column + cont + over, high)) for column in columns]
    strip_low = strips[0].bottom - um(M1_END)
    strip_high = strips[0].top + um(M1_END)
    sources = columns[0::2]
    drains = columns[1::2]

    bar_over = um(BAR_OVER)
    side = (um(VIA_PAD) - cont) // 2 if strapped else 0
    source_top = strip_low - um(M1_SPACE_WIDE)
    source_bottom = source_top - um(BAR)
    source = rect(cell, METAL1, sources[0] - bar_over, source_bottom, sources[-1] + cont + bar_over, source_top)
    source_columns = [rect(cell, METAL1, column - side, source_bottom, column + cont + side, strip_high)
                      for column in sources]

    if strapped:
        drain_columns = [rect(cell, METAL1, column - side, strip_low, column + cont + side, strip_high)
                         for column in drains]
    else:
        drain_bottom = top + um(POLY_BAR_HIGH) + um(M1_SPACE_WIDE)
        drain_top = drain_bottom + um(BAR)
        drain = rect(cell, METAL1, drains[0] - bar_over, drain_bottom, drains[-1] + cont + bar_over, drain_top)
        for column in drains:
            rect(cell, METAL1, column, strip_low, column + cont, drain_top)

    # Gates, poly bar and gate contact
    poly_bottom = -um(ENDCAP)
    bar_low = top + um(POLY_BAR_LOW)
    bar_high = top + um(POLY_BAR_HIGH)
    for gate in gates:
        rect(cell, GATPOLY, gate, poly_bottom, gate + length, bar_high)
    poly_bar = rect(cell, GATPOLY, columns[0] - over, bar_low, gates[-1] + length, bar_high)
    if strapped:
        contacts(cell, poly_bar)
        gate_bar = rect(cell, METAL1, poly_bar.left, bar_low, poly_bar.right, bar_low + um(BAR))
        terminals = {"g": gate_bar, "s": source, "sources": source_columns, "drains": drain_columns}
    else:
        contact_low = top + um(GATE_CONT_LOW)
        rect(cell, CONT, columns[0], contact_low, columns[0] + cont, contact_low + cont)
        centre = columns[0] + cont // 2
        half = um(PAD_HALF_WIDTH)
        gate_pad = rect(cell, METAL1, centre - half, bar_low, centre + half, bar_high)
        terminals = {"d": drain, "g": gate_pad, "s": source}

    activ = db.Box(0, min(low, 0), right, max(high, finger))
    channel = db.Box(gates[0], 0, gates[-1] + length, finger)
    poly = db.Box(columns[0] - over, poly_bottom, gates[-1] + length, bar_high)
    return terminals, activ, channel, poly


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def nmos(layout, w, l, ng=1):
    """An sg13_lv_nmos of total width w and length l (um) in ng fingers.
    Returns the cell and its Metal1 terminals d, g and s in database units.
    Equal sizes share one cell."""
    width, length, ng = checked_size("nmos", w, l, ng)
    name = f"nmos_w{length_text(width)}_l{length_text(length)}_ng{ng}"
    if layout.has_cell(name):
        return layout.cell(name), transistor(None, width, length, ng)[0]
    cell = layout.create_cell(name)
    return cell, transistor(cell, width, length, ng)[0]
