# ===========================================================================
#  test_layout.py         Geometry of the primitives and cgm_bias
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from nahwake.layout import cgm_bias as bias
from nahwake.layout import rows
from nahwake.layout.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN,
                                   METAL2_PIN, METAL3_PIN, NWELL, PSD, layer)
from nahwake.layout.nmos import nmos
from nahwake.layout.ntap import ntap
from nahwake.layout.pmos import pmos
from nahwake.layout.ptap import ptap

SIZES = Path(__file__).parent / "cases" / "cgm_bias_sizes.json"

SMALLEST = (0.15, 0.13, 1)
SMALLEST_PLAIN = (0.3, 0.13, 1)
LARGEST = (20.0, 4.0, 4)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def off_grid(cell):
    """Shapes of a cell and its children with a vertex off the 5 nm grid."""
    bad = []
    for index in cell.layout().layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
                bad.append(box)
    return bad


# ---------------------------------------------------------------------------
#  Transistors
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("draw", [nmos, pmos])
@pytest.mark.parametrize("size", [SMALLEST, SMALLEST_PLAIN, LARGEST])
def test_transistor_geometry(draw, size):
    w, l, ng = size
    layout = new_layout()
    cell, terminals = draw(layout, w, l, ng)
    assert off_grid(cell) == []

    # Gate regions
    gates = region(cell, ACTIV) & region(cell, GATPOLY)
    boxes = sorted(polygon.bbox() for polygon in gates.each())
    assert len(boxes) == ng
    assert all(box.width() == round(l * 1000) for box in boxes)
    assert all(box.height() == round(w * 1000 / ng) for box in boxes)

    # Terminals on Metal1, each on its own piece
    metal = region(cell, METAL1)
    assert sorted(terminals) == ["d", "g", "s"]
    pieces = []
    for box in terminals.values():
        assert (db.Region(box) - metal).is_empty()
        pieces.append([index for index, polygon in enumerate(metal.each()) if polygon.touches(box)])
    assert all(len(piece) == 1 for piece in pieces)
    assert len({piece[0] for piece in pieces}) == 3


def test_pmos_implants_cover_activ():
    layout = new_layout()
    cell, _ = pmos(layout, *LARGEST)
    activ = region(cell, ACTIV)
    assert (activ - region(cell, PSD)).is_empty()
    assert (activ.sized(310) - region(cell, NWELL)).is_empty()


def test_nmos_has_no_implants():
    layout = new_layout()
    cell, _ = nmos(layout, *LARGEST)
    assert region(cell, PSD).is_empty()
    assert region(cell, NWELL).is_empty()


def test_equal_sizes_share_a_cell():
    layout = new_layout()
    first, first_terminals = nmos(layout, 2.0, 4.0, 1)
    second, second_terminals = nmos(layout, 2.0, 4.0, 1)
    assert first.cell_index() == second.cell_index()
    assert first_terminals == second_terminals


@pytest.mark.parametrize("draw", [nmos, pmos])
@pytest.mark.parametrize("w, l, ng", [
    (0.145, 0.13, 1),     # finger just under 0.15 um
    (0.58, 0.13, 4),      # four fingers of 0.145 um
    (1.0, 0.125, 1),      # length just under 0.13 um
    (1.0023, 0.13, 1),    # off grid
    (0.305, 0.13, 2),     # fingers of 0.1525 um
    (1.0, 0.13, 0),
    (1.0, 0.13, 1.5),
    ("wide", 0.13, 1),
    (None, 0.13, 1),
    (-1.0, 0.13, 1),
])
def test_transistor_refuses_bad_sizes(draw, w, l, ng):
    with pytest.raises(ValueError):
        draw(new_layout(), w, l, ng)


# ---------------------------------------------------------------------------
#  Ties
# ---------------------------------------------------------------------------
TIES = [(0.3, 0.41), (0.35, 0.35), (3.0, 2.5), (30.0, 0.6)]


