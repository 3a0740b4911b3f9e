# ===========================================================================
#  test_cload_layout.py   Geometry, pins and sizes input of cload
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest
from test_cmim import cmim_ff

from nahwake.layout import cload
from nahwake.layout.draw import METALS
from nahwake.layout.layers import (METAL4, METAL5, MIM, TOPMETAL1, VIA1, VIA2,
                                   VIA3, VIA4, layer, um)
from nahwake.layout.rows import new_layout

SIZES = Path(__file__).parent / "cases" / "cload_sizes.json"

# Layers that a pin of each level must keep clear of: for Metal1 to
# Metal3 everything up to Metal4 that the level above drops a stack
# through, for Metal5 the Metal4 below, for TopMetal1 the Metal5 below.
ABOVE = {
    1: (VIA1, METALS[2][0], VIA2, METALS[3][0], VIA3, METAL4),
    2: (VIA2, METALS[3][0], VIA3, METAL4),
    3: (VIA3, METAL4),
    5: (METAL4, VIA4),
    6: (METAL5,),
}
CLEARANCE = {1: 0.25, 2: 0.25, 3: 0.25, 5: 0.0, 6: 0.6}
PIN_LAYERS = [pair for metal in METALS.values() for pair in metal[1:]]


def stand_in():
    return json.loads(SIZES.read_text())


def drawn_cload(**options):
    """The layout and the cell drawn from the stand-in; the layout must be
    kept while the cell is used."""
    layout = new_layout()
    return layout, cload.draw(layout, stand_in(), **options)


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def pin_faults(drawn, ports):
    """Every way the pins of a drawn cell break the interface rules."""
    faults = []
    if sorted(drawn.pins) != sorted(ports):
        faults.append(f"pins {sorted(drawn.pins)} for ports {sorted(ports)}")
    for name, places in drawn.pins.items():
        if not places:
            faults.append(f"{name} has no pin box")
        for level, box in places:
            if min(box.width(), box.height()) < um(0.6):
                faults.append(f"{name} box {box} is under 0.6 um across")
            if not (db.Region(box) - region(drawn.cell, METALS[level][0])).is_empty():
                faults.append(f"{name} box {box} leaves its metal")
            grown = db.Region(box.enlarged(um(CLEARANCE[level]), um(CLEARANCE[level])))
            for pair in ABOVE[level]:
                if not (grown & region(drawn.cell, pair)).is_empty():
                    faults.append(f"{name} box {box} meets layer {pair}")
    return faults


def texts(cell, purpose=1):
    """Text strings on the pin (1) or text (2) layers of every metal."""
    found = []
    for pair in [metal[purpose] for metal in METALS.values()]:
        shapes = cell.shapes(layer(cell.layout(), pair))
        found += [shape.text.string for shape in shapes.each(db.Shapes.STexts)]
    return found


# ---------------------------------------------------------------------------
#  Array
# ---------------------------------------------------------------------------
def test_cload_draws_every_unit_and_port():
    layout = new_layout()
    drawn = cload.draw(layout, stand_in())
    names = [layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst()]
    assert names == ["cmim_w25_l25"] * 11
    assert region(drawn.cell, MIM).count() == 11
    assert sorted(texts(drawn.cell)) == sorted(texts(drawn.cell, 2)) == ["MINUS", "PLUS"]
    assert pin_faults(drawn, ["PLUS", "MINUS"]) == []


def test_mim_area_and_capacitance_match_the_sizes_file():
    # Hand calculation: 11 units of 25 um x 25 um
    #   area       11 x 625 um2  = 6875 um2, x 1.5 fF/um2  = 10312.5 fF
    #   perimeter  11 x 100 um   = 1100 um,  x 40 aF/um    =    44.0 fF
    #   CL                                                 = 10356.5 fF
    layout, drawn = drawn_cload()
    mim = region(drawn.cell, MIM)
    area, perimeter = mim.area() * 1e-6, mim.perimeter() * 1e-3
    assert (area, perimeter) == pytest.approx((11 * 625.0, 11 * 100.0))
    total = sum(cmim_ff(unit["w"] * unit["l"], 2 * (unit["w"] + unit["l"])) for unit in stand_in()["devices"])
    assert cmim_ff(area, perimeter) == pytest.approx(total)
    assert total == pytest.approx(10356.5)


