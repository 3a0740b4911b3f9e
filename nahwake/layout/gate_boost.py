# ===========================================================================
#  gate_boost.py          Pass-gate pull-down cell and its coupling MIM
# ===========================================================================
# The transistors are drawn by the two-row router in a child cell. The MIM
# units of the coupling capacitor lie over the rows as one array, with one
# Metal5 plate on VOUT and one TopMetal1 plate on the detector node. The
# kit's DRC deck has no rule against MIM above active devices or lower
# metals. The detector node climbs from the left end of its Metal3 track
# to a TopMetal1 tab, so its Metal4 stays at the left edge of the cell.

import math
import sys

import klayout.db as db

from nahwake.layout.cmim import M5_OVER_MIM, TM1_OVER_VIA, TM1_WIDTH_MIN, cmim
from nahwake.layout.cmim import VIA_SIZE as TOPVIA_SIZE
from nahwake.layout.draw import Drawn, floor_grid, label_ports, rect, stack
from nahwake.layout.layers import METAL5, TOPMETAL1, TOPVIA1, um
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

CAP_KIND = "cap_cmim"


# ---------------------------------------------------------------------------
#  Sizes file
# ---------------------------------------------------------------------------
def parse_caps(sizes, path):
    """The MIM units as (names, w, l, plus net, minus net). Every unit must
    have the same size and the same two nets."""
    entries = sizes.get("devices")
    if not isinstance(entries, list):
        raise ValueError(f"{path}: devices must be a list")
    caps = [entry for entry in entries if isinstance(entry, dict) and entry.get("kind") == CAP_KIND]
    if not caps:
        raise ValueError(f"{path}: no {CAP_KIND} unit")
    names, shapes = [], set()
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
        names.append(name)
        shapes.add((*size, pins["plus"], pins["minus"]))
    if len(shapes) != 1:
        raise ValueError(f"{path}: the {CAP_KIND} units differ in size or nets")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a {CAP_KIND} unit appears twice")
    return (names, *shapes.pop())


def parse(sizes, path="gate_boost sizes"):
    """Ports, transistors, the ports of the rows' child cell and the MIM
    units. The MIM's minus net is a port on no transistor and its plus net
    an inner node of the rows."""
    if not isinstance(sizes, dict):
        raise ValueError(f"{path}: the top level is not an object")
    ports = sizes.get("ports")
    if not isinstance(ports, list) or not all(isinstance(name, str) for name in ports):
        raise ValueError(f"{path}: ports must be a list of names")
    caps = parse_caps(sizes, path)
    names, w, l, plus, minus = caps
    if minus not in ports:
        raise ValueError(f"{path}: the MIM minus net {minus} is not a port")
    if plus in ports:
        raise ValueError(f"{path}: the MIM plus net {plus} must be an inner node")
    row_ports = [name for name in ports if name != minus] + [plus]
    row_ports, devices = parse_sizes(dict(sizes, ports=row_ports), path, kinds=("nmos", "pmos"))
    if any(minus in device.pins.values() for device in devices):
        raise ValueError(f"{path}: the MIM minus net {minus} must reach no transistor")
    if set(names) & {device.name for device in devices}:
        raise ValueError(f"{path}: a {CAP_KIND} unit shares its name with a transistor")
    return ports, devices, row_ports, caps


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def draw(layout, sizes, labels=True):
    """The cell from the parsed sizes file, drawn into layout."""
    ports, devices, row_ports, (names, w, l, plus, minus) = parse(sizes)
    if layout.has_cell(NAME):
        raise ValueError(f"cell {NAME} already exists")
    rows = draw_rows(layout, row_ports, devices, f"{NAME}_rows", labels=False)
    top = layout.create_cell(NAME)
    top.insert(db.CellInstArray(rows.cell.cell_index(), db.Trans()))
    extent = rows.cell.bbox()

    # Detector stack at the left end of its Metal3 track
    track = min((box for level, box in rows.pins[plus] if level == 3), key=lambda box: box.left, default=None)
    if track is None:
        raise ValueError(f"net {plus} has no Metal3 track to climb from")
    x = track.left + HALF_PAD
    y = floor_grid(track.center().y)
    stack(top, 3, 5, x, y)
    pad = um(TOPVIA_SIZE) // 2 + um(M5_OVER_TOPVIA)
    rect(top, METAL5, x - pad, y - pad, x + pad, y + pad)
    cut = um(TOPVIA_SIZE) // 2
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
