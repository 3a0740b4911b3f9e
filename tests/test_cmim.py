# ===========================================================================
#  test_cmim.py           Geometry and limits of the cmim primitive
# ===========================================================================

import klayout.db as db
import pytest
from test_rppd import new_layout, region

from nahwake.layout import cmim as primitive
from nahwake.layout.layers import METAL5, MIM, TOPMETAL1, TOPVIA1, layer, um

SIZES = [(1.14, 1.145), (25.0, 25.0), (75.0, 75.0), (10.0, 5.0)]


# ---------------------------------------------------------------------------
#  Capacitance
# ---------------------------------------------------------------------------
def cmim_ff(area_um2, perimeter_um):
    """cap_cmim of the kit's model: 1.5 fF/um2 of area and 40 aF/um of
    perimeter."""
    return 1.5 * area_um2 + 0.040 * perimeter_um


def test_drawn_mim_gives_the_model_capacitance():
    # Hand calculation for w = l = 25 um, the regulator's CL unit:
    #   area       25 um x 25 um        = 625 um2, x 1.5 fF/um2  = 937.5 fF
    #   perimeter  2 x (25 um + 25 um)  = 100 um,  x 40 aF/um    =   4.0 fF
    #   cap_cmim                                                 = 941.5 fF
    layout = new_layout()
    mim = region(layout, primitive.cmim(layout, 25.0, 25.0).cell, MIM)
    area = mim.area() * 1e-6
    perimeter = mim.perimeter() * 1e-3
    assert (area, perimeter) == pytest.approx((625.0, 100.0))
    assert cmim_ff(area, perimeter) == pytest.approx(941.5)


# ---------------------------------------------------------------------------
#  Plates and vias
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("w, l", SIZES)
def test_plates_and_vias_keep_their_enclosures(w, l):
    layout = new_layout()
    cell, plus, minus = primitive.cmim(layout, w, l)
    mim = region(layout, cell, MIM)
    vias = region(layout, cell, TOPVIA1)
    top = region(layout, cell, TOPMETAL1)

    assert mim.is_box() and mim.bbox() == db.Box(0, 0, um(w), um(l))
    bottom = region(layout, cell, METAL5)
    assert bottom.is_box() and bottom.bbox() == mim.bbox().enlarged(um(0.6), um(0.6))
    assert top.is_box() and top.bbox() == plus
    assert min(plus.width(), plus.height()) >= um(1.64)
    assert (vias - mim.sized(-um(0.36))).is_empty()
    assert (vias.sized(um(0.42)) - top).is_empty()
    assert (mim - top).is_empty()
    assert all(via.bbox().width() == via.bbox().height() == um(0.42) for via in vias.each())
    assert (db.Region(minus) & mim).is_empty()
    assert (db.Region(minus) - bottom).is_empty()


# ---------------------------------------------------------------------------
#  Limits
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("w, l", [(1.135, 2.0), (2.0, 1.135), (1.14, 1.14), (75.005, 75.0)])
def test_size_outside_the_rules_raises(w, l):
    with pytest.raises(ValueError):
        primitive.cmim(new_layout(), w, l)


@pytest.mark.parametrize("value", ["wide", None, float("nan"), float("inf"), -2.0, 0.0, 2.0025])
def test_garbled_size_raises(value):
    with pytest.raises(ValueError):
        primitive.cmim(new_layout(), value, 2.0)
    with pytest.raises(ValueError):
        primitive.cmim(new_layout(), 2.0, value)
