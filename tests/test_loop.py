# ===========================================================================
#  test_loop.py           Small-signal loop model of the LDO
# ===========================================================================

import math
from dataclasses import asdict, replace

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from nahwake import loop

# Folded-cascode amplifier into a pass device at a light load
BASE = dict(gma=80e-6, roa=4e6, c1=50e-15, cgs1=150e-15, cgd1=30e-15,
            gm1=0.25e-3, gds1=5e-6, rl=math.inf, cl=10e-12, cc=1.8e-12,
            rz=0.0, r1=30e3, r2=60e3, ctap=100e-15, cff=0.0)


def params(**changes):
    return loop.LoopParams(**{**BASE, **changes})


# Uncoupled poles: Cc, Cgd1, Ctap and Cff at zero
UNCOUPLED = dict(gma=80e-6, roa=4e6, c1=1e-12, cgs1=0.5e-12, cgd1=0.0,
                 gm1=0.3e-3, gds1=20e-6, rl=100e3, cl=10e-12, cc=0.0,
                 r1=30e3, r2=60e3, ctap=0.0, cff=0.0)


# ---------------------------------------------------------------------------
#  Lecture poles
# ---------------------------------------------------------------------------

def test_uncoupled_poles_match_the_lecture():
    # C'1 = 1 pF + 0.5 pF = 1.5 pF, fpa = 1 / (2 pi 4 MOhm 1.5 pF) = 26.53 kHz.
    # 1/R'L = 10 uS + 11.11 uS + 20 uS = 41.11 uS (R'L = 24.32 kOhm), so
    # fpL = 41.11 uS / (2 pi 10 pF) = 654.3 kHz.
    p = loop.LoopParams(**UNCOUPLED)
    expected = (26.53e3, 654.3e3)

    assert loop.lecture_poles(p) == pytest.approx(expected, rel=2e-4)
    assert loop.two_node(p).poles_hz == pytest.approx(expected, rel=2e-4)
    assert loop.two_node(p).zero_hz == math.inf
    assert loop.poles(p) == pytest.approx(expected, rel=2e-4)


def test_dc_loop_gain_by_formula_and_node_solution():
    # 320 x 0.3 mS x 24.32 kOhm x 2/3 = 1557
    p = loop.LoopParams(**UNCOUPLED)
    assert loop.dc_loop_gain(p) == pytest.approx(1557, rel=1e-3)

    for q in (p, params(), params(rz=2e3, cff=0.5e-12)):
        assert loop.loop_gain(q, 0.0).real == pytest.approx(loop.dc_loop_gain(q), rel=1e-12)
        assert abs(loop.loop_gain(q, 1.0)) == pytest.approx(loop.dc_loop_gain(q), rel=1e-3)


# ---------------------------------------------------------------------------
#  Against scipy.signal
# ---------------------------------------------------------------------------

def _reference(p):
    l0 = loop.dc_loop_gain(p)
    shape = loop.two_node(p)
    poles = [-2 * math.pi * value for value in shape.poles_hz]
    if shape.zero_hz == math.inf:
        return signal.lti([], poles, l0 * poles[0] * poles[1])
    zero = 2 * math.pi * shape.zero_hz
    return signal.lti([zero], poles, -l0 * poles[0] * poles[1] / zero)


def _reference_margin(system):
    def gain_db(x):
        return 20 * math.log10(abs(signal.freqresp(system, [10.0 ** x])[1][0]))
    ugf = 10.0 ** brentq(gain_db, 0.0, 12.0, xtol=1e-12)
    _, response = signal.freqresp(system, np.append(np.logspace(0, math.log10(ugf), 4000)[:-1], ugf))
    return ugf / (2 * math.pi), 180 + math.degrees(np.unwrap(np.angle(response))[-1])


@pytest.mark.parametrize("changes", [dict(UNCOUPLED, c1=100e-12), dict(BASE, ctap=0.0)],
                         ids=["uncoupled", "miller"])
def test_two_pole_loop_against_scipy(changes):
    p = loop.LoopParams(**changes)
    system = _reference(p)
    freqs = np.array([1e2, 1e4, 1e5, 1e6, 1e7])
    _, expected = signal.freqresp(system, 2 * math.pi * freqs)
    actual = loop.loop_gain(p, freqs)

    assert np.abs(actual) == pytest.approx(np.abs(expected), rel=1e-6)
    assert np.angle(actual) == pytest.approx(np.angle(expected), abs=1e-6)

    ugf, pm = _reference_margin(system)
    result = loop.margins(p)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-4)
    assert result.pm_deg == pytest.approx(pm, abs=0.1)
    assert 20 < result.pm_deg < 90


