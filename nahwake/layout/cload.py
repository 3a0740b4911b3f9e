# ===========================================================================
#  cload.py               Load capacitor CL of the regulator
# ===========================================================================
# One grid of cap_cmim units (nahwake/layout/mim_array.py) between PLUS
# (VOUT, the TopMetal1 plate) and MINUS (VSS, the Metal5 plate). PLUS leaves
# on TopMetal1 strips above and below the plates, MINUS on Metal5 strips
# left and right of them.

import sys

from nahwake.layout.draw import Drawn, label_ports, rect
from nahwake.layout.layers import METAL5, TOPMETAL1, um
from nahwake.layout.mim_array import checked_columns, mim_array, parse_caps
from nahwake.layout.rows import cell_main

PORTS = ("PLUS", "MINUS")

# ---------------------------------------------------------------------------
#  Floorplan (um)
# ---------------------------------------------------------------------------
PLUS_WIDTH  = 3.0    # TopMetal1 strip, room for two TopVia1 across
MINUS_WIDTH = 2.0    # Metal5 strip
PIN_SPACE   = 0.6    # M5.f, plate to a Metal5 pad under a PLUS pin


def draw(layout, sizes, labels=True, columns=None):
    """The cell from the parsed sizes file, drawn into layout."""
    caps, others = parse_caps(sizes, "cload", PORTS)
    if others:
        raise ValueError(f"cload sizes: {others[0]['name']} is not a cap_cmim unit")
    for cap in caps:
        if (cap.plus, cap.minus) != PORTS:
            raise ValueError(f"cload sizes: {cap.name} must join PLUS to MINUS")
    w, l = caps[0].w, caps[0].l
    columns = checked_columns(columns, len(caps), w, l)
    if layout.has_cell("cload"):
        raise ValueError("cell cload already exists")
    top = layout.create_cell("cload")
    array = mim_array(top, w, l, len(caps), columns)
    plate, bottom = array.top_plate, array.bottom_plate

    # PLUS strips beyond the Metal5 plate, below and above. A pad of the
    # level above may lie anywhere in the pin box, so the box starts
    # PIN_SPACE beyond the plate.
    reach = um(PIN_SPACE) + um(PLUS_WIDTH)
    below = rect(top, TOPMETAL1, plate.left, bottom.bottom - reach, plate.right, plate.bottom)
    above = rect(top, TOPMETAL1, plate.left, plate.top, plate.right, bottom.top + reach)
    plus = [(6, rect(None, TOPMETAL1, below.left, below.bottom, below.right, bottom.bottom - um(PIN_SPACE))),
            (6, rect(None, TOPMETAL1, above.left, bottom.top + um(PIN_SPACE), above.right, above.top))]

    # MINUS strips beyond the TopMetal1 plate, left and right
    strip = um(MINUS_WIDTH)
    left = rect(top, METAL5, bottom.left - strip, bottom.bottom, bottom.left, bottom.top)
    right = rect(top, METAL5, bottom.right, bottom.bottom, bottom.right + strip, bottom.top)
    minus = [(5, left), (5, right)]

    pins = {"PLUS": plus, "MINUS": minus}
    if labels:
        label_ports(top, pins)
    return Drawn(top, pins)


def main(argv):
    return cell_main("cload", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
