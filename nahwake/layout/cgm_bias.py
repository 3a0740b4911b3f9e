# ===========================================================================
#  cgm_bias.py            Constant-gm bias cell layout
# ===========================================================================
# NMOS sit above the substrate-tie strip and PMOS, mirrored, below the
# NWell-tie strip, so every source faces its supply (nahwake/layout/rows.py).

import sys

from nahwake.layout.rows import cell_main, draw_rows, new_layout, parse_sizes


def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout."""
    ports, devices = parse_sizes(sizes, "cgm_bias sizes")
    return draw_rows(layout, ports, devices, "cgm_bias", labels)


def cgm_bias(ports, devices, name="cgm_bias"):
    """Draw the cell in a new layout and return the layout."""
    layout = new_layout()
    draw_rows(layout, ports, devices, name)
    return layout


def main(argv):
    return cell_main("cgm_bias", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
