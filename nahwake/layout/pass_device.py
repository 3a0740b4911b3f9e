# ===========================================================================
#  pass_device.py         Pass transistor and enable pull-up layout
# ===========================================================================
# M1 is one row of fingers on the strapped body of nmos.py. Via1 columns
# join every source column to a Metal2 strap over the lower half of the
# fingers and every drain column to one over the upper half. A Metal2 line
# over the gate bar carries the gate. The pull-up sits at the right end of
# the row with its drain rising to the gate bar, and an ntap strip under
# both ties the one NWell to the sources.

import sys

import klayout.db as db

from nahwake.layout.draw import VIA_PAD, VIA_SIZE, Drawn, floor_grid, port, rect, via
from nahwake.layout.layers import ACTIV, DBU, METAL1, METAL2, NWELL, PSD, VIA1, layer, um
from nahwake.layout.ntap import ntap
from nahwake.layout.pmos import pmos
from nahwake.layout.rows import (TIE_HEIGHT, cell_main, check_bodies,
                                 clear_pieces, metal2_line, parse_sizes)

# ---------------------------------------------------------------------------
#  Floorplan and rules (um)
# ---------------------------------------------------------------------------
PULLUP_GAP    = 0.4     # Activ of the row to Activ of the pull-up
STRAP_SPACE   = 0.3     # straps and gate line apart, above the 0.24 of Mn.e
STRAP_MIN     = 2.0     # width of each strap
TIE_TO_PSD    = 0.03    # pSD.d1
VIA_SPACE     = 0.22    # V1.b, one line of cuts
VIA_END       = 0.05    # V1.c1 and Mn.c1

SUPPLY        = "VDD"
ROLES         = ("pass", "pullup")


# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------
def pick_devices(devices):
    """The pass device and the pull-up, refused unless the pull-up's drain
    is the pass gate and both sources are the well."""
    by_role = {}
    for device in devices:
        by_role.setdefault(device.role, []).append(device)
    if sorted(by_role) != sorted(ROLES) or any(len(found) != 1 for found in by_role.values()):
        raise ValueError(f"pass_device needs exactly one pmos of each role {', '.join(ROLES)}")
    pass_mos, pullup = by_role["pass"][0], by_role["pullup"][0]
    for device in (pass_mos, pullup):
        if device.kind != "pmos":
            raise ValueError(f"{device.name}: the pass device and its pull-up are pmos")
        if device.pins["s"] != device.pins["b"]:
            raise ValueError(f"{device.name}: the source must be the well, {device.pins['b']}")
    if pullup.pins["d"] != pass_mos.pins["g"]:
        raise ValueError(f"{pullup.name}: the drain must be the pass gate {pass_mos.pins['g']}")
    return pass_mos, pullup


