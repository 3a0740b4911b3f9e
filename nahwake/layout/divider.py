# ===========================================================================
#  divider.py             Feedback divider layout from equal rppd units
# ===========================================================================
# The units lie along x and are stacked as in the resistor block of
# rows.py, a dummy at each end of the series chain, which runs as a
# serpentine from VSENSE on the left. The tap is the right-hand bridge of
# the chain. A VSS rail right of the heads joins the VSS heads to the
# substrate-tie strip under the units.

import sys

import klayout.db as db

from nahwake.layout.draw import Drawn, floor_grid, port, rect, via
from nahwake.layout.layers import DBU, METAL1, um
from nahwake.layout.ptap import ptap
from nahwake.layout.rows import (TIE_GAP, TIE_HEIGHT, cell_main, check_bodies,
                                 clear_pieces, metal2_line, parse_sizes,
                                 resistor_chain, resistor_units, vss_rail)

SUPPLY = "VSS"
ROLES  = ("divider", "dummy")


# ---------------------------------------------------------------------------
#  Units
# ---------------------------------------------------------------------------
def check_units(devices):
    """Refused unless every unit is an rppd of one size and role."""
    sizes = {(device.w, device.l) for device in devices}
    if len(sizes) != 1:
        raise ValueError(f"divider units must be of one size, not {sorted(sizes)}")
    for device in devices:
        if device.kind != "rppd" or device.role not in ROLES:
            raise ValueError(f"{device.name}: a divider unit is an rppd of role {' or '.join(ROLES)}")


def bridge_nets(chain):
    """Net of each Metal1 bridge between consecutive chain units."""
    nets = []
    for device, towards in chain[:-1]:
        nets.append(device.pins["2" if towards == "1" else "1"])
    return nets


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def divider(layout, ports, devices, name="divider", labels=True):
    """Draw the cell into layout and return it with its pins."""
    if layout.has_cell(name):
        raise ValueError(f"cell {name} already exists")
    check_bodies(devices)
    check_units(devices)
    chain = resistor_chain([device for device in devices if device.role == "divider"])
    spare = [device for device in devices if device.role == "dummy"]
    top = layout.create_cell(name)

    # Units above the tie strip
    units, ends, bridges = resistor_units(layout, chain, spare)
    block = db.Box()
    for unit in units:
        block += unit.cell.bbox().transformed(unit.trans)
    shift = db.Trans(-block.left, um(TIE_HEIGHT) + um(TIE_GAP) - block.bottom)
    for unit in units:
        top.insert(db.CellInstArray(unit.cell.cell_index(), shift * unit.trans))
    bridges = [bridge.transformed(shift) for bridge in bridges]
    for bridge in bridges:
        rect(top, METAL1, bridge.left, bridge.bottom, bridge.right, bridge.top)
    ends = [(net, box.transformed(shift), side) for net, box, side in ends]
    block = block.transformed(shift)

    # VSS rail and tie strip
    rail = vss_rail(top, [box for net, box, side in ends if side == "right"], block.right)
    tie, tie_pins = ptap(layout, (rail.right - block.left) * DBU, TIE_HEIGHT)
    tie_trans = db.Trans(block.left, 0)
    top.insert(db.CellInstArray(tie.cell_index(), tie_trans))
    tie_box = tie_pins["b"].transformed(tie_trans)

    # Metal2 pads on the chain's left end and on each bridge that is a port
    wires = {}
    places = [(net, box) for net, box, side in ends if side == "left" and net in ports]
    places += [(net, box) for net, box in zip(bridge_nets(chain), bridges) if net in ports]
    for net, box in places:
        x, y = floor_grid(box.center().x), floor_grid(box.center().y)
        via(top, 1, x, y)
        wires[net] = [(2, metal2_line(top, x, y, y))]
    wires[SUPPLY] = [(1, tie_box), (1, rail)]

    # Ports
    pins = {}
    for net in ports:
        if net not in wires:
            raise ValueError(f"port {net} has no wire to carry its label")
        pins[net] = [(level, piece) for level, box in wires[net] for piece in clear_pieces(top, level, box)]
        if not pins[net]:
            raise ValueError(f"port {net} has no place clear of the layers above it")
        if labels:
            level, box = wires[net][0]
            port(top, level, box, net)
    return Drawn(top, pins)


def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout."""
    ports, devices = parse_sizes(sizes, "divider sizes", kinds=("rppd",), supplies=(SUPPLY,))
    return divider(layout, ports, devices, labels=labels)


def main(argv):
    return cell_main("divider", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
