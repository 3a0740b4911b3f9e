# ===========================================================================
#  test_ccomp_layout.py   Geometry, pins and sizes input of ccomp
# ===========================================================================

import copy
import json
from collections import Counter
from pathlib import Path

import pytest
from test_cload_layout import pin_faults, region, texts
from test_cmim import cmim_ff

from nahwake.layout import ccomp
from nahwake.layout.draw import METALS
from nahwake.layout.layers import (METAL4, METAL5, MIM, POLYRES, PSD,
                                   SALBLOCK, VIA3, VIA4, layer, um)
from nahwake.layout.rows import new_layout
from nahwake.layout.rppd import rppd

SIZES = Path(__file__).parent / "cases" / "ccomp_sizes.json"
PORTS = ["PLUS", "MINUS", "VSS"]


def stand_in():
    return json.loads(SIZES.read_text())


def drawn_ccomp(**options):
    """The layout and the cell drawn from the stand-in; the layout must be
    kept while the cell is used."""
    layout = new_layout()
    return layout, ccomp.draw(layout, stand_in(), **options)


def placed(layout, cell):
    return Counter(layout.cell(instance.cell_index).name for instance in cell.each_inst())


# ---------------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------------
def test_ccomp_draws_every_device_and_port():
    layout, drawn = drawn_ccomp()
    counts = placed(layout, drawn.cell)
    ties = [name for name in counts if name.startswith("ptap_")]
    assert len(ties) == 1 and counts.pop(ties[0]) == 1
    assert counts == {"cmim_w10_l10": 11, "rppd_w0p5_l19p42": 1, "rppd_dummy_w0p5_l19p42": 2}
    assert sorted(texts(drawn.cell)) == sorted(texts(drawn.cell, 2)) == sorted(PORTS)
    assert pin_faults(drawn, PORTS) == []


def test_rz_is_drawn_at_its_length():
    # Three bodies along x (RZ and its dummies), each 19.42 um between the
    # SalBlock edges and 0.5 um wide, as the sizes file gives RZ.
    layout, drawn = drawn_ccomp()
    bodies = [polygon.bbox() for polygon in region(drawn.cell, POLYRES).each()]
    assert len(bodies) == 3
    assert all((box.width(), box.height()) == (um(19.42), um(0.5)) for box in bodies)
    blocks = [polygon.bbox() for polygon in region(drawn.cell, SALBLOCK).each()]
    assert all(box.width() == um(19.42) for box in blocks)


def test_dummies_share_the_implants_of_rz():
    layout, drawn = drawn_ccomp()
    implant = region(drawn.cell, PSD).interacting(region(drawn.cell, POLYRES))
    assert implant.count() == 1


def test_mim_area_gives_cc():
    # Hand calculation: 11 units of 10 um x 10 um
    #   area       11 x 100 um2  = 1100 um2, x 1.5 fF/um2  = 1650.0 fF
    #   perimeter  11 x 40 um    =  440 um,  x 40 aF/um    =   17.6 fF
    #   Cc                                                 = 1667.6 fF
    layout, drawn = drawn_ccomp()
    mim = region(drawn.cell, MIM)
    area, perimeter = mim.area() * 1e-6, mim.perimeter() * 1e-3
    assert (area, perimeter) == pytest.approx((1100.0, 440.0))
    assert cmim_ff(area, perimeter) == pytest.approx(1667.6)


def test_cz_stack_stays_off_the_mim():
    # Via4 is kept 0.81 um from any MIM, the space of Magic's rule for the
    # bottom plate.
    layout, drawn = drawn_ccomp()
    mim = region(drawn.cell, MIM)
    for pair in (VIA3, VIA4):
        assert region(drawn.cell, pair).count() == 1
    assert (region(drawn.cell, VIA4).sized(um(0.81)) & mim).is_empty()
    assert (region(drawn.cell, VIA4) - region(drawn.cell, METAL5)).is_empty()
    assert region(drawn.cell, METAL5).count() == 1
    metal4 = region(drawn.cell, METAL4)
    assert metal4.count() == 1 and metal4.bbox().width() == metal4.bbox().height() == um(0.39)


