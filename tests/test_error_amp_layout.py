# ===========================================================================
#  test_error_amp_layout.py  Matching, pins and refusals of error_amp
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from nahwake.layout import cgm_bias, error_amp, rows
from nahwake.layout.layers import (ACTIV, GATPOLY, METAL1, METAL1_PIN,
                                   METAL1_TEXT, METAL2, METAL2_PIN,
                                   METAL2_TEXT, METAL3, METAL3_PIN,
                                   METAL3_TEXT, METAL4, METAL5, NWELL,
                                   TOPMETAL1, layer)

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes" / "error_amp.json"
BIAS_CASE = ROOT / "tests" / "cases" / "cgm_bias_sizes.json"

METALS = {1: METAL1, 2: METAL2, 3: METAL3}
PIN_LAYERS = (METAL1_PIN, METAL1_TEXT, METAL2_PIN, METAL2_TEXT, METAL3_PIN, METAL3_TEXT)


@pytest.fixture(scope="module")
def sizes():
    if not SIZES.is_file():
        pytest.fail("build/sizes/error_amp.json is missing: run make sizes first")
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def layout():
    return rows.new_layout()


@pytest.fixture(scope="module")
def drawn(layout, sizes):
    return error_amp.draw(layout, sizes)


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def gates(cell, width_um, length_um, in_well):
    """Gate boxes of the given finger width and length, left to right."""
    channels = (region(cell, ACTIV) & region(cell, GATPOLY)).each()
    well = region(cell, NWELL)
    found = []
    for polygon in channels:
        box = polygon.bbox()
        if (box.height(), box.width()) != (round(width_um * 1000), round(length_um * 1000)):
            continue
        if (not (db.Region(box) - well).is_empty()) == (not in_well):
            found.append(box)
    return sorted(found, key=lambda box: box.left)


def row(sizes, kind):
    ports, devices = rows.parse_sizes(sizes)
    return [device for device, gap in rows.row_order([d for d in devices if d.kind == kind])]


# ---------------------------------------------------------------------------
#  Matching
# ---------------------------------------------------------------------------
def test_pair_is_common_centroid_between_dummies(sizes, drawn):
    line = [device for device in row(sizes, "nmos") if device.group == "M2"]
    boxes = gates(drawn.cell, 2.05, 1.0, in_well=False)
    assert len(boxes) == len(line) == 6
    assert [device.role for device in (line[0], line[-1])] == ["dummy", "dummy"]
    assert all(set(device.pins.values()) == {"VSS"} for device in (line[0], line[-1]))
    assert [device.side for device in line[1:-1]] == ["M2A", "M2B", "M2B", "M2A"]

    def centre(side):
        xs = [box.center().x for box, device in zip(boxes, line) if device.side == side]
        return sum(xs) / len(xs)

    assert centre("M2A") == centre("M2B")


def test_mirror_units_alternate_side_by_side(sizes, drawn):
    nmos_row = row(sizes, "nmos")
    line = [device for device in nmos_row if device.group == "MN1"]
    assert [device.side for device in line] == ["MN1A", "MN1B", "MN1A", "MN1B"]
    start = nmos_row.index(line[0])
    assert nmos_row[start:start + len(line)] == line
    assert len(gates(drawn.cell, 0.915, 2.0, in_well=False)) == 4


def test_source_units_alternate(sizes):
    line = [device for device in row(sizes, "pmos") if device.group == "MP1"]
    assert [device.side for device in line] == ["MP1A", "MP1B"] * 4
    assert {device.pins["d"] for device in line if device.side == "MP1A"} == {"fa"}


def test_source_fingers_match_the_bias_units(drawn):
    # Each side of the sources is 8 cgm_bias mirror units of one 3.74 um by
    # 1 um finger, and MPT and MPX are one unit each: 2 x 8 + 2 = 18.
    assert len(gates(drawn.cell, 3.74, 1.0, in_well=True)) == 18


def test_pair_width_is_split_not_doubled(drawn):
    # 4.1 um a side in two units, and two dummies of one unit: 6 x 2.05 um.
    total = sum(box.height() for box in gates(drawn.cell, 2.05, 1.0, in_well=False))
    assert total == 12300


# ---------------------------------------------------------------------------
#  Interface
# ---------------------------------------------------------------------------
def test_every_device_is_placed(sizes, drawn):
    layout = drawn.cell.layout()
    assert drawn.cell.name == "error_amp"
    placed = [layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst()]
    for kind in ("nmos", "pmos"):
        assert sum(name.startswith(kind) for name in placed) == sum(d["kind"] == kind for d in sizes["devices"])


