# ===========================================================================
#  rows.py                Two-row transistor cells with their routing
# ===========================================================================
# NMOS sit above the substrate-tie strip and PMOS, mirrored, below the
# NWell-tie strip, so every source faces its supply. Each gate and drain
# has a vertical Metal2 stub to one horizontal Metal3 track per net in the
# band between the rows. Nets that leave a band use vertical Metal2 spines
# between the rows and the rppd units.

import json
import re
import sys
from collections import Counter
from dataclasses import dataclass
from graphlib import CycleError, TopologicalSorter

import klayout.db as db

from nahwake.layout.draw import (VIA_PAD, VIA_SIZE, Drawn, ceil_grid, floor_grid,
                                 port, rect, via)
from nahwake.layout.layers import (ACTIV, DBU, GATPOLY, METAL1, METAL2,
                                   METAL3, NWELL, PSD, VIA1, VIA2, layer, um)
from nahwake.layout.nmos import nmos
from nahwake.layout.ntap import ntap
from nahwake.layout.pmos import pmos
from nahwake.layout.ptap import ptap
from nahwake.layout.rppd import pitch, rppd, rppd_dummy

# ---------------------------------------------------------------------------
#  Floorplan (um)
# ---------------------------------------------------------------------------
DEVICE_GAP    = 0.6     # footprint to footprint in a row
GROUP_GAP     = 1.2     # matched group to the other devices
TRACK_PITCH   = 0.6     # Metal3 tracks and Metal2 spines
MARGIN        = 0.3     # band edge to the nearest pad
TIE_HEIGHT    = 0.3     # one contact row
TIE_GAP       = 0.6     # tie strip to the devices or bands beside it
RAIL_WIDTH    = 0.4     # Metal1 VSS rail right of the resistors
BLOCK_GAP     = 0.6     # spines, resistors and rail apart
M2_SPACE      = 0.21    # M2.b
M2_LENGTH_MIN = 0.5     # one pad wide, for the 0.144 um2 of M2.d and M3.d
VIA_SPACE     = 0.22    # V2.b

PIN_CLEARANCE = 0.25    # pin box to a shape of the layers above it

SUPPLIES      = ("VDD", "VSS")
KNOWN_KINDS   = ("nmos", "pmos", "rppd", "cap_cmim")
MOS_PINS      = ("d", "g", "s", "b")
RES_PINS      = ("1", "2", "bn")
MATCHED_ROLES = ("core", "mirror")
PATTERNS      = ("centroid", "interdigitated")

HALF_PAD = um(VIA_PAD) // 2

ABOVE = {1: (VIA1, METAL2, VIA2, METAL3), 2: (VIA2, METAL3), 3: ()}


# ---------------------------------------------------------------------------
#  Sizes file
# ---------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    w: float
    l: float
    ng: int
    role: str
    group: str = ""
    side: str = ""
    pattern: str = ""


def read_sizes(path):
    """The parsed sizes file at path; a missing or unreadable one is
    refused with ValueError."""
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None


def load_sizes(path, supplies=SUPPLIES):
    """Devices and ports of the cell from a sizes JSON file. Anything
    missing or of the wrong type is refused with ValueError."""
    return parse_sizes(read_sizes(path), path, supplies=supplies)


def parse_sizes(data, path="sizes", kinds=("nmos", "pmos", "rppd"), supplies=SUPPLIES):
    """Devices and ports from the parsed sizes file; devices of kinds not
    listed are left to the caller. Every supply named must be a port."""
    if not isinstance(data, dict):
        raise ValueError(f"{path}: the top level is not an object")
    ports = data.get("ports")
    if not isinstance(ports, list) or not all(isinstance(name, str) for name in ports):
        raise ValueError(f"{path}: ports must be a list of names")
    for supply in supplies:
        if supply not in ports:
            raise ValueError(f"{path}: port {supply} is missing")
    entries = data.get("devices")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: devices must be a non-empty list")

    devices, names = [], set()
    for entry in entries:
        if isinstance(entry, dict) and entry.get("kind") not in kinds and entry.get("kind") in KNOWN_KINDS:
            continue
        device = _device(path, entry)
        if device.name in names:
            raise ValueError(f"{path}: device {device.name} appears twice")
        names.add(device.name)
        devices.append(device)

    if not devices:
        raise ValueError(f"{path}: no device of kind {', '.join(kinds)}")
    nets = {net for device in devices for net in device.pins.values()}
    for name in ports:
        if name not in nets:
            raise ValueError(f"{path}: port {name} reaches no device")
    return ports, devices