# ---------------------------------------------------------------------------
#  Two-node solution against the node solution
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rz", [0.0, 1e3])
def test_two_node_poles_match_node_solution(rz):
    p = params(ctap=0.0, rz=rz)
    full = loop.poles(p)
    assert len(full) == (3 if rz else 2)
    assert full[:2] == pytest.approx(loop.two_node(p).poles_hz, rel=0.01)


def test_tap_adds_its_own_pole():
    # R1 || R2 = 20 kOhm with 100 fF: 1 / (2 pi 20 kOhm 100 fF) = 79.58 MHz
    full = loop.poles(params())
    assert len(full) == 3
    assert full[2] == pytest.approx(79.58e6, rel=0.01)


def test_rz_moves_the_zero():
    assert loop.two_node(params(cc=1.8e-12, cgd1=0.0)).zero_hz == pytest.approx(
        0.25e-3 / (2 * math.pi * 1.8e-12), rel=1e-12)
    assert loop.two_node(params(rz=1 / 0.25e-3)).zero_hz == math.inf
    assert loop.two_node(params(rz=10e3)).zero_hz < 0


# ---------------------------------------------------------------------------
#  PSRR
# ---------------------------------------------------------------------------

def test_psrr_at_dc_is_loop_gain_over_supply_gain():
    # R'L = 90 kOhm || 50 kOhm = 32.14 kOhm. L(0) = 320 x 0.3 mS x 32.14 kOhm
    # x 2/3 = 2057.1, open-loop supply gain (gm1 + gds1) R'L = 0.32 mS x
    # 32.14 kOhm = 10.286, so PSRR = 20 log10(2058.1 / 10.286) = 46.02 dB.
    p = loop.LoopParams(**dict(UNCOUPLED, rl=math.inf, cgs1=0.0))
    assert loop.psrr_db(p, 0.0) == pytest.approx(46.02, abs=0.1)
    assert loop.psrr_db(p, 1.0) == pytest.approx(46.02, abs=0.1)


def test_amplifier_supply_coupling_raises_psrr():
    # With the gate on VDD at DC only gds1 passes the supply, a gain of
    # 20 log10((gm1 + gds1) / gds1) = 20 log10(51) = 34.15 dB over the held gate.
    gain = loop.psrr_db(params(amp_supply_gain=1.0), 0.0) - loop.psrr_db(params(), 0.0)
    assert gain == pytest.approx(34.15, abs=0.01)
    for freq in (1.0, 10e3):
        assert loop.psrr_db(params(amp_supply_gain=1.0), freq) > loop.psrr_db(params(), freq)


def test_psrr_falls_with_frequency():
    values = loop.psrr_db(params(), [1.0, 10e3, 1e6])
    assert values[0] > values[1] > values[2]


# ---------------------------------------------------------------------------
#  Worst case
# ---------------------------------------------------------------------------

def test_worst_picks_the_same_case_in_either_order():
    results = [("ff_85", {"pm_deg": 48.0}), ("ss_0", {"pm_deg": 61.0})]
    for order in (results, results[::-1]):
        assert loop.worst(order, "pm_deg") == ("ff_85", 48.0)
        assert loop.worst(dict(order), "pm_deg", lowest=False) == ("ss_0", 61.0)


def test_worst_reads_attributes_and_functions():
    figures = {"a": loop.margins(params()), "b": loop.margins(params(cc=3.6e-12))}
    assert loop.worst(figures, "pm_deg")[0] == "a"
    assert loop.worst(figures, lambda result: result.ugf_hz)[0] == "b"


@pytest.mark.parametrize("results", [[], {}, [("a", {"pm_deg": math.nan})],
                                     [("a", {"pm_deg": 50.0}), ("b", {"pm_deg": math.inf})],
                                     [("a", {"pm_deg": "50"})], [("a", {"ugf_hz": 1e6})]])
def test_worst_rejects_empty_or_garbled_figures(results):
    with pytest.raises(loop.LoopError):
        loop.worst(results, "pm_deg")


# ---------------------------------------------------------------------------
#  Choice of Cc
# ---------------------------------------------------------------------------

CASES = {
    "no_load": params(),
    "10u":     params(rl=0.9 / 10e-6, gm1=0.45e-3, gds1=8e-6),
    "1m":      params(rl=0.9 / 1e-3, gm1=12e-3, gds1=150e-6),
}
CC_VALUES = [0.5e-12, 1e-12, 2e-12, 4e-12, 8e-12]