def test_pins_keep_the_rules(sizes, drawn):
    cell = drawn.cell
    outline = cell.bbox()
    assert sorted(drawn.pins) == sorted(sizes["ports"])
    for net, places in drawn.pins.items():
        assert places, net
        for level, box in places:
            assert level in (1, 2, 3)
            assert min(box.width(), box.height()) >= 290
            assert outline.contains(box.p1) and outline.contains(box.p2)
            assert (db.Region(box) - region(cell, METALS[level])).is_empty()
            above = db.Region()
            for pair in rows.ABOVE[level]:
                above += region(cell, pair)
            assert (above & db.Region(box.enlarged(250, 250))).is_empty(), net
    for supply in ("VDD", "VSS"):
        assert all(min(box.width(), box.height()) >= 600 for level, box in drawn.pins[supply])
        assert max(box.width() for level, box in drawn.pins[supply]) > outline.width() // 2


def test_no_metal_above_metal3(drawn):
    for pair in (METAL4, METAL5, TOPMETAL1):
        assert region(drawn.cell, pair).is_empty()


def test_each_port_is_labelled_once_on_a_pin_box(drawn):
    cell, layout = drawn.cell, drawn.cell.layout()
    for level, (pin, text) in {1: (METAL1_PIN, METAL1_TEXT), 2: (METAL2_PIN, METAL2_TEXT),
                               3: (METAL3_PIN, METAL3_TEXT)}.items():
        for shape in cell.shapes(layer(layout, pin)).each(db.Shapes.SBoxes):
            assert any((level, shape.box) == place for places in drawn.pins.values() for place in places)
    names = []
    for pair in (METAL1_TEXT, METAL2_TEXT, METAL3_TEXT):
        names += [shape.text.string for shape in cell.shapes(layer(layout, pair)).each(db.Shapes.STexts)]
    assert sorted(names) == sorted(drawn.pins)


def test_unlabelled_cell_beside_cgm_bias(sizes):
    layout = rows.new_layout()
    cgm_bias.draw(layout, json.loads(BIAS_CASE.read_text()), labels=False)
    drawn = error_amp.draw(layout, sizes, labels=False)
    for pair in PIN_LAYERS:
        assert drawn.cell.begin_shapes_rec(layer(layout, pair)).at_end()
    children = {layout.cell(index).name for index in drawn.cell.called_cells()}
    assert all(name.split("_")[0] in ("nmos", "pmos", "ptap", "ntap") for name in children)
    with pytest.raises(ValueError):
        error_amp.draw(layout, sizes)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "error_amp.gds"
    assert error_amp.main(["error_amp", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert error_amp.main(["error_amp", str(SIZES)]) == 2


# ---------------------------------------------------------------------------
#  Refusals
# ---------------------------------------------------------------------------
def test_missing_sizes_fail(tmp_path):
    with pytest.raises(ValueError):
        error_amp.draw(rows.new_layout(), None)
    out = str(tmp_path / "error_amp.gds")
    with pytest.raises(ValueError):
        error_amp.main(["error_amp", str(tmp_path / "absent.json"), out])
    path = tmp_path / "error_amp.json"
    path.write_text('{"cell": "error_amp", "ports": [')
    with pytest.raises(ValueError):
        error_amp.main(["error_amp", str(path), out])


def entry(data, name):
    return next(device for device in data["devices"] if device["name"] == name)


@pytest.mark.parametrize("change", [
    lambda data: data.update(cell="cgm_bias"),
    lambda data: data.pop("devices"),
    lambda data: data["ports"].remove("VDD"),
    lambda data: entry(data, "M2A1").update(w="2u"),
    lambda data: entry(data, "M2A1").pop("side"),
    lambda data: entry(data, "M2A1").update(pattern="mirrored"),
    lambda data: entry(data, "M2A1").update(pattern="interdigitated"),
    lambda data: entry(data, "M2A1").update(w=4.1),
    lambda data: entry(data, "MD1").update(side="M2A"),
    lambda data: entry(data, "MPT").update(side="MP1A"),
    lambda data: entry(data, "MN1B2").update(side="MN1A"),
])
def test_garbled_sizes_fail(sizes, change):
    data = copy.deepcopy(sizes)
    change(data)
    with pytest.raises(ValueError):
        error_amp.draw(rows.new_layout(), data)
