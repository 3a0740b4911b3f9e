# ===========================================================================
#  ccomp.py               Miller capacitor Cc and zero resistor Rz
# ===========================================================================
# One grid of cap_cmim units (nahwake/layout/mim_array.py) between PLUS
# (the TopMetal1 plate) and cz (the Metal5 plate), with RZ lying along x
# below it between a dummy on each side and over a substrate-tie strip.
# A via stack outside the MIM areas joins a Metal5 tab of the plate to
# RZ's left head; its right head is MINUS.

import sys

import klayout.db as db

from nahwake.layout.draw import VIA_PAD, Drawn, floor_grid, label_ports, rect, stack, via
from nahwake.layout.layers import DBU, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, um
from nahwake.layout.mim_array import checked_columns, mim_array, parse_caps
from nahwake.layout.ptap import ptap
from nahwake.layout.rows import cell_main, clear_pieces
from nahwake.layout.rppd import pitch, rppd, rppd_dummy

PORTS = ("PLUS", "MINUS", "VSS")

# ---------------------------------------------------------------------------
#  Floorplan (um)
# ---------------------------------------------------------------------------
PLUS_WIDTH  = 2.0    # TopMetal1 strip above the plates
PIN_SPACE   = 0.6    # M5.f, plate to a Metal5 pad under the PLUS pin
BLOCK_GAP   = 0.6    # plate to resistors, resistors to the MINUS pad
TIE_GAP     = 0.6    # resistors to the tie strip
TIE_HEIGHT  = 0.6
TAB_WIDTH   = 1.0    # Metal5 tab from the plate down to the stack
MINUS_PAD   = 1.0    # Metal1 to Metal3 square of the MINUS pin
VIA_PITCH   = 0.41   # V1.a plus V1.b, and the same for Via2

HALF_PAD = um(VIA_PAD) // 2


def parse(sizes):
    """Units and RZ from the parsed sizes file. Every unit runs from PLUS
    to one inner node (cz), and RZ from that node to MINUS."""
    caps, others = parse_caps(sizes, "ccomp", PORTS)
    nodes = {cap.minus for cap in caps}
    if any(cap.plus != "PLUS" for cap in caps) or len(nodes) != 1 or nodes & set(PORTS):
        raise ValueError("ccomp sizes: every unit must join PLUS to one inner node")
    node = nodes.pop()
    if len(others) != 1 or others[0].get("kind") != "rppd":
        raise ValueError("ccomp sizes: the cell needs exactly one rppd besides the units")
    resistor = others[0]
    pins = resistor.get("pins")
    if not isinstance(pins, dict) or sorted(pins) != ["1", "2", "bn"]:
        raise ValueError(f"ccomp sizes: {resistor['name']} pins must be 1, 2, bn")
    if pins["bn"] != "VSS" or sorted((pins["1"], pins["2"])) != sorted((node, "MINUS")):
        raise ValueError(f"ccomp sizes: {resistor['name']} must join {node} to MINUS over VSS")
    for key in ("w", "l"):
        if isinstance(resistor.get(key), bool) or not isinstance(resistor.get(key), (int, float)):
            raise ValueError(f"ccomp sizes: {resistor['name']} {key} is not a number")
    return caps, resistor


def draw(layout, sizes, labels=True, columns=None):
    """The cell from the parsed sizes file, drawn into layout."""
    caps, resistor = parse(sizes)
    w, l = caps[0].w, caps[0].l
    columns = checked_columns(columns, len(caps), w, l)
    if layout.has_cell("ccomp"):
        raise ValueError("cell ccomp already exists")
    body, dummy = rppd(layout, resistor["w"], resistor["l"]), rppd_dummy(layout, resistor["w"], resistor["l"])
    top = layout.create_cell("ccomp")
    array = mim_array(top, w, l, len(caps), columns)
    plate, bottom = array.top_plate, array.bottom_plate

    # PLUS strip above the Metal5 plate. A pad of the level above may lie
    # anywhere in the pin box, so the box starts PIN_SPACE beyond the plate.
    above = rect(top, TOPMETAL1, plate.left, plate.top, plate.right, bottom.top + um(PIN_SPACE) + um(PLUS_WIDTH))
    plus = rect(None, TOPMETAL1, above.left, bottom.top + um(PIN_SPACE), above.right, above.top)

    # Resistors along x from the bottom: dummy, RZ, dummy. RZ's left head
    # lies under the middle of the tab.
    width = um(resistor["w"])
    step = um(pitch(resistor["w"]))
    extent = body.cell.bbox()
    start = bottom.left + um(TAB_WIDTH) // 2 - body.term1.center().y
    base = bottom.bottom - um(BLOCK_GAP) - (extent.right - width) - width - 2 * step
    heads, block = [], db.Box()
    for index, unit in enumerate((dummy, body, dummy)):
        trans = db.Trans(start, base + index * step + width) * db.Trans.R270
        top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
        heads.append((unit.term1.transformed(trans), unit.term2.transformed(trans)))
        block += extent.transformed(trans)
    (lower, _), (left, right), (upper, _) = heads

    # cz: Metal5 tab and a via stack down to the left head
    x, y = floor_grid(left.center().x), floor_grid(left.center().y)
    half_tab = um(TAB_WIDTH) // 2
    rect(top, METAL5, x - half_tab, y - half_tab, x + half_tab, bottom.bottom)
    stack(top, 1, 5, x, y)

    # MINUS: Metal1 from the right head to a pad, Via1 and Via2 up to Metal3
    pad_left = block.right + um(BLOCK_GAP)
    size = um(MINUS_PAD)
    middle = floor_grid(right.center().y)
    centre = pad_left + size // 2
    rect(top, METAL1, right.left, right.bottom, centre, right.top)
    pads = [rect(top, metal, pad_left, middle - size // 2, pad_left + size, middle + size // 2)
            for metal in (METAL1, METAL2, METAL3)]
    offset = um(VIA_PITCH) // 2
    for level in (1, 2):
        for dx in (-offset, offset):
            for dy in (-offset, offset):
                via(top, level, centre + dx, middle + dy)
    minus = pads[-1]

    # Substrate tie under the resistors, with both dummies on it
    tie_cell, tie_pins = ptap(layout, (minus.right - block.left) * DBU, TIE_HEIGHT)
    tie_trans = db.Trans(block.left, block.bottom - um(TIE_GAP) - um(TIE_HEIGHT))
    top.insert(db.CellInstArray(tie_cell.cell_index(), tie_trans))
    tie = tie_pins["b"].transformed(tie_trans)
    strap = floor_grid((left.right + right.left) // 2)
    low, high = floor_grid(lower.center().y), floor_grid(upper.center().y)
    rect(top, METAL1, strap - HALF_PAD, tie.top - HALF_PAD, strap + HALF_PAD, low)
    via(top, 1, strap, low)
    via(top, 1, strap, high)
    rect(top, METAL2, strap - HALF_PAD, low - HALF_PAD, strap + HALF_PAD, high + HALF_PAD)

    pins = {"PLUS": [(6, plus)], "MINUS": [(3, minus)],
            "VSS": [(1, piece) for piece in clear_pieces(top, 1, tie)]}
    if labels:
        label_ports(top, pins)
    return Drawn(top, pins)



def main(argv):
    return cell_main("ccomp", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
