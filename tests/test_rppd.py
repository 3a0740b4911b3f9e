# ===========================================================================
#  test_rppd.py           Geometry of the rppd primitive
# ===========================================================================

import klayout.db as db
import pytest

from nahwake.layout import rppd as primitive
from nahwake.layout.layers import (CONT, EXTBLOCK, GATPOLY, METAL1, POLYRES,
                                   PSD, SALBLOCK, layer, um)

SIZES = [(0.5, 0.5), (0.5, 18.0), (2.0, 40.0), (2.0, 0.5), (0.5, 2.0)]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(layout, pair))).merged()


def single_box(layout, cell, pair):
    shapes = region(layout, cell, pair)
    assert shapes.count() == 1 and shapes.is_box()
    return shapes.bbox()


# ---------------------------------------------------------------------------
#  Body
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("w, l", SIZES)
def test_body_between_salblock_edges(w, l):
    layout = new_layout()
    cell = primitive.rppd(layout, w, l).cell
    salblock = single_box(layout, cell, SALBLOCK)
    body = single_box(layout, cell, POLYRES)
    poly = single_box(layout, cell, GATPOLY)

    assert body.height() == um(l) and body.width() == um(w)
    assert (salblock.bottom, salblock.top) == (body.bottom, body.top)
    assert poly.width() == um(w)
    assert body.bottom - poly.bottom == um(0.43)
    assert poly.top - body.top == um(0.43)


@pytest.mark.parametrize("w, l", SIZES)
def test_implants_enclose_poly(w, l):
    layout = new_layout()
    cell = primitive.rppd(layout, w, l).cell
    poly = single_box(layout, cell, GATPOLY)
    for pair in (PSD, EXTBLOCK):
        assert single_box(layout, cell, pair) == poly.enlarged(um(0.18), um(0.18))


@pytest.mark.parametrize("w, l", SIZES + [(0.5025, 1.0)])
def test_on_grid(w, l):
    layout = new_layout()
    cell = primitive.rppd(layout, w, l).cell
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.box
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


# ---------------------------------------------------------------------------
#  Terminals
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("w, l", SIZES)
def test_terminals_cover_contacts(w, l):
    layout = new_layout()
    cell, term1, term2 = primitive.rppd(layout, w, l)
    metal = region(layout, cell, METAL1)
    contacts = region(layout, cell, CONT)
    salblock = single_box(layout, cell, SALBLOCK)

    assert metal.count() == 2
    assert (metal & db.Region(term1)).area() == term1.area()
    assert (metal & db.Region(term2)).area() == term2.area()
    assert term2.bottom > salblock.top and term1.top < salblock.bottom
    assert (contacts - db.Region(term1) - db.Region(term2)).is_empty()
    for contact in contacts.each():
        box = contact.bbox()
        assert box.width() == box.height() == um(0.16)
        assert um(0.2) in (salblock.bottom - box.top, box.bottom - salblock.top)


def test_dummy_joins_its_heads():
    layout = new_layout()
    cell, term1, term2 = primitive.rppd_dummy(layout, 0.5, 18.0)
    metal = region(layout, cell, METAL1)
    assert metal.count() == 1
    assert (metal & db.Region(term1)).area() == term1.area()
    assert (metal & db.Region(term2)).area() == term2.area()


def test_equal_sizes_share_a_cell():
    layout = new_layout()
    first = primitive.rppd(layout, 0.5, 18.0)
    second = primitive.rppd(layout, 0.5, 18.0)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert primitive.rppd(layout, 0.5, 2.0).cell.name == "rppd_w0p5_l2"
    with pytest.raises(ValueError):
        primitive.rppd(layout, 0.5, 2.0, name="rppd_w0p5_l18")


# ---------------------------------------------------------------------------
#  Limits
# ---------------------------------------------------------------------------
def test_smallest_size_is_drawn():
    assert primitive.rppd(new_layout(), 0.5, 0.5).cell is not None


@pytest.mark.parametrize("w, l", [(0.495, 0.5), (0.5, 0.495), (0.495, 18.0), (18.0, 0.495)])
def test_too_small_raises(w, l):
    with pytest.raises(ValueError):
        primitive.rppd(new_layout(), w, l)


@pytest.mark.parametrize("value", ["wide", None, float("nan"), float("inf")])
def test_garbled_size_raises(value):
    with pytest.raises(ValueError):
        primitive.rppd(new_layout(), value, 2.0)
    with pytest.raises(ValueError):
        primitive.rppd_dummy(new_layout(), 2.0, value)


@pytest.mark.parametrize("space, expected", [(0.18, 0.68), (0.36, 0.86), (0.82, 1.32)])
def test_pitch_at_legal_spaces(space, expected):
    assert primitive.pitch(0.5, space) == pytest.approx(expected)


def test_pitch_defaults_to_least_space():
    assert primitive.pitch(2.0) == pytest.approx(2.18)


@pytest.mark.parametrize("space", [0.175, 0.365, 0.815, "wide"])
def test_pitch_refuses_space(space):
    with pytest.raises(ValueError):
        primitive.pitch(0.5, space)