def _device(path, entry):
    if not isinstance(entry, dict):
        raise ValueError(f"{path}: a device entry is not an object")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ValueError(f"{path}: a device has no name")
    kind = entry.get("kind")
    expected = {"nmos": MOS_PINS, "pmos": MOS_PINS, "rppd": RES_PINS}.get(kind)
    if expected is None:
        raise ValueError(f"{path}: {name} has unknown kind {kind!r}")
    pins = entry.get("pins")
    if not isinstance(pins, dict) or sorted(pins) != sorted(expected):
        raise ValueError(f"{path}: {name} pins must be {', '.join(expected)}")
    if not all(isinstance(net, str) and net for net in pins.values()):
        raise ValueError(f"{path}: {name} has an unnamed net")
    sizes = []
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {name} {key} is not a number")
        sizes.append(float(value))
    ng = entry.get("ng", 1) if kind == "rppd" else entry.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int):
        raise ValueError(f"{path}: {name} ng is not a whole number")
    role = entry.get("role")
    if not isinstance(role, str):
        raise ValueError(f"{path}: {name} has no role")
    group, side, pattern = _matching(path, name, kind, role, entry)
    return Device(name, kind, dict(pins), sizes[0], sizes[1], ng, role, group, side, pattern)


def _matching(path, name, kind, role, entry):
    """Group, side and pattern of a unit of a matched group; a dummy of a
    group has no side and no pattern of its own."""
    if "group" not in entry:
        for key in ("side", "pattern"):
            if key in entry:
                raise ValueError(f"{path}: {name} has a {key} but no group")
        return "", "", ""
    group = entry["group"]
    if not isinstance(group, str) or not group:
        raise ValueError(f"{path}: {name} group must be a name")
    if kind == "rppd":
        raise ValueError(f"{path}: {name} is a resistor, which matched groups do not take")
    if role == "dummy":
        if "side" in entry or "pattern" in entry:
            raise ValueError(f"{path}: dummy {name} takes no side or pattern")
        return group, "", ""
    side, pattern = entry.get("side"), entry.get("pattern")
    if not isinstance(side, str) or not side:
        raise ValueError(f"{path}: {name} in group {group} has no side")
    if pattern not in PATTERNS:
        raise ValueError(f"{path}: {name} pattern must be one of {', '.join(PATTERNS)}")
    return group, side, pattern


# ---------------------------------------------------------------------------
#  Row order
# ---------------------------------------------------------------------------
def _base(name):
    match = re.fullmatch(r"(.*\d)[A-Z]", name)
    return match.group(1) if match else name


def side_of(device):
    """The device a unit belongs to: its side, or else its name without a
    trailing capital (M15A is a unit of M15)."""
    return device.side or _base(device.name)


def units_by_side(devices):
    sides = {}
    for device in devices:
        sides.setdefault(side_of(device), []).append(device)
    return sides


def centroid_order(devices):
    """Units of each matched device nested around each other, the device
    with the most units outermost (M15 M15 M13 M15 M15)."""
    ordered = sorted(units_by_side(devices).values(), key=lambda units: (-len(units), side_of(units[0])))
    if not ordered:
        return []
    sequence = list(ordered[-1])
    for units in reversed(ordered[:-1]):
        half = len(units) // 2
        sequence = units[:half] + sequence + units[half:]
    return sequence


def interdigitated_order(devices):
    """Units of the matched devices taken in turn (A B A B)."""
    sides = [units for _, units in sorted(units_by_side(devices).items())]
    if len({len(units) for units in sides}) > 1:
        raise ValueError(f"interdigitated sides {', '.join(sorted(units_by_side(devices)))} differ in unit count")
    return [units[index] for index in range(len(sides[0]) if sides else 0) for units in sides]


