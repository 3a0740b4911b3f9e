# ===========================================================================
#  error_amp.py           Folded-cascode error amplifier layout
# ===========================================================================
# The two-row cell of nahwake/layout/rows.py. The input pair sits A B B A
# between two dummies, and the NMOS mirror and the PMOS sources are
# interdigitated, as their sizes file groups them.

import sys

from nahwake.layout.draw import Drawn, port
from nahwake.layout.rows import cell_main, draw_rows, parse_sizes

NAME       = "error_amp"
TIE_HEIGHT = 0.6    # tie strips, which are the VDD and VSS pins


def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout. Each port is
    labelled on its longest pin box."""
    if not isinstance(sizes, dict) or sizes.get("cell") != NAME:
        raise ValueError(f"the sizes are not those of {NAME}")
    ports, devices = parse_sizes(sizes, f"{NAME} sizes")
    drawn = draw_rows(layout, ports, devices, NAME, labels=False, tie_height=TIE_HEIGHT)
    if labels:
        for net, places in drawn.pins.items():
            level, box = max(places, key=lambda place: (max(place[1].width(), place[1].height()), place[1].area()))
            port(drawn.cell, level, box, net)
    return Drawn(drawn.cell, drawn.pins)


def main(argv):
    return cell_main("error_amp", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
