# ===========================================================================
#  test_bias.py           Constant-gm equation and loop solution
# ===========================================================================

import math
from pathlib import Path

import pytest

from nahwake import bias, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


# ---------------------------------------------------------------------------
#  Lecture equation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w13, w15", [(1.0, 4.0), (4.0, 16.0)])
def test_ratio_of_four_gives_one_over_rb(w13, w15):
    rb = 50e3
    assert bias.gm13_formula(w13 / 2.0, w15 / 2.0, rb) == pytest.approx(1.0 / rb, rel=1e-12)


def test_ratio_of_nine_by_hand():
    # 2 (1 - 1/3) / 30 kOhm = 44.44 uS
    assert bias.gm13_formula(1.0, 9.0, 30e3) == pytest.approx(44.444e-6, rel=1e-4)


def test_ratio_of_one_gives_zero():
    assert bias.gm13_formula(2.0, 2.0, 50e3) == 0.0


def test_inverted_ratio_is_rejected():
    assert bias.gm13_formula(1.0, 4.0, 50e3) > 0
    with pytest.raises(bias.BiasError, match="smaller than"):
        bias.gm13_formula(4.0, 1.0, 50e3)


@pytest.mark.parametrize("wl13, wl15, rb", [(0.0, 4.0, 1e3), (1.0, -4.0, 1e3), (1.0, 4.0, 0.0)])
def test_non_positive_inputs_are_rejected(wl13, wl15, rb):
    with pytest.raises(bias.BiasError):
        bias.gm13_formula(wl13, wl15, rb)


# ---------------------------------------------------------------------------
#  Loop on the tables
# ---------------------------------------------------------------------------

def tt_devices(gm_id, l_um=4.0, current=2e-6, gm_id_mirror=8.0):
    if not (TABLES / "sg13_lv_nmos_tt_27.npz").is_file():
        pytest.fail("build/tables is missing: run make tables first")
    nmos = tables.load("sg13_lv_nmos", "tt_27", TABLES)
    pmos = tables.load("sg13_lv_pmos", "tt_27", TABLES)
    w13, ng13, _ = bias.fingers_for_gm_id(nmos, l_um, gm_id, current)
    wp, ngp, _ = bias.fingers_for_gm_id(pmos, 2.0, gm_id_mirror, current)
    return (bias.Device(pmos, wp, ngp, 2.0), bias.Device(pmos, wp, ngp, 2.0),
            bias.Device(nmos, w13, ng13, l_um), bias.Device(nmos, w13, 4 * ng13, l_um))


def test_strong_inversion_loop_meets_formula():
    # gm/ID of 4 per volt at L = 4 um puts M13 deep in strong inversion, and
    # without the body effect the loop must give gm13 RB close to 1. The
    # current is raised to 8 uA so that M13 needs no finger below the axis.
    devices = tt_devices(gm_id=4.0, current=8e-6)
    current = 8e-6
    rb = bias.rb_for_current(current, 1.2, devices, body_effect=False)
    vgs13 = bias.branch_state(current, 1.2, *devices, body_effect=False)[2]
    gm13 = devices[2].gm(vgs13, vgs13)
    assert gm13 * rb == pytest.approx(1.0, abs=0.12)


def test_body_effect_lowers_current():
    devices = tt_devices(gm_id=9.0)
    current = 2e-6
    vgs13 = bias.branch_state(current, 1.2, *devices)[2]
    rb_seed = 1.0 / devices[2].gm(vgs13, vgs13)
    with_body = bias.current_for_rb(rb_seed, 1.2, devices, current)
    without_body = bias.current_for_rb(rb_seed, 1.2, devices, current, body_effect=False)
    assert with_body < without_body
    assert 0.7 * current < with_body < current


def test_loop_solution_round_trip():
    devices = tt_devices(gm_id=9.0)
    rb = bias.rb_for_current(2e-6, 1.2, devices)
    assert bias.current_for_rb(rb, 1.2, devices, 2e-6) == pytest.approx(2e-6, rel=1e-4)


def test_source_search_stays_on_the_vsb_grid():
    # At 8 uA and 1.32 V both VGS13 and VDD - VSG12 pass 0.6 V, so a search
    # for M15's source up to either would look up a VSB past the grid's edge.
    devices = tt_devices(gm_id=9.0, gm_id_mirror=10.0)
    vsg12, _, vgs13, vs15 = bias.branch_state(8e-6, 1.32, *devices)
    assert min(vgs13, 1.32 - vsg12) > 0.6
    assert 0 < vs15 < 0.6
    rb = bias.rb_for_current(2e-6, 1.32, devices)
    assert bias.current_for_rb(rb, 1.32, devices, 2e-6) == pytest.approx(2e-6, rel=1e-4)


# ---------------------------------------------------------------------------
#  Sizing in fingers
# ---------------------------------------------------------------------------

def test_fingers_carry_the_current_at_the_gm_id_target():
    nmos = tables.load("sg13_lv_nmos", "tt_27", TABLES)
    w_um, fingers, vgs = bias.fingers_for_gm_id(nmos, 1.0, 12.0, 40e-6)
    assert tables.FINGER_WIDTHS[0] <= w_um <= tables.MAX_FINGER_W
    device = bias.Device(nmos, w_um, fingers, 1.0)
    assert device.id(vgs, vgs) == pytest.approx(40e-6, rel=0.01)
    assert device.gm(vgs, vgs) / device.id(vgs, vgs) == pytest.approx(12.0, rel=0.01)


def test_a_large_current_takes_more_fingers_not_wider_ones():
    nmos = tables.load("sg13_lv_nmos", "tt_27", TABLES)
    w_small, fingers_small, _ = bias.fingers_for_gm_id(nmos, 1.0, 12.0, 2e-6)
    w_large, fingers_large, _ = bias.fingers_for_gm_id(nmos, 1.0, 12.0, 400e-6)
    assert fingers_small == 1 and fingers_large > 1
    assert w_large <= tables.MAX_FINGER_W


def test_a_current_below_the_narrowest_finger_fails():
    nmos = tables.load("sg13_lv_nmos", "tt_27", TABLES)
    with pytest.raises(bias.BiasError, match="narrower than"):
        bias.fingers_for_gm_id(nmos, 0.13, 20.0, 1e-9)