def matched_groups(devices):
    """Matched groups of a row as (units in order, dummies), in the order in
    which the groups first appear. The ungrouped core and mirror devices
    form one group with the ungrouped dummies, which comes first."""
    legacy = [device for device in devices if not device.group and device.role in MATCHED_ROLES]
    spare = [device for device in devices if not device.group and device.role == "dummy"]
    groups = [(centroid_order(legacy), spare)] if legacy or spare else []

    members = {}
    for device in devices:
        if device.group:
            members.setdefault(device.group, []).append(device)
    for name, group in members.items():
        units = [device for device in group if device.role != "dummy"]
        dummies = [device for device in group if device.role == "dummy"]
        if not units:
            raise ValueError(f"group {name} holds only dummies")
        patterns = {device.pattern for device in units}
        if len(patterns) > 1:
            raise ValueError(f"group {name} mixes the patterns {', '.join(sorted(patterns))}")
        shapes = {(device.kind, device.w, device.l, device.ng) for device in group}
        if len(shapes) > 1:
            raise ValueError(f"the units and dummies of group {name} differ in size")
        arrange = centroid_order if patterns == {"centroid"} else interdigitated_order
        groups.append((arrange(units), dummies))
    return groups


def row_order(devices):
    """Each matched group between its dummies, the groups a wider gap
    apart, then the rest after a wider gap. Returns (device, gap before
    it in um) pairs."""
    order = []
    for units, dummies in matched_groups(devices):
        half = len(dummies) // 2
        line = dummies[:half] + units + dummies[half:]
        order += [(device, GROUP_GAP if index == 0 and order else DEVICE_GAP) for index, device in enumerate(line)]
    rest = [device for device in devices
            if not device.group and device.role not in MATCHED_ROLES + ("dummy",)]
    order += [(device, GROUP_GAP if index == 0 and order else DEVICE_GAP) for index, device in enumerate(rest)]
    return order


def resistor_chain(devices):
    """The series units as (device, pin towards the chain's start), from the
    end that is not a supply. Refused unless they form one open chain."""
    if not devices:
        return []
    ends = {}
    for device in devices:
        for pin in ("1", "2"):
            ends.setdefault(device.pins[pin], []).append((device, pin))
    outer = [net for net, users in ends.items() if len(users) == 1]
    if len(outer) != 2 or any(len(users) > 2 for users in ends.values()):
        raise ValueError("the rb units do not form one series chain")
    outer.sort(key=lambda net: net in SUPPLIES)
    device, pin = ends[outer[0]][0]
    chain, seen = [], set()
    while True:
        chain.append((device, pin))
        seen.add(device.name)
        far = device.pins["2" if pin == "1" else "1"]
        following = [(other, p) for other, p in ends[far] if other.name not in seen]
        if not following:
            break
        device, pin = following[0]
    if len(chain) != len(devices):
        raise ValueError("the rb units do not form one series chain")
    return chain


# ---------------------------------------------------------------------------
#  Routing
# ---------------------------------------------------------------------------
@dataclass
class Stub:
    net: str
    x: int
    y: int
    below: bool    # the terminal lies below its band


def track_order(stubs):
    """Nets of a band from bottom to top, so that no stub from below meets a
    stub of another net from above. None when no such order exists."""
    reach = um(VIA_PAD) + um(M2_SPACE)
    graph = {stub.net: set() for stub in stubs}
    for low in (stub for stub in stubs if stub.below):
        for high in (stub for stub in stubs if not stub.below):
            if low.net != high.net and abs(low.x - high.x) < reach:
                graph[high.net].add(low.net)
    try:
        return list(TopologicalSorter(graph).static_order())
    except CycleError:
        return None


def band(base, nets):
    """Track heights of the nets of a band starting at base, and its top."""
    if not nets:
        return {}, base
    first = base + um(MARGIN) + HALF_PAD
    tracks = {net: first + index * um(TRACK_PITCH) for index, net in enumerate(nets)}
    return tracks, max(tracks.values()) + HALF_PAD + um(MARGIN)


def metal2_line(cell, x, one, two):
    """A vertical Metal2 wire one pad wide, at least long enough for M2.d."""
    low, high = sorted((one, two))
    shortfall = um(M2_LENGTH_MIN) - (high - low + 2 * HALF_PAD)
    if shortfall > 0:
        high += ceil_grid(shortfall)
    return rect(cell, METAL2, x - HALF_PAD, low - HALF_PAD, x + HALF_PAD, high + HALF_PAD)


