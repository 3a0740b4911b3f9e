# ===========================================================================
#  ldo.py                 Regulator layout from its subcells
# ===========================================================================
# The subcells stand in columns of tiers above a routing channel along the
# bottom edge. Each port joins its net's Metal5 track in the channel through
# one straight Metal4 wire, so Metal4 runs only vertically and Metal5 only
# in the channel. cload lies over the first column, whose cells have no MIM
# of their own. The block's pins are the track ends on the left edge, next
# to the pass device, so its supply and output paths stay short.

import importlib
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nahwake.layout.draw import (METALS, STACK_PAD, VIA_PAD, VIA_SIZE, ceil_grid,
                                 floor_grid, port, rect, stack, via)
from nahwake.layout.layers import (DBU, METAL4, METAL5, MIM, TOPMETAL1, TOPVIA1,
                                   VIA1, VIA2, VIA3, VIA4, layer, um)

# ---------------------------------------------------------------------------
#  Floorplan (um)
# ---------------------------------------------------------------------------
EDGE          = 1.0     # block edge to the first cell and to the first track
CELL_GAP      = 3.0     # cell to cell in the row
CHANNEL_GAP   = 2.0     # last track to the cells
PIN_LENGTH    = 2.0     # pin box at the left end of a track
TRACK_SPACE   = 0.6     # Metal5 tracks apart
WIRE_SPACE    = 0.4     # Metal4 wires apart, and to the cells' own Metal4
SCAN_STEP     = 0.1     # step of the search for a free wire position

SIGNAL_TRACK  = 0.6
SIGNAL_WIRE   = 0.6
POWER_TRACK   = 3.0     # the pass device's supply and output
SUPPLY_TRACK  = 1.2     # VDD and VSS of the other cells
POWER_WIRE    = 1.5

# Via4 arrays
CUT           = 0.19    # V4.a
CUT_SPACE     = 0.29    # V4.b1, the array rule, kept in both directions
CUT_OVER      = 0.05    # V4.c1, endcap on every side

# TopVia1 from a TopMetal1 pin to a Metal5 pad
TOP_CUT       = 0.42    # TV1.a, and TV1.b between cuts
TOP_CUT_M5    = 0.10    # Metal5 beyond TopVia1
TOP_CUT_TM1   = 0.42    # TV1.d
TOP_PAD       = 1.64    # TM1.a

# Power wires meet their pins in a box of via arrays
JUNCTION_HEIGHT = 2.0
JUNCTION_LEAST  = 0.5

# ---------------------------------------------------------------------------
#  Nets
# ---------------------------------------------------------------------------
# Columns from the left edge, each a list of tiers from the channel up;
# cload lies over the first column.
COLUMNS       = ((("pass", "bias"), ("divider",), ("amplifier",)),
                 (("boost",), ("cc",)))
ROOF_ROLE     = "cl"
STACK_OVER    = "bias"
CELL_MODULES  = ("cgm_bias", "error_amp", "gate_boost", "pass_device", "divider", "ccomp", "cload")

# The pass device's supply has its own track, joined to VDD only at the
# pin, so the amplifier and the bias never carry its current.
PASS_SUPPLY   = "VDD_PASS"
POWER_NETS    = ("VDD", PASS_SUPPLY, "VOUT", "VSS")
POWER_PORTS   = {("pass", "VDD"): 2, ("pass", "VOUT"): 2, ("cl", "PLUS"): 2, ("cl", "MINUS"): 2}


CUTS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}


@dataclass
class Instance:
    name: str
    role: str
    cell: str
    pins: dict
    drawn: object = None
    trans: db.Trans = field(default_factory=db.Trans)


# ---------------------------------------------------------------------------
#  Sizes
# ---------------------------------------------------------------------------
def load(folder):
    """The top cell's ports and instances, with each subcell's sizes, from
    the sizes folder. Anything missing or malformed is refused."""
    folder = Path(folder)
    top = _json(folder / "ldo.json")
    ports = top.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(name, str) for name in ports):
        raise ValueError("ldo sizes: ports must be a list of names")
    entries = top.get("devices")
    if not isinstance(entries, list) or not entries:
        raise ValueError("ldo sizes: devices must be a non-empty list of instances")
    instances = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise ValueError("ldo sizes: an instance entry is not an object")
        name, role, cell, pins = (entry.get(key) for key in ("name", "role", "cell", "pins"))
        if not all(isinstance(value, str) and value for value in (name, role, cell)):
            raise ValueError(f"ldo sizes: instance {name!r} needs a name, a role and a cell")
        if cell not in CELL_MODULES:
            raise ValueError(f"ldo sizes: {name} is of unknown cell {cell!r}")
        if not isinstance(pins, dict) or not pins:
            raise ValueError(f"ldo sizes: {name} has no pins")
        instances.append(Instance(name, role, cell, dict(pins)))
    roles = [instance.role for instance in instances]
    for role in [role for column in COLUMNS for tier in column for role in tier] + [ROOF_ROLE]:
        if roles.count(role) != 1:
            raise ValueError(f"ldo sizes: exactly one instance must have role {role}")
    sizes = {instance.cell: _json(folder / f"{instance.cell}.json") for instance in instances}
    return ports, instances, sizes