@pytest.mark.parametrize("size", TIES)
def test_ptap_geometry(size):
    layout = new_layout()
    cell, terminals = ptap(layout, *size)
    assert off_grid(cell) == []
    activ = region(cell, ACTIV)
    assert (activ - region(cell, PSD)).is_empty()
    assert region(cell, PSD).area() >= 250000
    assert (region(cell, CONT) - activ.sized(-70)).is_empty()
    assert not region(cell, CONT).is_empty()
    assert (db.Region(terminals["b"]) - region(cell, METAL1)).is_empty()


@pytest.mark.parametrize("size", TIES)
def test_ntap_geometry(size):
    layout = new_layout()
    cell, terminals = ntap(layout, *size)
    assert off_grid(cell) == []
    activ = region(cell, ACTIV)
    assert region(cell, PSD).is_empty()
    assert (activ.sized(240) - region(cell, NWELL)).is_empty()
    assert (region(cell, CONT) - activ.sized(-70)).is_empty()
    assert (db.Region(terminals["b"]) - region(cell, METAL1)).is_empty()


@pytest.mark.parametrize("draw", [ptap, ntap])
@pytest.mark.parametrize("size", [
    (0.295, 1.0), (1.0, 0.295),    # side just under 0.3 um
    (0.3, 0.405), (0.405, 0.3),    # Activ just under 0.122 um2
    (1.0, "tall"), (1.0012, 1.0), (None, 1.0),
])
def test_tie_refuses_bad_sizes(draw, size):
    with pytest.raises(ValueError):
        draw(new_layout(), *size)


# ---------------------------------------------------------------------------
#  cgm_bias floorplan
# ---------------------------------------------------------------------------
def stand_in():
    return json.loads(SIZES.read_text())