def draw_stubs(cell, stubs, tracks):
    """Via1 on each terminal and a Metal2 stub to its net's track. Stubs of
    one net closer than a pad and a space share a Metal2 bar on the track,
    and only those via2 that keep V2.b are drawn."""
    reach = um(VIA_PAD) + um(M2_SPACE)
    for stub in stubs:
        via(cell, 1, stub.x, stub.y)
        metal2_line(cell, stub.x, stub.y, tracks[stub.net])
    for net in sorted({stub.net for stub in stubs}):
        track = tracks[net]
        xs = sorted({stub.x for stub in stubs if stub.net == net})
        clusters = [[xs[0]]]
        for x in xs[1:]:
            if x - clusters[-1][-1] < reach:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            if len(cluster) > 1:
                rect(cell, METAL2, cluster[0] - HALF_PAD, track - HALF_PAD, cluster[-1] + HALF_PAD, track + HALF_PAD)
            last = None
            for x in cluster:
                if last is None or x - last >= um(VIA_SIZE) + um(VIA_SPACE):
                    via(cell, 2, x, track)
                    last = x


def access(terminal, key):
    """Via centre on a terminal: gate pad centre, drain bar right end,
    source bar left end."""
    y = floor_grid(terminal.center().y)
    if key == "g":
        return floor_grid(terminal.center().x), y
    if key == "d":
        return terminal.right - HALF_PAD, y
    return terminal.left + HALF_PAD, y


# ---------------------------------------------------------------------------
#  Placement
# ---------------------------------------------------------------------------
@dataclass
class Placed:
    device: Device
    cell: db.Cell
    trans: db.Trans
    terminals: dict


def footprint(cell, trans):
    """Extent of Activ, poly and Metal1 of a placed cell."""
    box = db.Box()
    for pair in (ACTIV, GATPOLY, METAL1):
        box += cell.bbox_per_layer(layer(cell.layout(), pair))
    return box.transformed(trans)


def layer_box(cell, trans, pair):
    return cell.bbox_per_layer(layer(cell.layout(), pair)).transformed(trans)


def place_row(layout, devices, mirrored):
    """A row of transistors from x = 0 with the channel edges on y = 0; the
    mirrored row has its channels below that line."""
    placed = []
    flip = db.Trans.M0 if mirrored else db.Trans()
    x = 0
    for index, (device, gap) in enumerate(row_order(devices)):
        draw = nmos if device.kind == "nmos" else pmos
        cell, terminals = draw(layout, device.w, device.l, device.ng)
        box = footprint(cell, flip)
        if index:
            x += um(gap)
        trans = db.Trans(x - box.left, 0) * flip
        placed.append(Placed(device, cell, trans, terminals))
        x += box.width()
    return placed


def moved(placed, dy):
    return [Placed(item.device, item.cell, db.Trans(0, dy) * item.trans, item.terminals) for item in placed]


def row_extent(placed, pair=None):
    box = db.Box()
    for item in placed:
        box += footprint(item.cell, item.trans) if pair is None else layer_box(item.cell, item.trans, pair)
    return box


def row_stubs(placed, supply, mirrored):
    """Gate and drain stubs, off-supply source stubs, and the source bars
    that strap straight to the supply's tie strip."""
    gate_drain, source, straps = [], [], []
    for item in placed:
        for key in ("g", "d", "s"):
            box = item.terminals[key].transformed(item.trans)
            x, y = access(box, key)
            net = item.device.pins[key]
            if key == "s" and net == supply:
                straps.append((x, box))
            elif key == "s":
                source.append(Stub(net, x, y, below=mirrored))
            else:
                gate_drain.append(Stub(net, x, y, below=not mirrored))
    return gate_drain, source, straps


