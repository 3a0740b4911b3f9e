# ===========================================================================
#  gate_boost.py          Pass-gate pull-down cell and its coupling MIM
# ===========================================================================
# The transistors and the degeneration are drawn by the two-row router in a
# child cell. The MIM units of the detector capacitor lie over the rows as
# one array, with one Metal5 plate on VOUT and one TopMetal1 plate on the
# detector node, and the coupling MIM of the switch's gate stands to its
# right. The kit's DRC deck has no rule against MIM above active devices
# or lower metals. The detector node climbs from the left end of its
# Metal3 track to a TopMetal1 tab, so its Metal4 stays at the left edge of
# the cell.

import math
import sys
from typing import NamedTuple

import klayout.db as db

from nahwake.layout.cmim import M5_OVER_MIM, TM1_OVER_VIA, TM1_WIDTH_MIN, cmim
from nahwake.layout.cmim import VIA_SIZE as TOPVIA_SIZE
from nahwake.layout.draw import Drawn, ceil_grid, floor_grid, label_ports, rect, stack
from nahwake.layout.layers import METAL3, METAL5, TOPMETAL1, TOPVIA1, um
from nahwake.layout.rows import HALF_PAD, cell_main, draw_rows, parse_sizes

NAME = "gate_boost"

# ---------------------------------------------------------------------------
#  Rules and floorplan (um)
# ---------------------------------------------------------------------------
MIM_SPACE      = 0.6     # MIM.b
TM1_TO_MIM     = 0.6     # MIM.e, kept by the TopMetal1 plate's tab side
M5_OVER_TOPVIA = 0.1     # TV1.c
M5_SPACE_WIDE  = 0.6     # M5.f, detector pad to the VOUT plate
PIN_STRIP      = 1.0     # VOUT pin strips along the plate's bottom and top
TM1_SPACE      = 1.64    # TM1.b

CAP_KIND = "cap_cmim"


# ---------------------------------------------------------------------------
#  Sizes file
# ---------------------------------------------------------------------------
class Caps(NamedTuple):
    names: list
    w:     float
    l:     float
    plus:  str
    minus: str


def parse_caps(sizes, path):
    """The MIM units, grouped by size and nets: the detector array, whose
    minus net is a port, and at most one coupling unit between two inner
    nets, or None."""
    entries = sizes.get("devices")
    if not isinstance(entries, list):
        raise ValueError(f"{path}: devices must be a list")
    ports = sizes.get("ports") if isinstance(sizes.get("ports"), list) else []
    caps = [entry for entry in entries if isinstance(entry, dict) and entry.get("kind") == CAP_KIND]
    if not caps:
        raise ValueError(f"{path}: no {CAP_KIND} unit")
    groups = {}
    for entry in caps:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a {CAP_KIND} unit has no name")
        pins = entry.get("pins")
        if not isinstance(pins, dict) or sorted(pins) != ["minus", "plus"]:
            raise ValueError(f"{path}: {name} pins must be plus, minus")
        if not all(isinstance(net, str) and net for net in pins.values()):
            raise ValueError(f"{path}: {name} has an unnamed net")
        size = []
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path}: {name} {key} is not a number")
            size.append(float(value))
        groups.setdefault((*size, pins["plus"], pins["minus"]), []).append(name)
    names = [name for members in groups.values() for name in members]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a {CAP_KIND} unit appears twice")
    detectors = [Caps(members, *key) for key, members in groups.items() if key[3] in ports]
    couplings = [Caps(members, *key) for key, members in groups.items() if key[3] not in ports]
    if len(detectors) != 1:
        raise ValueError(f"{path}: the {CAP_KIND} units on a port differ in size or nets")
    if len(couplings) > 1 or (couplings and len(couplings[0].names) != 1):
        raise ValueError(f"{path}: only one coupling {CAP_KIND} unit between inner nets is drawn")
    return detectors[0], couplings[0] if couplings else None