def _worst_margin(cc):
    return min(loop.margins(replace(p, cc=cc)).pm_deg for p in CASES.values())


def test_choose_cc_picks_the_smallest_fitting_value():
    choice = loop.choose_cc(CASES, CC_VALUES)
    index = CC_VALUES.index(choice.cc)
    assert index > 0
    assert choice.pm_deg >= 50.0 > _worst_margin(CC_VALUES[index - 1])
    assert choice.pm_deg == pytest.approx(_worst_margin(choice.cc), abs=1e-9)
    assert choice.half_pm_by_case["no_load"] == pytest.approx(
        loop.margins(replace(CASES["no_load"], cc=choice.cc / 2)).pm_deg, abs=1e-9)
    assert choice.half_fails_row == (min(choice.half_pm_by_case.values()) < 45.0)


def test_choose_cc_limit_is_inclusive():
    margin = loop.choose_cc(CASES, CC_VALUES).pm_deg
    assert loop.choose_cc(CASES, CC_VALUES, pm_min=margin).pm_deg == margin
    assert loop.choose_cc(CASES, CC_VALUES, pm_min=margin + 1e-6).pm_deg > margin


def test_choose_cc_without_a_fitting_value():
    with pytest.raises(loop.LoopError, match="no Cc value"):
        loop.choose_cc(CASES, [0.1e-12, 0.2e-12])
    for values in ([], [2e-12, 1e-12], [1e-12, math.nan]):
        with pytest.raises(loop.LoopError):
            loop.choose_cc(CASES, values)


# ---------------------------------------------------------------------------
#  Garbled input and loops without a margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("gma", math.nan), ("cl", -1e-12), ("roa", "4e6"),
                                         ("gm1", 0.0), ("cc", math.inf), ("rl", 0.0),
                                         ("r2", True), ("ctap", None)])
def test_garbled_parameters_are_rejected(name, value):
    with pytest.raises(loop.LoopError, match=name):
        params(**{name: value})


def test_missing_or_unknown_parameters_are_rejected():
    values = dict(BASE)
    del values["gm1"]
    with pytest.raises(loop.LoopError, match="gm1 is missing"):
        loop.LoopParams(**values)
    with pytest.raises(loop.LoopError, match="unknown"):
        loop.LoopParams.from_mapping(dict(BASE, gm2=1e-3))
    assert loop.LoopParams.from_mapping(BASE) == params()
    assert asdict(params())["rl"] == math.inf


def test_loop_below_0_db_raises():
    p = params(gma=80e-6 / 4000)
    assert loop.dc_loop_gain(p) < 1
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.margins(p)


def test_loop_with_several_crossings_raises():
    # Rz and Cff zeros lift the gain back above 0 dB past the first crossing
    p = params(gma=50e-6, roa=2.1e6, c1=100e-15, cgs1=85e-15, cgd1=26e-15, gm1=7.3e-3,
               gds1=1.5e-6, rl=3.7e3, cl=15e-12, cc=2.6e-12, rz=27e3, ctap=3e-15, cff=340e-15)
    with pytest.raises(loop.LoopError, match="3 times"):
        loop.margins(p)


def test_bad_frequencies_are_rejected():
    for freqs in (-1.0, [1.0, math.nan], "10k"):
        with pytest.raises(loop.LoopError):
            loop.loop_gain(params(), freqs)


# ---------------------------------------------------------------------------
#  Amplifier's own poles
# ---------------------------------------------------------------------------

def test_fold_pole_takes_45_degrees_at_its_frequency():
    plain, folded = params(), params(fold_pole_hz=1e6)
    ratio = loop.loop_gain(folded, 1e6) / loop.loop_gain(plain, 1e6)
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45.0, abs=1e-6)


def test_mirror_pole_leaves_half_the_signal_far_above_it():
    plain, mirrored = params(), params(mirror_pole_hz=1e3)
    ratio = loop.loop_gain(mirrored, 1e9) / loop.loop_gain(plain, 1e9)
    assert abs(ratio) == pytest.approx(0.5, rel=1e-5)
    assert loop.loop_gain(mirrored, 0.0) == pytest.approx(loop.loop_gain(plain, 0.0), rel=1e-12)


def test_amplifier_poles_reach_the_supply_path():
    plain, folded = params(), params(fold_pole_hz=1e5, mirror_pole_hz=2e5)
    assert loop.psrr_db(folded, 1e3) == pytest.approx(loop.psrr_db(plain, 1e3), abs=0.05)
    assert loop.psrr_db(folded, 1e6) < loop.psrr_db(plain, 1e6)