def resistor_units(layout, chain, spare):
    """rppd units lying along x from x = 0, stacked upwards from y = 0 with
    the dummies split to both ends. The chain runs as a serpentine, so its
    start lands on the left. Returns the placed units, the heads that need
    a wire as (net, box, side) and the Metal1 bridges."""
    half = len(spare) // 2
    stack = [(device, None) for device in spare[:half]]
    stack += chain
    stack += [(device, None) for device in spare[half:]]
    position = {device.name: index for index, (device, _) in enumerate(chain)}

    units, heads_of = [], {}
    y = 0
    for device, towards in stack:
        width, length = um(device.w), um(device.l)
        if towards is None:
            cell, low, high = rppd_dummy(layout, device.w, device.l)
            first_left = True
        else:
            cell, low, high = rppd(layout, device.w, device.l)
            first_left = (position[device.name] % 2 == 0) == (towards == "1")
        if first_left:
            trans = db.Trans(0, y + width) * db.Trans.R270
        else:
            trans = db.Trans(length, y) * db.Trans.R90
        heads = {"1": low.transformed(trans), "2": high.transformed(trans)}
        left = "1" if first_left else "2"
        units.append(Placed(device, cell, trans, heads))
        heads_of[device.name] = (heads, left)
        y += um(pitch(device.w))

    ends, bridges = [], []
    for index, (device, towards) in enumerate(chain):
        heads, left = heads_of[device.name]
        far = "2" if towards == "1" else "1"
        if index == 0:
            ends.append((device.pins[towards], heads[towards], "left" if towards == left else "right"))
        if index + 1 < len(chain):
            following, its_pin = chain[index + 1]
            bridges.append(heads[far] + heads_of[following.name][0][its_pin])
        else:
            ends.append((device.pins[far], heads[far], "left" if far == left else "right"))
    for device, towards in stack:
        if towards is None:
            heads, left = heads_of[device.name]
            ends.append(("VSS", heads["2" if left == "1" else "1"], "right"))
    for net, box, side in ends:
        if side == "right" and net != "VSS":
            raise ValueError(f"net {net} ends right of the resistors, where only VSS runs")
    return units, ends, bridges


def vss_rail(cell, heads, right):
    """A Metal1 rail from y = 0 up to the highest head, BLOCK_GAP right of
    right, with a stub from each head. Returns the rail."""
    rail = right + um(BLOCK_GAP)
    box = rect(cell, METAL1, rail, 0, rail + um(RAIL_WIDTH), max(head.top for head in heads))
    for head in heads:
        middle = floor_grid(head.center().y)
        rect(cell, METAL1, head.right - HALF_PAD, middle - HALF_PAD, rail, middle + HALF_PAD)
    return box


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def check_bodies(devices):
    for device in devices:
        body = device.pins["bn" if device.kind == "rppd" else "b"]
        wanted = "VDD" if device.kind == "pmos" else "VSS"
        if body != wanted:
            raise ValueError(f"{device.name}: the body must be {wanted}, the shared well or substrate")
        if device.kind == "rppd" and device.role == "dummy" and set(device.pins.values()) != {"VSS"}:
            raise ValueError(f"{device.name}: a dummy rppd must have every pin on VSS")