# ---------------------------------------------------------------------------
#  Via1 lines
# ---------------------------------------------------------------------------
def cuts(cell, box):
    """One line of Via1 cuts along the longer side of box, centred across
    it, keeping the endcap at both ends. Returns the number of cuts."""
    size, space, end = um(VIA_SIZE), um(VIA_SPACE), um(VIA_END)
    along_x = box.width() > box.height()
    low, high = (box.left, box.right) if along_x else (box.bottom, box.top)
    span = high - low - 2 * end
    count = (span + space) // (size + space)
    if count < 1:
        raise ValueError(f"no Via1 fits in {box}")
    first = low + end + floor_grid((span - count * (size + space) + space) // 2)
    across = floor_grid(((box.bottom + box.top) if along_x else (box.left + box.right)) // 2) - size // 2
    for index in range(count):
        start = first + index * (size + space)
        if along_x:
            rect(cell, VIA1, start, across, start + size, across + size)
        else:
            rect(cell, VIA1, across, start, across + size, start + size)
    return count


def strap_cuts(cell, columns, strap):
    """Via1 lines from each column to the strap over it."""
    for column in columns:
        low, high = max(column.bottom, strap.bottom), min(column.top, strap.top)
        cuts(cell, db.Box(column.left, low, column.right, high))


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def pass_device(layout, ports, devices, name="pass_device", labels=True):
    """Draw the cell into layout and return it with its pins."""
    if layout.has_cell(name):
        raise ValueError(f"cell {name} already exists")
    check_bodies(devices)
    pass_mos, pullup = pick_devices(devices)
    top = layout.create_cell(name)

    # Row and pull-up with their Activ bottoms on y = 0
    row, row_pins = pmos(layout, pass_mos.w, pass_mos.l, pass_mos.ng, strapped=True)
    pull, pull_pins = pmos(layout, pullup.w, pullup.l, pullup.ng)
    activ = row.bbox_per_layer(layer(layout, ACTIV))
    pull_activ = pull.bbox_per_layer(layer(layout, ACTIV))
    pull_trans = db.Trans(activ.right + um(PULLUP_GAP) - pull_activ.left, 0)
    top.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(pull.cell_index(), pull_trans))

    # One pSD, the ntap strip below it and one NWell
    psd = row.bbox_per_layer(layer(layout, PSD)) + pull.bbox_per_layer(layer(layout, PSD)).transformed(pull_trans)
    rect(top, PSD, psd.left, psd.bottom, psd.right, psd.top)
    tie_width = pull_activ.transformed(pull_trans).right - activ.left
    tie, tie_pins = ntap(layout, tie_width * DBU, TIE_HEIGHT)
    tie_trans = db.Trans(activ.left, psd.bottom - um(TIE_TO_PSD) - um(TIE_HEIGHT))
    top.insert(db.CellInstArray(tie.cell_index(), tie_trans))
    tie_box = tie_pins["b"].transformed(tie_trans)
    well = (row.bbox_per_layer(layer(layout, NWELL))
            + pull.bbox_per_layer(layer(layout, NWELL)).transformed(pull_trans)
            + tie.bbox_per_layer(layer(layout, NWELL)).transformed(tie_trans))
    rect(top, NWELL, well.left, well.bottom, well.right, well.top)

    # Source bars down to the tie strip
    for bar in (row_pins["s"], pull_pins["s"].transformed(pull_trans)):
        rect(top, METAL1, bar.left, tie_box.bottom, bar.right, bar.top)

    # Straps over the two halves of the fingers
    gate_bar = row_pins["g"]
    middle = floor_grid((activ.bottom + activ.top) // 2)
    half_space = floor_grid(um(STRAP_SPACE) // 2)
    source_strap = rect(top, METAL2, activ.left, tie_box.bottom, activ.right, middle - half_space)
    drain_strap = rect(top, METAL2, activ.left, middle + half_space, activ.right,
                       gate_bar.bottom - um(STRAP_SPACE))
    for strap in (source_strap, drain_strap):
        if strap.height() < um(STRAP_MIN):
            raise ValueError(f"{pass_mos.name}: fingers of {pass_mos.w / pass_mos.ng:g} um leave a strap "
                             f"of {strap.height() * DBU:g} um, below {STRAP_MIN} um")
    strap_cuts(top, row_pins["sources"], source_strap)
    strap_cuts(top, row_pins["drains"], drain_strap)

    # Pull-up drain up to the gate bar, and the gate line over it
    drain = pull_pins["d"].transformed(pull_trans)
    riser = rect(top, METAL1, drain.right - um(VIA_PAD), drain.bottom, drain.right, gate_bar.top)
    rect(top, METAL1, gate_bar.right, gate_bar.bottom, riser.right, gate_bar.top)
    gate_line = rect(top, METAL2, gate_bar.left, gate_bar.bottom, riser.right, gate_bar.top)
    cuts(top, gate_bar)

    # Enable on a Metal2 pad over the pull-up's gate pad
    pad = pull_pins["g"].transformed(pull_trans)
    centre = db.Point(floor_grid(pad.center().x), floor_grid(pad.center().y))
    via(top, 1, centre.x, centre.y)
    enable = metal2_line(top, centre.x, centre.y, centre.y)

    # Ports
    wires = {pass_mos.pins["s"]: source_strap, pass_mos.pins["d"]: drain_strap,
             pass_mos.pins["g"]: gate_line, pullup.pins["g"]: enable}
    pins = {}
    for net in ports:
        if net not in wires:
            raise ValueError(f"port {net} has no wire to carry its label")
        pins[net] = [(2, piece) for piece in clear_pieces(top, 2, wires[net])]
        if not pins[net]:
            raise ValueError(f"port {net} has no place clear of the layers above it")
        if labels:
            port(top, 2, wires[net], net)
    return Drawn(top, pins)


def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout."""
    ports, devices = parse_sizes(sizes, "pass_device sizes", kinds=("pmos",), supplies=(SUPPLY,))
    return pass_device(layout, ports, devices, labels=labels)


def main(argv):
    return cell_main("pass_device", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
