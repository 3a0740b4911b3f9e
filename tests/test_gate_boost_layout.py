# ===========================================================================
#  test_gate_boost_layout.py  Floorplan, pins and MIM of gate_boost
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from nahwake.layout import gate_boost as boost
from nahwake.layout.draw import METALS
from nahwake.layout.layers import (ACTIV, GATPOLY, METAL2, METAL3, METAL4,
                                   METAL5, MIM, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                                   VIA3, VIA4, layer, um)
from nahwake.layout.rows import new_layout

SIZES = Path(__file__).parent / "cases" / "gate_boost_sizes.json"
ABOVE = {1: (VIA1, METAL2, VIA2, METAL3), 2: (VIA2, METAL3), 3: ()}
PIN_LAYERS = [pair for level, (drawing, pin, text) in METALS.items() for pair in (pin, text)]


def stand_in():
    return json.loads(SIZES.read_text())


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    yield boost.draw(layout, stand_in())


# ---------------------------------------------------------------------------
#  Devices and capacitor
# ---------------------------------------------------------------------------
def test_cell_draws_every_device(drawn):
    layout = drawn.cell.layout()
    names = [layout.cell(item.cell_index).name for item in drawn.cell.each_inst()]
    assert drawn.cell.name == "gate_boost"
    assert names.count("gate_boost_rows") == 1
    rows = layout.cell("gate_boost_rows")
    placed = [layout.cell(item.cell_index).name for item in rows.each_inst()]
    data = stand_in()["devices"]
    for kind in ("nmos", "pmos"):
        assert sum(name.startswith(kind) for name in placed) == sum(d["kind"] == kind for d in data)
    units = sum(item.size() for item in drawn.cell.each_inst() if layout.cell(item.cell_index).name.startswith("cmim"))
    assert units == 8


def test_mim_area_is_eight_units(drawn):
    # Eight units of w = l = 10 um:
    #   area       8 x 10 um x 10 um       = 800 um2, x 1.5 fF/um2  = 1200.0 fF
    #   perimeter  8 x 2 x (10 um + 10 um) = 320 um,  x 40 aF/um    =   12.8 fF
    #   coupling capacitor                                          = 1212.8 fF
    mim = region(drawn.cell, MIM)
    area = mim.area() * 1e-6
    perimeter = mim.perimeter() * 1e-3
    assert mim.count() == 8
    assert (area, perimeter) == pytest.approx((800.0, 320.0), rel=1e-6)
    assert 1.5 * area + 0.040 * perimeter == pytest.approx(1212.8)


def test_limit_device_has_thirty_fingers(drawn):
    layout = drawn.cell.layout()
    rows = layout.cell("gate_boost_rows")
    [limit] = [item for item in rows.each_inst() if layout.cell(item.cell_index).name == "nmos_w23p1_l1_ng30"]
    area = db.Region(limit.bbox())
    gates = (region(drawn.cell, GATPOLY) & region(drawn.cell, ACTIV) & area).merged()
    assert gates.count() == 30
    assert all(gate.bbox().width() == um(1.0) and gate.bbox().height() == um(0.77) for gate in gates.each())


def test_one_plate_on_each_side_of_the_mim(drawn):
    mim = region(drawn.cell, MIM)
    bottom = region(drawn.cell, METAL5)
    top = region(drawn.cell, TOPMETAL1)
    plates = [polygon for polygon in bottom.each() if db.Region(polygon).interacting(mim).count()]
    assert len(plates) == 1 and (mim - db.Region(plates[0]).sized(-um(0.6))).is_empty()
    assert top.count() == 1 and (mim - top).is_empty()


def test_detector_climbs_to_the_top_plate_beside_the_mim(drawn):
    cell = drawn.cell
    outside = region(cell, TOPVIA1) - region(cell, MIM)
    assert outside.count() == 1
    spot = outside.bbox()
    pads = [polygon for polygon in region(cell, METAL5).each() if polygon.bbox().contains(spot.center())]
    [pad] = pads
    plate = (region(cell, METAL5) - db.Region(pad)).bbox()
    assert plate.left - pad.bbox().right >= um(0.6)
    for pair in (VIA4, METAL4, VIA3, METAL3):
        assert not (region(cell, pair) & db.Region(spot)).is_empty()
    assert region(cell, METAL4).bbox().right <= plate.left