def parse(sizes, path="gate_boost sizes"):
    """Ports, transistors and resistors, the ports of the rows' child cell,
    the detector MIM units and the coupling unit. The detector's minus net
    is a port on no transistor and its plus net an inner node of the rows."""
    if not isinstance(sizes, dict):
        raise ValueError(f"{path}: the top level is not an object")
    ports = sizes.get("ports")
    if not isinstance(ports, list) or not all(isinstance(name, str) for name in ports):
        raise ValueError(f"{path}: ports must be a list of names")
    detector, coupling = parse_caps(sizes, path)
    if detector.plus in ports:
        raise ValueError(f"{path}: the MIM plus net {detector.plus} must be an inner node")
    inner = [detector.plus] + ([coupling.plus, coupling.minus] if coupling else [])
    if len(set(inner)) != len(inner):
        raise ValueError(f"{path}: the coupling MIM must join two inner nets apart from the detector node")
    row_ports = [name for name in ports if name != detector.minus] + inner
    row_ports, devices = parse_sizes(dict(sizes, ports=row_ports), path, kinds=("nmos", "pmos", "rppd"))
    if any(detector.minus in device.pins.values() for device in devices):
        raise ValueError(f"{path}: the MIM minus net {detector.minus} must reach no transistor")
    caps = detector.names + (coupling.names if coupling else [])
    if set(caps) & {device.name for device in devices}:
        raise ValueError(f"{path}: a {CAP_KIND} unit shares its name with a transistor")
    return ports, devices, row_ports, detector, coupling


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def track_of(pins, net):
    tracks = [box for level, box in pins.get(net, []) if level == 3]
    if not tracks:
        raise ValueError(f"net {net} has no Metal3 track to climb from")
    return tracks


def reach(cell, tracks, x):
    """The Metal3 track nearest in height, lengthened along its own height
    to x, and the height."""
    track = tracks[0]
    y = floor_grid(track.center().y)
    if x - HALF_PAD < track.left or x + HALF_PAD > track.right:
        rect(cell, METAL3, min(track.left, x - HALF_PAD), track.bottom, max(track.right, x + HALF_PAD), track.top)
    return y


