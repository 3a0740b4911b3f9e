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
    assert units == 9


def test_mim_area_is_eight_detector_units_and_the_coupling_unit(drawn):
    # Eight detector units of w = l = 10 um and one coupling unit of 7 um:
    #   detector  area 8 x 100 um2 = 800 um2, perimeter 8 x 40 um = 320 um
    #             1.5 fF/um2 x 800 + 40 aF/um x 320  = 1212.8 fF
    #   coupling  area 49 um2, perimeter 28 um
    #             1.5 fF/um2 x 49 + 40 aF/um x 28    =   74.62 fF
    mim = region(drawn.cell, MIM)
    units = sorted(mim.each(), key=lambda polygon: polygon.area())
    assert mim.count() == 9
    coupling, detector = units[0], units[1:]
    assert coupling.area() * 1e-6 == pytest.approx(49.0) and coupling.perimeter() * 1e-3 == pytest.approx(28.0)
    area = sum(unit.area() for unit in detector) * 1e-6
    perimeter = sum(unit.perimeter() for unit in detector) * 1e-3
    assert (area, perimeter) == pytest.approx((800.0, 320.0), rel=1e-6)
    assert 1.5 * area + 0.040 * perimeter == pytest.approx(1212.8)
    assert 1.5 * 49.0 + 0.040 * 28.0 == pytest.approx(74.62)


def test_limit_device_has_fifteen_fingers(drawn):
    layout = drawn.cell.layout()
    rows = layout.cell("gate_boost_rows")
    [limit] = [item for item in rows.each_inst() if layout.cell(item.cell_index).name == "nmos_w23p1_l1_ng15"]
    area = db.Region(limit.bbox())
    gates = (region(drawn.cell, GATPOLY) & region(drawn.cell, ACTIV) & area).merged()
    assert gates.count() == 15
    assert all(gate.bbox().width() == um(1.0) and gate.bbox().height() == um(1.54) for gate in gates.each())


def test_each_mim_has_its_own_plate_on_each_side(drawn):
    mim = region(drawn.cell, MIM)
    bottom = region(drawn.cell, METAL5)
    top = region(drawn.cell, TOPMETAL1)
    plates = [polygon for polygon in bottom.each() if db.Region(polygon).interacting(mim).count()]
    assert len(plates) == 2 and top.count() == 2
    for plate in plates:
        inside = mim & db.Region(plate)
        assert not inside.is_empty() and (inside - db.Region(plate).sized(-um(0.6))).is_empty()
    assert (mim - top).is_empty()
    detector = max(plates, key=lambda polygon: polygon.area())
    coupling = min(plates, key=lambda polygon: polygon.area())
    assert (mim & db.Region(detector)).count() == 8 and (mim & db.Region(coupling)).count() == 1


def test_detector_and_switch_gate_climb_to_their_top_plates_beside_the_mims(drawn):
    # One TopVia1 outside the MIMs for the coupling unit's top plate (g2),
    # then the detector's, right of it and of the coupling plate
    cell = drawn.cell
    outside = region(cell, TOPVIA1) - region(cell, MIM)
    assert outside.count() == 2
    spots = sorted((polygon.bbox() for polygon in outside.each()), key=lambda box: box.left)
    plates = sorted((polygon for polygon in region(cell, METAL5).each()
                     if db.Region(polygon).interacting(region(cell, MIM)).count()), key=lambda polygon: polygon.bbox().left)
    coupling, detector = (plate.bbox() for plate in plates)
    for spot in spots:
        [pad] = [polygon for polygon in region(cell, METAL5).each() if polygon.bbox().contains(spot.center())]
        assert pad.bbox().left - coupling.right >= um(0.6)
        for pair in (VIA4, METAL4, VIA3, METAL3):
            assert not (region(cell, pair) & db.Region(spot)).is_empty()
    assert detector.left - spots[1].right >= um(0.6)
    tops = sorted(region(cell, TOPMETAL1).each(), key=lambda polygon: polygon.bbox().left)
    assert tops[1].bbox().left - tops[0].bbox().right >= um(1.64)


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
    lambda data: caps(data)[2].update(name="CD1"),
    lambda data: caps(data)[0]["pins"].update(plus="det"),
    lambda data: data["devices"].append(dict(caps(data)[0], name="CS2")),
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