# ---------------------------------------------------------------------------
#  Pins
# ---------------------------------------------------------------------------
def test_every_port_has_clear_pin_boxes(drawn):
    cell = drawn.cell
    assert list(drawn.pins) == stand_in()["ports"]
    for net, places in drawn.pins.items():
        assert places, net
        for level, box in places:
            assert min(box.width(), box.height()) >= um(0.29), net
            drawing = METALS[level][0]
            assert (db.Region(box) - region(cell, drawing)).is_empty(), net
            if level <= 3:
                for pair in ABOVE[level]:
                    assert (region(cell, pair) & db.Region(box.enlarged(um(0.25), um(0.25)))).is_empty(), net
            elif level == 5:
                assert (region(cell, METAL4) & db.Region(box)).is_empty(), net
            else:
                assert (region(cell, METAL5) & db.Region(box)).is_empty(), net
    assert {level for level, box in drawn.pins["VOUT"]} == {5}


def test_labels_once_or_not_at_all(drawn):
    texts = []
    for pair in (METALS[level][1] for level in METALS):
        shapes = drawn.cell.shapes(layer(drawn.cell.layout(), pair))
        texts += [shape.text.string for shape in shapes.each(db.Shapes.STexts)]
    assert sorted(texts) == sorted(stand_in()["ports"])

    layout = new_layout()
    bare = boost.draw(layout, stand_in(), labels=False).cell
    for pair in PIN_LAYERS:
        assert bare.begin_shapes_rec(layer(bare.layout(), pair)).at_end()


# ---------------------------------------------------------------------------
#  Sizes refused
# ---------------------------------------------------------------------------
def garbled(change):
    data = copy.deepcopy(stand_in())
    change(data)
    return data


def caps(data):
    return [device for device in data["devices"] if device["kind"] == "cap_cmim"]


@pytest.mark.parametrize("change", [
    lambda data: data.pop("ports"),
    lambda data: data.pop("devices"),
    lambda data: data.update(devices=[d for d in data["devices"] if d["kind"] != "cap_cmim"]),
    lambda data: data["ports"].remove("VOUT"),
    lambda data: data["ports"].append("det"),
    lambda data: caps(data)[3].update(w=5.0),
    lambda data: caps(data)[3]["pins"].update(minus="VSS"),
    lambda data: caps(data)[0].pop("l"),
    lambda data: caps(data)[1].update(name="CD1"),
    lambda data: caps(data)[1].update(name="MPB"),
    lambda data: data["devices"][0]["pins"].update(s="VOUT"),
    lambda data: data["devices"][0].update(kind="nfet"),
])
def test_garbled_sizes_fail(change):
    with pytest.raises(ValueError):
        boost.draw(new_layout(), garbled(change))


@pytest.mark.parametrize("sizes", [None, [], {}])
def test_missing_sizes_fail(sizes):
    with pytest.raises(ValueError):
        boost.draw(new_layout(), sizes)


def test_unreadable_sizes_file_fails(tmp_path):
    out = str(tmp_path / "gate_boost.gds")
    with pytest.raises(ValueError):
        boost.main(["gate_boost", str(tmp_path / "absent.json"), out])
    broken = tmp_path / "broken.json"
    broken.write_text('{"ports": [')
    with pytest.raises(ValueError):
        boost.main(["gate_boost", str(broken), out])


def test_second_draw_into_one_layout_fails():
    layout = new_layout()
    boost.draw(layout, stand_in())
    with pytest.raises(ValueError):
        boost.draw(layout, stand_in())


def test_command_line(tmp_path, capsys):
    out = tmp_path / "gate_boost.gds"
    assert boost.main(["gate_boost", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert boost.main(["gate_boost", str(SIZES)]) == 2