def write(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def test_cgm_bias_draws_every_device_and_port(tmp_path):
    ports, devices = rows.load_sizes(SIZES)
    layout = bias.cgm_bias(ports, devices)
    top = layout.top_cell()
    assert top.name == "cgm_bias"
    assert off_grid(top) == []

    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    for kind in ("nmos", "pmos", "rppd"):
        drawn = sum(name.startswith(kind) for name in placed)
        assert drawn == sum(device.kind == kind for device in devices)

    texts = set()
    for pair in (METAL1_PIN, METAL2_PIN, METAL3_PIN):
        texts |= {shape.text.string for shape in top.shapes(layer(layout, pair)).each(db.Shapes.STexts)}
    assert texts == set(ports)


def test_cgm_bias_rows_are_common_centroid():
    ports, devices = rows.load_sizes(SIZES)
    nmos_row = [device.name for device, gap in rows.row_order([d for d in devices if d.kind == "nmos"])]
    pmos_row = [device.name for device, gap in rows.row_order([d for d in devices if d.kind == "pmos"])]
    assert nmos_row[:7] == ["MD1", "M15A", "M15B", "M13", "M15C", "M15D", "MD2"]
    assert pmos_row[:6] == ["MD3", "M11A", "M12A", "M12B", "M11B", "MD4"]


def test_centroid_order_is_independent_of_listing_order():
    ports, devices = rows.load_sizes(SIZES)
    core = [device for device in devices if device.role == "core"]
    forward = [device.name for device in rows.centroid_order(core)]
    backward = [device.name for device in rows.centroid_order(core[::-1])]
    assert [name[:3] for name in forward] == [name[:3] for name in backward]
    assert [name[:3] for name in forward] == ["M15", "M15", "M13", "M15", "M15"]


def test_chain_starts_off_supply_in_both_listing_orders():
    ports, devices = rows.load_sizes(SIZES)
    series = [device for device in devices if device.role == "rb"]
    for listing in (series, series[::-1]):
        chain = rows.resistor_chain(listing)
        assert len(chain) == len(series)
        first, pin = chain[0]
        assert first.pins[pin] == "nrb"


def test_chain_with_a_gap_or_branch_fails():
    ports, devices = rows.load_sizes(SIZES)
    series = [device for device in devices if device.role == "rb"]
    with pytest.raises(ValueError):
        rows.resistor_chain(series[:2] + series[3:])
    branched = copy.deepcopy(series)
    branched[3].pins["1"] = "rb1"
    with pytest.raises(ValueError):
        rows.resistor_chain(branched)


def test_track_order_puts_the_upper_stub_above():
    stubs = [rows.Stub("A", 1000, 0, below=True), rows.Stub("B", 1200, 5000, below=False)]
    assert rows.track_order(stubs) == ["A", "B"]
    assert rows.track_order(stubs[::-1]) == ["A", "B"]
    apart = [rows.Stub("A", 1000, 0, below=True), rows.Stub("B", 1500, 5000, below=False)]
    assert set(rows.track_order(apart)) == {"A", "B"}


def test_track_order_cycle_gives_none():
    stubs = [rows.Stub("A", 1000, 0, below=True), rows.Stub("B", 1000, 5000, below=False),
             rows.Stub("B", 3000, 0, below=True), rows.Stub("A", 3000, 5000, below=False)]
    assert rows.track_order(stubs) is None


def test_cgm_bias_command_line(tmp_path, capsys):
    out = tmp_path / "cgm_bias.gds"
    assert bias.main(["cgm_bias", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert bias.main(["cgm_bias", str(SIZES)]) == 2


# ---------------------------------------------------------------------------
#  Sizes file refused
# ---------------------------------------------------------------------------
def garbled(change):
    data = stand_in()
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("devices"),
    lambda data: data["ports"].remove("VSS"),
    lambda data: data["ports"].append("TRIM"),
    lambda data: data["devices"][0].pop("ng"),
    lambda data: data["devices"][0].update(kind="nfet"),
    lambda data: data["devices"][0]["pins"].pop("g"),
    lambda data: data["devices"][0].update(w="2u"),
    lambda data: data["devices"][1].update(name=data["devices"][0]["name"]),
])
def test_garbled_sizes_fail(tmp_path, change):
    with pytest.raises(ValueError):
        rows.load_sizes(write(tmp_path, garbled(change)))


def test_sizes_not_json_or_missing_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"ports": [')
    with pytest.raises(ValueError):
        rows.load_sizes(path)
    with pytest.raises(ValueError, match="cannot be read"):
        rows.load_sizes(tmp_path / "absent.json")


def test_cell_command_line_writes_the_cell(tmp_path):
    out = tmp_path / "cgm_bias.gds"
    assert bias.main(["cgm_bias", str(SIZES), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "cgm_bias"
    assert bias.main(["cgm_bias"]) == 2
    assert bias.main(["cgm_bias", str(SIZES), str(out), "extra"]) == 2


@pytest.mark.parametrize("name, pin, net", [
    ("M13", "b", "nrb"),       # NMOS body off the substrate
    ("M11A", "b", "PBIAS"),    # PMOS body off the shared NWell
    ("RD1", "2", "nrb"),       # dummy resistor not shorted to VSS
])
def test_wrong_bodies_and_dummies_fail(tmp_path, name, pin, net):
    data = stand_in()
    for device in data["devices"]:
        if device["name"] == name:
            device["pins"][pin] = net
    ports, devices = rows.load_sizes(write(tmp_path, data))
    with pytest.raises(ValueError):
        bias.cgm_bias(ports, devices)


def test_chain_ending_right_off_supply_fails(tmp_path):
    data = stand_in()
    data["devices"] = [device for device in data["devices"] if device["name"] != "RB6"]
    for device in data["devices"]:
        if device["name"] == "RB5":
            device["pins"]["2"] = "TAIL"
    ports, devices = rows.load_sizes(write(tmp_path, data))
    with pytest.raises(ValueError):
        bias.cgm_bias(ports, devices)


def test_odd_chain_ending_on_vss_draws(tmp_path):
    data = stand_in()
    data["devices"] = [device for device in data["devices"] if device["name"] != "RB6"]
    for device in data["devices"]:
        if device["name"] == "RB5":
            device["pins"]["2"] = "VSS"
    ports, devices = rows.load_sizes(write(tmp_path, data))
    layout = bias.cgm_bias(ports, devices)
    assert off_grid(layout.top_cell()) == []