def test_units_are_mim_b_apart_on_joined_plates():
    layout, drawn = drawn_cload()
    mim = region(drawn.cell, MIM)
    assert mim.space_check(um(0.6)).is_empty()
    assert not mim.space_check(um(0.605)).is_empty()
    assert region(drawn.cell, METAL5).count() == 1
    assert region(drawn.cell, TOPMETAL1).count() == 1
    assert (mim - region(drawn.cell, METAL5).sized(-um(0.6))).is_empty()


@pytest.mark.parametrize("columns, rows", [(1, 11), (2, 6), (3, 4), (4, 3), (11, 1), (20, 1)])
def test_columns_set_the_shape(columns, rows):
    layout, drawn = drawn_cload(columns=columns)
    mims = [polygon.bbox() for polygon in region(drawn.cell, MIM).each()]
    assert len({box.left for box in mims}) == min(columns, 11)
    assert len({box.bottom for box in mims}) == rows
    assert pin_faults(drawn, ["PLUS", "MINUS"]) == []


def test_default_columns_give_the_squarest_array():
    layout, drawn = drawn_cload()
    mims = [polygon.bbox() for polygon in region(drawn.cell, MIM).each()]
    assert len({box.left for box in mims}) == 4
    assert len({box.bottom for box in mims}) == 3


@pytest.mark.parametrize("columns", [0, -1, 2.5, "4", True])
def test_bad_columns_fail(columns):
    with pytest.raises(ValueError):
        cload.draw(new_layout(), stand_in(), columns=columns)


# ---------------------------------------------------------------------------
#  Sharing and labels
# ---------------------------------------------------------------------------
def test_equal_units_share_one_primitive():
    layout = new_layout()
    first = cload.draw(layout, stand_in())
    units = {instance.cell_index for instance in first.cell.each_inst()}
    assert len(units) == 1
    assert [cell.name for cell in layout.each_cell()].count("cmim_w25_l25") == 1
    with pytest.raises(ValueError):
        cload.draw(layout, stand_in())


def test_unlabelled_cell_writes_no_pin_or_text():
    layout = new_layout()
    drawn = cload.draw(layout, stand_in(), labels=False)
    assert texts(drawn.cell) == texts(drawn.cell, 2) == []
    for pair in PIN_LAYERS:
        assert drawn.cell.shapes(layer(layout, pair)).is_empty()
    assert pin_faults(drawn, ["PLUS", "MINUS"]) == []


def test_cload_command_line(tmp_path, capsys):
    out = tmp_path / "cload.gds"
    assert cload.main(["cload", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert cload.main(["cload", str(SIZES)]) == 2


# ---------------------------------------------------------------------------
#  Sizes file refused
# ---------------------------------------------------------------------------
def garbled(change):
    data = copy.deepcopy(stand_in())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("devices"),
    lambda data: data.update(devices=[]),
    lambda data: data.update(ports=["MINUS", "PLUS"]),
    lambda data: data["ports"].append("VSS"),
    lambda data: data["devices"][0].update(w="25u"),
    lambda data: data["devices"][0].update(l=float("nan")),
    lambda data: data["devices"][0].update(w=20.0),
    lambda data: data["devices"][0]["pins"].update(minus="PLUS"),
    lambda data: data["devices"][0]["pins"].pop("plus"),
    lambda data: data["devices"][1].update(name=data["devices"][0]["name"]),
    lambda data: data["devices"].append({"name": "R1", "kind": "rppd"}),
])
def test_garbled_sizes_fail(change):
    with pytest.raises(ValueError):
        cload.draw(new_layout(), garbled(change))


@pytest.mark.parametrize("sizes", [None, [], "cload"])
def test_missing_sizes_fail(sizes):
    with pytest.raises(ValueError):
        cload.draw(new_layout(), sizes)


def test_sizes_file_missing_or_not_json_fails(tmp_path):
    out = str(tmp_path / "cload.gds")
    with pytest.raises(ValueError):
        cload.main(["cload", str(tmp_path / "absent.json"), out])
    path = tmp_path / "cload.json"
    path.write_text('{"ports": [')
    with pytest.raises(ValueError):
        cload.main(["cload", str(path), out])