def _json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ValueError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: the top level is not an object")
    return data


def _module(cell):
    return importlib.import_module(f"nahwake.layout.{cell}")


# ---------------------------------------------------------------------------
#  Placement
# ---------------------------------------------------------------------------
def mim_columns(sizes, width):
    """The fewest cload columns whose MIM array spans width (dbu), and
    the array drawn in a scratch layout."""
    module = _module("cload")
    units = sum(1 for device in sizes.get("devices", []) if device.get("kind") == "cap_cmim")
    for columns in range(1, max(units, 1) + 1):
        trial = db.Layout()
        trial.dbu = DBU
        cell = module.draw(trial, sizes, labels=False, columns=columns).cell
        if cell.bbox_per_layer(layer(trial, MIM)).width() >= width or columns == units:
            return columns
    raise ValueError("cload has no MIM unit")


def tier_boxes(instances, tiers):
    """Width and height of each tier of a column, cells CELL_GAP apart;
    the tiers above the first count from the cell of STACK_OVER."""
    sizes, indent = [], 0
    for index, tier in enumerate(tiers):
        boxes = [instances[role].drawn.cell.bbox() for role in tier]
        width = sum(box.width() for box in boxes) + um(CELL_GAP) * (len(boxes) - 1)
        if index == 0 and STACK_OVER in tier:
            indent = sum(instances[role].drawn.cell.bbox().width() + um(CELL_GAP)
                         for role in tier[:tier.index(STACK_OVER)])
        sizes.append((width + (indent if index else 0), max(box.height() for box in boxes)))
    return sizes


def place_column(instances, tiers, left, base):
    """Tiers of cells from base upwards. The first starts at left and the
    others above the cell of role STACK_OVER where the first holds it, so
    that no wire from above crosses the pass device's."""
    y = base
    for index, (tier, (width, height)) in enumerate(zip(tiers, tier_boxes(instances, tiers))):
        x = left
        if index and STACK_OVER in tiers[0]:
            x = instances[STACK_OVER].drawn.cell.bbox().transformed(instances[STACK_OVER].trans).left
        for role in tier:
            box = instances[role].drawn.cell.bbox()
            instances[role].trans = db.Trans(x - box.left, y - box.bottom)
            x += box.width() + um(CELL_GAP)
        y += height + um(CELL_GAP)


def place(layout, instances, sizes, channel_top):
    """Draw every subcell and place the columns above the channel, cload
    over the first with its side strips outside the cells."""
    by_role = {instance.role: instance for instance in instances}
    for role in (role for column in COLUMNS for tier in column for role in tier):
        instance = by_role[role]
        instance.drawn = _module(instance.cell).draw(layout, sizes[instance.cell], labels=False)

    base = channel_top + um(CHANNEL_GAP)
    under = max(width for width, _ in tier_boxes(by_role, COLUMNS[0]))
    roof = by_role[ROOF_ROLE]
    columns = mim_columns(sizes[roof.cell], under)
    roof.drawn = _module(roof.cell).draw(layout, sizes[roof.cell], labels=False, columns=columns)
    outline = roof.drawn.cell.bbox()
    array = roof.drawn.cell.bbox_per_layer(layer(layout, MIM))
    left = um(EDGE) + (array.left - outline.left) + um(WIRE_SPACE)
    roof.trans = db.Trans(left - array.left, base - outline.bottom)
    place_column(by_role, COLUMNS[0], left, base)

    x = outline.transformed(roof.trans).right + um(CELL_GAP)
    for tiers in COLUMNS[1:]:
        place_column(by_role, tiers, x, base)
        x += max(width for width, _ in tier_boxes(by_role, tiers)) + um(CELL_GAP)


# ---------------------------------------------------------------------------
#  Routing
# ---------------------------------------------------------------------------
@dataclass
class Request:
    net: str
    instance: str
    port: str
    places: list    # (level, box) in the block's coordinates
    width: int
    count: int