def draw_coupling(layout, top, rows, coupling, left, middle):
    """The coupling MIM with its plate's left edge at left and its centre at
    middle: its Metal5 plate joined to the minus net's track through a
    stack in the plate's left strip, its TopMetal1 plate to the plus net's
    through a stack, a TopVia1 and a tab on its right. Returns the right
    edges of its Metal5 and TopMetal1."""
    unit, plus_box, _ = cmim(layout, coupling.w, coupling.l)
    enclosure = um(M5_OVER_MIM)
    mim_left = left + enclosure
    mim_bottom = floor_grid(middle - um(coupling.l) // 2)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(mim_left, mim_bottom)))
    plate = db.Box(left, mim_bottom - enclosure, mim_left + um(coupling.w) + enclosure,
                   mim_bottom + um(coupling.l) + enclosure)

    # Bottom plate from the minus net
    x = left + enclosure // 2
    y = reach(top, track_of(rows.pins, coupling.minus), x)
    stack(top, 3, 5, x, y)
    rect(top, METAL5, left, min(y - enclosure // 2, plate.bottom), left + enclosure, max(y + enclosure // 2, plate.top))

    # Top plate from the plus net
    cut = um(TOPVIA_SIZE) // 2
    pad = cut + um(M5_OVER_TOPVIA)
    x = plate.right + um(M5_SPACE_WIDE) + pad
    y = reach(top, track_of(rows.pins, coupling.plus), x)
    stack(top, 3, 5, x, y)
    rect(top, METAL5, x - pad, y - pad, x + pad, y + pad)
    rect(top, TOPVIA1, x - cut, y - cut, x + cut, y + cut)
    half = um(TM1_WIDTH_MIN) // 2
    tab_right = max(x + cut + um(TM1_OVER_VIA), x + half)
    plus_plate = plus_box.transformed(db.Trans(mim_left, mim_bottom))
    rect(top, TOPMETAL1, plus_plate.right - um(TM1_WIDTH_MIN), min(y - half, plus_plate.bottom),
         tab_right, max(y + half, plus_plate.top))
    return x + pad, tab_right


def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout."""
    ports, devices, row_ports, detector, coupling = parse(sizes)
    names, w, l, plus, minus = detector
    if layout.has_cell(NAME):
        raise ValueError(f"cell {NAME} already exists")
    rows = draw_rows(layout, row_ports, devices, f"{NAME}_rows", labels=False)
    top = layout.create_cell(NAME)
    top.insert(db.CellInstArray(rows.cell.cell_index(), db.Trans()))
    extent = rows.cell.bbox()
    cut = um(TOPVIA_SIZE) // 2
    pad = cut + um(M5_OVER_TOPVIA)

    # Coupling MIM at the left end, over node m's devices; the detector
    # climbs right of it
    track = min(track_of(rows.pins, plus), key=lambda box: box.left)
    x = track.left + HALF_PAD
    if coupling is not None:
        metal5_right, topmetal_right = draw_coupling(layout, top, rows, coupling, ceil_grid(extent.left),
                                                     extent.center().y)
        reach_left = max(cut + um(TM1_OVER_VIA), um(TM1_WIDTH_MIN) - pad - um(M5_SPACE_WIDE))
        x = max(x, metal5_right + um(M5_SPACE_WIDE) + pad, topmetal_right + um(TM1_SPACE) + reach_left)

    # Detector stack on its Metal3 track
    y = reach(top, [track], x)
    stack(top, 3, 5, x, y)
    rect(top, METAL5, x - pad, y - pad, x + pad, y + pad)
    rect(top, TOPVIA1, x - cut, y - cut, x + cut, y + cut)

    # MIM array right of the stack, centred on the rows
    unit, plus_box, _ = cmim(layout, w, l)
    mim_width, mim_length = um(w), um(l)
    pitch_x, pitch_y = mim_width + um(MIM_SPACE), mim_length + um(MIM_SPACE)
    count = len(names)
    stacked = max(1, min(count, (extent.height() + um(MIM_SPACE)) // pitch_y))
    columns = math.ceil(count / stacked)
    stacked = math.ceil(count / columns)
    plate_left = x + pad + um(M5_SPACE_WIDE)
    mim_left = plate_left + um(M5_OVER_MIM)
    block_height = stacked * pitch_y - um(MIM_SPACE)
    mim_bottom = floor_grid(extent.center().y - block_height // 2)
    full, rest = divmod(count, columns)
    origin = db.Trans(mim_left, mim_bottom)
    if full:
        top.insert(db.CellInstArray(unit.cell_index(), origin, db.Vector(pitch_x, 0),
                                    db.Vector(0, pitch_y), columns, full))
    if rest:
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(mim_left, mim_bottom + full * pitch_y),
                                    db.Vector(pitch_x, 0), db.Vector(0, pitch_y), rest, 1))

    # Plates
    block = db.Box(mim_left, mim_bottom, mim_left + columns * pitch_x - um(MIM_SPACE),
                   mim_bottom + block_height)
    enclosure = um(M5_OVER_MIM)
    plate = rect(top, METAL5, block.left - enclosure, block.bottom - enclosure,
                 block.right + enclosure, block.top + enclosure)
    over_x = -plus_box.left
    over_y = -plus_box.bottom
    rect(top, TOPMETAL1, block.left - um(TM1_TO_MIM), block.bottom - over_y,
         block.right + over_x, block.top + over_y)

    # TopMetal1 tab over the detector pad
    half = um(TM1_WIDTH_MIN) // 2
    tab_left = min(x - cut - um(TM1_OVER_VIA), plate_left - um(TM1_WIDTH_MIN))
    rect(top, TOPMETAL1, tab_left, y - half, plate_left, y + half)

    # Ports
    strip = um(PIN_STRIP)
    strips = [(5, db.Box(plate.left, plate.bottom, plate.right, plate.bottom + strip)),
              (5, db.Box(plate.left, plate.top - strip, plate.right, plate.top))]
    pins = {net: strips if net == minus else rows.pins[net] for net in ports}
    if labels:
        label_ports(top, pins, ports)
    return Drawn(top, pins)


def main(argv):
    return cell_main("gate_boost", draw, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