def draw_rows(layout, ports, devices, name, labels=True, tie_height=TIE_HEIGHT):
    """Draw the cell into layout and return it with its pins. The tie
    strips, which carry the VDD and VSS pins, are tie_height um tall."""
    if layout.has_cell(name):
        raise ValueError(f"cell {name} already exists")
    top = layout.create_cell(name)
    check_bodies(devices)
    kinds = {device.kind for device in devices}
    if not {"nmos", "pmos"} <= kinds:
        raise ValueError("the cell needs both NMOS and PMOS devices")

    # Rows and resistor block at the origin
    lower = place_row(layout, [d for d in devices if d.kind == "nmos"], mirrored=False)
    upper = place_row(layout, [d for d in devices if d.kind == "pmos"], mirrored=True)
    chain = resistor_chain([d for d in devices if d.kind == "rppd" and d.role != "dummy"])
    spare = [d for d in devices if d.kind == "rppd" and d.role == "dummy"]
    units, ends, bridges = resistor_units(layout, chain, spare)
    block = db.Box()
    for unit in units:
        block += unit.cell.bbox().transformed(unit.trans)

    # Middle band order, which depends on x alone
    lower_gd = row_stubs(lower, "VSS", False)[0]
    upper_gd = row_stubs(upper, "VDD", True)[0]
    order = track_order(lower_gd + upper_gd)

    # Lower half, bottom up
    tie = um(tie_height)
    floor = tie + um(TIE_GAP)
    source_nets = sorted({stub.net for stub in row_stubs(lower, "VSS", False)[1]})
    source_tracks, y = band(floor, source_nets)
    lower = moved(lower, y + um(MARGIN) - row_extent(lower).bottom)
    y = row_extent(lower).top
    if order is None:
        lower_tracks, y = band(y, sorted({stub.net for stub in lower_gd}))
    else:
        lower_tracks, y = band(y, order)

    # Upper half, lifted when the resistor block needs the height
    upper_box = row_extent(upper) + row_extent(upper, PSD)
    top_source_nets = sorted({stub.net for stub in row_stubs(upper, "VDD", True)[1]})

    def upper_half(base):
        tracks = lower_tracks
        if order is None:
            tracks, base = band(base, sorted({stub.net for stub in upper_gd}))
        row = moved(upper, base + um(MARGIN) - upper_box.bottom)
        above, end = band((row_extent(row) + row_extent(row, PSD)).top, top_source_nets)
        return tracks, row, above, end + um(TIE_GAP)

    upper_tracks, upper, top_source_tracks, ntap_bottom = upper_half(y)
    lift = floor + block.height() + um(TIE_GAP) - ntap_bottom
    if units and lift > 0:
        upper_tracks, upper, top_source_tracks, ntap_bottom = upper_half(y + ceil_grid(lift))

    # Rows and their stubs
    lower_gd, lower_source, lower_straps = row_stubs(lower, "VSS", False)
    upper_gd, upper_source, upper_straps = row_stubs(upper, "VDD", True)
    bands = [(lower_gd, lower_tracks), (upper_gd, upper_tracks),
             (lower_source, source_tracks), (upper_source, top_source_tracks)]
    for item in lower + upper:
        top.insert(db.CellInstArray(item.cell.cell_index(), item.trans))
    distinct = list({id(tracks): tracks for stubs, tracks in bands}.values())
    for tracks in distinct:
        draw_stubs(top, [stub for stubs, its in bands if its is tracks for stub in stubs], tracks)
    rows = row_extent(lower) + row_extent(upper)

    # Spines for nets that reach several bands or resistor heads, and for
    # supplies that must reach their tie strip
    reach = Counter(net for tracks in distinct for net in tracks)
    reach.update(net for net, box, side in ends if side == "left")
    spine_nets = [net for net, count in reach.items() if count > 1 or net in SUPPLIES]
    head_nets = {net for net, box, side in ends if side == "left"}
    spine_nets.sort(key=lambda net: (net != "VDD", net in head_nets, net))
    spine_start = rows.right + um(BLOCK_GAP) + HALF_PAD
    spine_x = {net: spine_start + index * um(TRACK_PITCH) for index, net in enumerate(spine_nets)}
    spines_right = max(spine_x.values()) + HALF_PAD if spine_x else rows.right

    # Resistor block right of the spines
    shift = db.Trans(spines_right + um(BLOCK_GAP) - block.left, floor - block.bottom) if units else db.Trans()
    for unit in units:
        top.insert(db.CellInstArray(unit.cell.cell_index(), shift * unit.trans))
    for bridge in bridges:
        bridge = bridge.transformed(shift)
        rect(top, METAL1, bridge.left, bridge.bottom, bridge.right, bridge.top)
    ends = [(net, box.transformed(shift), side) for net, box, side in ends]
    cell_right = block.transformed(shift).right if units else spines_right

    # VSS rail right of the resistors
    right_heads = [box for net, box, side in ends if side == "right"]
    if right_heads:
        cell_right = vss_rail(top, right_heads, cell_right).right

    # Tie strips and supply straps
    ptap_cell, ptap_pins = ptap(layout, (cell_right - rows.left) * DBU, tie_height)
    ptap_trans = db.Trans(rows.left, 0)
    top.insert(db.CellInstArray(ptap_cell.cell_index(), ptap_trans))
    ptap_box = ptap_pins["b"].transformed(ptap_trans)
    ntap_cell, ntap_pins = ntap(layout, (rows.right - rows.left) * DBU, tie_height)
    ntap_trans = db.Trans(rows.left, ntap_bottom)
    top.insert(db.CellInstArray(ntap_cell.cell_index(), ntap_trans))
    ntap_box = ntap_pins["b"].transformed(ntap_trans)
    if "VDD" in spine_x:
        rect(top, METAL1, ntap_box.right - HALF_PAD, ntap_box.bottom, spine_x["VDD"] + HALF_PAD, ntap_box.top)
    for x, box in lower_straps:
        rect(top, METAL1, x - HALF_PAD, ptap_box.top - HALF_PAD, x + HALF_PAD, box.top)
    for x, box in upper_straps:
        rect(top, METAL1, x - HALF_PAD, box.bottom, x + HALF_PAD, ntap_box.bottom + HALF_PAD)

    # NWell and pSD over the PMOS row
    well = row_extent(upper, NWELL) + layer_box(ntap_cell, ntap_trans, NWELL)
    rect(top, NWELL, well.left, well.bottom, well.right, well.top)
    psd = row_extent(upper, PSD)
    rect(top, PSD, psd.left, psd.bottom, psd.right, psd.top)

    # Tracks
    wires = {}
    for tracks in distinct:
        stubs = [stub for stubs, its in bands if its is tracks for stub in stubs]
        for net, track in tracks.items():
            xs = [stub.x for stub in stubs if stub.net == net]
            if net in spine_x:
                xs.append(spine_x[net])
                via(top, 2, spine_x[net], track)
            left, right = min(xs) - HALF_PAD, max(xs) + HALF_PAD
            right += max(0, ceil_grid(um(M2_LENGTH_MIN) - (right - left)))
            box = rect(top, METAL3, left, track - HALF_PAD, right, track + HALF_PAD)
            wires.setdefault(net, (3, box))

    # Spines
    for net, x in spine_x.items():
        points = [tracks[net] for tracks in distinct if net in tracks]
        for head_net, box, side in ends:
            if head_net == net and side == "left":
                middle = floor_grid(box.center().y)
                rect(top, METAL1, x - HALF_PAD, middle - HALF_PAD, box.left + HALF_PAD, middle + HALF_PAD)
                via(top, 1, x, middle)
                points.append(middle)
        if net in SUPPLIES:
            middle = floor_grid((ptap_box if net == "VSS" else ntap_box).center().y)
            via(top, 1, x, middle)
            points.append(middle)
        wires[net] = (2, metal2_line(top, x, min(points), max(points)))

    # Ports
    wires["VSS"] = (1, ptap_box)
    wires["VDD"] = (1, ntap_box)
    pins = {}
    for net in ports:
        if net not in wires:
            raise ValueError(f"port {net} has no wire to carry its label")
        level, box = wires[net]
        pins[net] = [(level, piece) for piece in clear_pieces(top, level, box)]
        if not pins[net]:
            raise ValueError(f"port {net} has no place clear of the layers above it")
        if labels:
            port(top, level, box, net)
    return Drawn(top, pins)