def requests(instances):
    """One request per instance port that joins a routed net: power wires
    first, and among equals the ports with the least room first. cload's
    strips span the whole array, so its wires take what is left."""
    found = []
    for instance in instances:
        for port_name, net in instance.pins.items():
            places = instance.drawn.pins.get(port_name)
            if not places:
                raise ValueError(f"{instance.name}: port {port_name} has no pin box")
            if instance.role == "pass" and net == "VDD":
                net = PASS_SUPPLY
            count = POWER_PORTS.get((instance.role, port_name), 1)
            width = um(POWER_WIRE if count > 1 else SIGNAL_WIRE)
            moved = [(level, box.transformed(instance.trans)) for level, box in places]
            found.append(Request(net, instance.name, port_name, moved, width, count))
    roof = {instance.name for instance in instances if instance.role == ROOF_ROLE}
    found.sort(key=lambda request: (request.instance in roof, -request.width,
                                    sum(box.width() for _, box in request.places), request.instance))
    return found


def routed_nets(ports, found):
    """Nets with tracks: every port of the block and every net that joins
    two or more subcell ports."""
    count = {}
    for request in found:
        count[request.net] = count.get(request.net, 0) + 1
    nets = [net for net in count if count[net] > 1 or net in ports or net == PASS_SUPPLY]
    for name in ports:
        if name not in count and name != "VDD":
            raise ValueError(f"port {name} reaches no subcell")
    return nets


