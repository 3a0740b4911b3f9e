# ===========================================================================
#  cgm_bias.py            Constant-gm bias cell layout
# ===========================================================================
# NMOS sit above the substrate-tie strip and PMOS, mirrored, below the
# NWell-tie strip, so every source faces its supply (nahwake/layout/rows.py).

import sys

from nahwake.layout.rows import (draw_rows, load_sizes, new_layout,
                                 parse_sizes, write_cell)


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
    if len(argv) != 3:
        print("usage: python3 -m nahwake.layout.cgm_bias SIZES.json OUT.gds", file=sys.stderr)
        return 2
    ports, devices = load_sizes(argv[1])
    layout = new_layout()
    print(write_cell(draw_rows(layout, ports, devices, "cgm_bias"), argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