def clear_pieces(cell, level, box):
    """Parts of box with no shape of the layers above level, up to Metal3,
    within PIN_CLEARANCE; pieces narrower than a via pad are dropped."""
    above = db.Region()
    for pair in ABOVE[level]:
        above.insert(db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))))
    free = db.Region(box) - above.sized(um(PIN_CLEARANCE))
    least = um(VIA_PAD)
    pieces = [piece for piece in free.decompose_trapezoids_to_region().merged().each()]
    return sorted((piece.bbox() for piece in pieces
                   if piece.is_box() and min(piece.bbox().width(), piece.bbox().height()) >= least),
                  key=lambda piece: (piece.left, piece.bottom))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write_cell(drawn, path):
    """Write the cell and what is below it, and return its size line."""
    drawn.cell.write(path)
    box = drawn.cell.dbbox()
    return f"{drawn.cell.name} {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2"


def cell_main(name, draw, argv):
    """Command line of a cell drawn by draw(layout, sizes) from its sizes
    file: python3 -m nahwake.layout.NAME SIZES.json OUT.gds."""
    if len(argv) != 3:
        print(f"usage: python3 -m nahwake.layout.{name} SIZES.json OUT.gds", file=sys.stderr)
        return 2
    # The layout owns the cell, so it must outlive the write.
    layout = new_layout()
    print(write_cell(draw(layout, read_sizes(argv[1])), argv[2]))
    return 0