@pytest.mark.parametrize("columns, rows", [(1, 11), (2, 6), (3, 4), (4, 3), (11, 1)])
def test_columns_set_the_shape(columns, rows):
    layout, drawn = drawn_ccomp(columns=columns)
    mims = [polygon.bbox() for polygon in region(drawn.cell, MIM).each()]
    assert len({box.left for box in mims}) == columns
    assert len({box.bottom for box in mims}) == rows
    assert pin_faults(drawn, PORTS) == []


def test_default_columns_give_the_squarest_array():
    layout, drawn = drawn_ccomp()
    mims = [polygon.bbox() for polygon in region(drawn.cell, MIM).each()]
    assert len({box.left for box in mims}) == 4


# ---------------------------------------------------------------------------
#  Sharing and labels
# ---------------------------------------------------------------------------
def test_equal_sizes_share_a_primitive():
    layout = new_layout()
    first = rppd(layout, 0.5, 19.42)
    drawn = ccomp.draw(layout, stand_in())
    names = [cell.name for cell in layout.each_cell()]
    assert names.count("rppd_w0p5_l19p42") == names.count("rppd_dummy_w0p5_l19p42") == 1
    assert first.cell.cell_index() in {instance.cell_index for instance in drawn.cell.each_inst()}
    with pytest.raises(ValueError):
        ccomp.draw(layout, stand_in())


def test_unlabelled_cell_writes_no_pin_or_text():
    layout, drawn = drawn_ccomp(labels=False)
    assert texts(drawn.cell) == texts(drawn.cell, 2) == []
    for metal in METALS.values():
        assert drawn.cell.shapes(layer(layout, metal[1])).is_empty()
    assert pin_faults(drawn, PORTS) == []


def test_ccomp_command_line(tmp_path, capsys):
    out = tmp_path / "ccomp.gds"
    assert ccomp.main(["ccomp", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert ccomp.main(["ccomp", str(SIZES)]) == 2
    with pytest.raises(ValueError):
        ccomp.main(["ccomp", str(tmp_path / "absent.json"), str(out)])


# ---------------------------------------------------------------------------
#  Sizes file refused
# ---------------------------------------------------------------------------
def device(data, name):
    return next(entry for entry in data["devices"] if entry["name"] == name)


def garbled(change):
    data = copy.deepcopy(stand_in())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.update(ports=["PLUS", "MINUS"]),
    lambda data: data.update(ports=["MINUS", "PLUS", "VSS"]),
    lambda data: data.update(devices=[entry for entry in data["devices"] if entry["kind"] != "rppd"]),
    lambda data: data["devices"].append(dict(device(data, "RZ"), name="RZ2")),
    lambda data: device(data, "RZ")["pins"].update(bn="MINUS"),
    lambda data: device(data, "RZ")["pins"].update({"1": "PLUS"}),
    lambda data: device(data, "RZ")["pins"].pop("bn"),
    lambda data: device(data, "RZ").update(l="19.42u"),
    lambda data: device(data, "RZ").update(w=0.4),
    lambda data: device(data, "C1")["pins"].update(minus="cz2"),
    lambda data: device(data, "C1")["pins"].update(plus="MINUS"),
    lambda data: device(data, "C2").update(l=12.0),
    lambda data: [entry["pins"].update(minus="MINUS") for entry in data["devices"] if entry["kind"] == "cap_cmim"],
])
def test_garbled_sizes_fail(change):
    with pytest.raises(ValueError):
        ccomp.draw(new_layout(), garbled(change))


@pytest.mark.parametrize("sizes", [None, {}, "ccomp"])
def test_missing_sizes_fail(sizes):
    with pytest.raises(ValueError):
        ccomp.draw(new_layout(), sizes)