def track_heights(nets):
    """Track centre and width of each net from the bottom edge up, with the
    two supply tracks next to each other so they join at the pin."""
    order = sorted(nets, key=lambda net: (net not in POWER_NETS, POWER_NETS.index(net) if net in POWER_NETS else 0, net))
    tracks, y = {}, um(EDGE)
    for net in order:
        width = um(POWER_TRACK if net in (PASS_SUPPLY, "VOUT") else
                   SUPPLY_TRACK if net in POWER_NETS else SIGNAL_TRACK)
        tracks[net] = (y + width // 2, width)
        y += width + um(TRACK_SPACE)
    return tracks, y - um(TRACK_SPACE)


def obstacles(instances):
    """Metal4 that the subcells draw, grown by the wire space."""
    region = db.Region()
    for instance in instances:
        cell = instance.drawn.cell
        shapes = db.Region(cell.begin_shapes_rec(layer(cell.layout(), METAL4)))
        region.insert(shapes.transformed(instance.trans))
    return region.sized(um(WIRE_SPACE))


def junction(level, box, x, width):
    """Where a wire of width at x meets a pin box: a pad for a signal, a
    box of via arrays for a power wire. None where it does not fit."""
    if width <= um(SIGNAL_WIRE):
        pad = um(STACK_PAD if level < 5 else TOP_PAD if level == 6 else VIA_PAD)
        y = floor_grid(box.bottom + pad // 2 if box.height() > pad else box.center().y)
        inner = um(VIA_PAD) // 2 if level < 5 else pad // 2
        if x - inner < box.left or x + inner > box.right:
            return None
        return db.Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
    inset = um(TOP_CUT_TM1) if level == 6 else 0
    bottom = box.bottom + inset
    top = min(box.top - inset, bottom + um(JUNCTION_HEIGHT))
    half = width // 2
    if top - bottom < um(JUNCTION_LEAST) or x - half < box.left + inset or x + half > box.right - inset:
        return None
    return db.Box(x - half, bottom, x + half, top)


def access_points(request, track_y, taken):
    """Free wire positions for a request: x inside a pin box where the
    wire from the pin down to its track meets no other Metal4. Returns
    (level, junction, wire) triples. A single wire starts from the box's
    middle, several from its left end, so that they pack."""
    step = um(SCAN_STEP)
    chosen = []
    for level, box in sorted(request.places, key=lambda place: place[1].bottom):
        middle = floor_grid(box.center().x)
        half = request.width // 2
        if request.count == 1:
            reach = (box.width() + 1) // 2
            candidates = [middle + sign * offset for offset in range(0, reach + 1, step) for sign in (1, -1)]
        else:
            candidates = list(range(ceil_grid(box.left + half), box.right - half + 1, step))
        for x in candidates:
            meet = junction(level, box, x, request.width)
            if meet is None:
                continue
            wire = db.Box(x - half, track_y, x + half, max(meet.top, track_y + um(SIGNAL_WIRE)))
            if taken.interacting(db.Region(wire)).is_empty():
                chosen.append((level, meet, wire))
                taken.insert(wire.enlarged(um(WIRE_SPACE), um(WIRE_SPACE)))
                if len(chosen) == request.count:
                    return chosen
    return chosen


def cut_array(cell, pair, box, size, space, over):
    """Cuts of size filling box less over on every side, at space."""
    def starts(low, high):
        span = high - low - 2 * over
        count = (span + space) // (size + space)
        if count < 1:
            raise ValueError(f"no cut of {size} dbu fits between {low} and {high}")
        row = count * size + (count - 1) * space
        first = floor_grid(low + (high - low - row) // 2)
        return [first + index * (size + space) for index in range(count)]
    for x in starts(box.left, box.right):
        for y in starts(box.bottom, box.top):
            rect(cell, pair, x, y, x + size, y + size)


def via4_array(cell, box):
    cut_array(cell, VIA4, box, um(CUT), um(CUT_SPACE), um(CUT_OVER))


def join_pin(cell, level, meet, power):
    """Vias from a pin at level up or down to the Metal4 wire at meet."""
    x, y = meet.center().x, meet.center().y
    if not power:
        if level < 4:
            stack(cell, level, 4, x, y)
        elif level == 5:
            via(cell, 4, x, y)
        elif level == 6:
            cut, m5 = um(TOP_CUT) // 2, um(TOP_CUT + 2 * TOP_CUT_M5) // 2
            rect(cell, TOPVIA1, x - cut, y - cut, x + cut, y + cut)
            rect(cell, METAL5, x - m5, y - m5, x + m5, y + m5)
            rect(cell, TOPMETAL1, meet.left, meet.bottom, meet.right, meet.top)
            via(cell, 4, x, y)
        else:
            raise ValueError(f"no pin joins at level {level}")
        return
    if level < 4:
        for step in range(level, 4):
            cut_array(cell, CUTS[step], meet, um(CUT), um(CUT_SPACE), um(CUT_OVER))
            rect(cell, METALS[step + 1][0], meet.left, meet.bottom, meet.right, meet.top)
    elif level == 5:
        via4_array(cell, meet)
    elif level == 6:
        plate = meet.enlarged(um(TOP_CUT_M5), um(TOP_CUT_M5))
        cut_array(cell, TOPVIA1, meet, um(TOP_CUT), um(TOP_CUT), 0)
        rect(cell, METAL5, plate.left, plate.bottom, plate.right, plate.top)
        via4_array(cell, meet)
    else:
        raise ValueError(f"no pin joins at level {level}")


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def ldo(folder, name="ldo"):
    """Draw the block from the sizes folder into a new layout."""
    ports, instances, sizes = load(folder)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    # Channel first, since the row stands on it
    provisional = []
    for instance in instances:
        for port_name, net in instance.pins.items():
            provisional.append(PASS_SUPPLY if instance.role == "pass" and net == "VDD" else net)
    counts = {net: provisional.count(net) for net in provisional}
    nets = [net for net in counts if counts[net] > 1 or net in ports or net == PASS_SUPPLY]
    tracks, channel_top = track_heights(nets)
    place(layout, instances, sizes, channel_top)
    for instance in instances:
        top.insert(db.CellInstArray(instance.drawn.cell.cell_index(), instance.trans))

    # Wires from every port down to its track
    found = requests(instances)
    if set(routed_nets(ports, found)) != set(nets):
        raise ValueError("the nets of the channel do not match the subcells' ports")
    taken = obstacles(instances)
    reach = {net: [] for net in nets}
    for request in found:
        if request.net not in tracks:
            continue
        centre, width = tracks[request.net]
        places = access_points(request, centre - width // 2, taken)
        if len(places) < request.count:
            raise ValueError(f"{request.instance}.{request.port}: {len(places)} of {request.count} "
                             f"wires found a free place to net {request.net}")
        for level, meet, wire in places:
            rect(top, METAL4, wire.left, wire.bottom, wire.right, wire.top)
            join_pin(top, level, meet, request.width > um(SIGNAL_WIRE))
            via4_array(top, db.Box(wire.left, centre - width // 2, wire.right, centre + width // 2))
            reach[request.net].append(wire)

    # Tracks, from the pin at the left edge for the block's ports
    for net, (centre, width) in tracks.items():
        wires = reach[net]
        left = 0 if net in ports or net == PASS_SUPPLY else min(wire.left for wire in wires)
        end = max([wire.right for wire in wires] + [left + um(PIN_LENGTH)])
        rect(top, METAL5, left, centre - width // 2, end, centre + width // 2)

    # Pins on the left edge; the two supply tracks share one pin box
    for net in ports:
        centre, width = tracks[net]
        low, high = centre - width // 2, centre + width // 2
        if net == "VDD":
            other, other_width = tracks[PASS_SUPPLY]
            low = min(low, other - other_width // 2)
            high = max(high, other + other_width // 2)
            rect(top, METAL5, 0, low, um(PIN_LENGTH), high)
        port(top, 5, db.Box(0, low, um(PIN_LENGTH), high), net)
    return layout


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nahwake.layout.ldo SIZES_FOLDER OUT.gds", file=sys.stderr)
        return 2
    layout = ldo(argv[1])
    layout.write(argv[2])
    box = layout.top_cell().dbbox()
    print(f"ldo {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
