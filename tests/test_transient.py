# ===========================================================================
#  test_transient.py      Transient model of the load step and the wake
# ===========================================================================

import json
import math
from pathlib import Path

import pytest

from nahwake import kit, spice, transient

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes"


def flat_model(**changes):
    """A model whose pass device carries a fixed current and whose
    amplifier and boost do nothing, so that VOUT follows the capacitors."""
    elements = dict(vdd=1.2, vout=0.9, vref=0.6, r_divider=90e3, cl=10e-12, cc=1e-12, rz=0.0, c_gate=0.1e-12,
                    c_bridge=0.0, gma=1e-12, i_amp=1e-9, cdet=0.0, i_bias=0.5e-6, slope=0.035, ratio=2.0,
                    i_sink=3e-6, t_detector=100e-9, c_m=15e-15, v_knee=0.12, v_knee_p=0.12, g_out=0.0,
                    coupling=0.95, t_restore=5e-6, i_limit=0.0, arm_offset=0.024, t_arm=50e-9,
                    pass_id=lambda vsg, vsd: 20e-6 * min(max(vsg / 0.5, 0.0), 2.0), switch=lambda rise: 0.0)
    elements.update(changes)
    return transient.Model(**elements)


# ---------------------------------------------------------------------------
#  Elements and inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("cl", -1e-12), ("gma", math.nan), ("i_amp", 0.0), ("vdd", "1.2"),
                                         ("t_arm", math.inf)])
def test_garbled_element_fails(name, value):
    with pytest.raises(transient.TransientError, match=name):
        flat_model(**{name: value})


@pytest.mark.parametrize("name", ["pass_id", "switch"])
def test_currents_must_be_functions(name):
    with pytest.raises(transient.TransientError, match=name):
        flat_model(**{name: 20e-6})


def test_coupling_above_one_fails():
    with pytest.raises(transient.TransientError, match="coupling"):
        flat_model(coupling=1.01)


# ---------------------------------------------------------------------------
#  Node m at rest and the offsets
# ---------------------------------------------------------------------------

def test_node_m_rests_where_the_triode_sink_meets_the_mirror():
    # The mirror's 2 x 0.5 uA = 1 uA meets the sink's 3 uA x m / 0.12 V at
    # m = 40 mV; an output conductance of 5 uS adds 5 uS x m, so that
    # 1 uA = m (25 uA/V + 5 uA/V) and m = 33.3 mV.
    assert flat_model().rest_of_m() == pytest.approx(0.040, rel=1e-5)
    assert flat_model(g_out=5e-6).rest_of_m() == pytest.approx(1e-6 / 30e-6, rel=1e-5)


def test_node_m_rests_high_where_the_mirror_outruns_the_sink():
    # 1 uA against a saturated sink of 0.5 uA: the output conductance of
    # 1 uS carries the other 0.5 uA at m = 0.5 V, which leaves the mirror
    # 0.7 V, above its 0.12 V of saturation.
    assert flat_model(i_sink=0.5e-6, g_out=1e-6).rest_of_m() == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("variation, name, expected", [
    ("detector +", "i_sink", 3e-6 * 1.2), ("detector -", "i_sink", 3e-6 * 0.8),
    ("arm +", "arm_offset", 0.034), ("arm -", "arm_offset", 0.014)])
def test_offsets_move_their_element(variation, name, expected):
    moved = transient.varied(flat_model(), variation, {"detector": 0.2, "arm": 0.010})
    assert getattr(moved, name) == pytest.approx(expected)


def test_an_arm_offset_past_zero_stops_at_zero():
    moved = transient.varied(flat_model(), "arm -", {"detector": 0.2, "arm": 0.030})
    assert moved.arm_offset == 0.0


@pytest.mark.parametrize("variation, offsets", [("detector +", None), ("gain +", {"detector": 0.1, "arm": 0.01})])
def test_offsets_missing_or_unknown_fail(variation, offsets):
    with pytest.raises(transient.TransientError):
        transient.varied(flat_model(), variation, offsets)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_same_in_either_order(order):
    results = list({"ss_0": {"undershoot_mv": 61.0}, "ff_85": {"undershoot_mv": 72.5},
                    "tt_27": {"undershoot_mv": 64.0}}.items())[::order]
    assert transient.worst(results, "undershoot_mv") == ("ff_85", 72.5)
    assert transient.worst(results, "undershoot_mv", greatest=False) == ("ss_0", 61.0)


@pytest.mark.parametrize("results", [{}, {"tt_27": {}}, {"tt_27": {"undershoot_mv": math.nan}}])
def test_worst_of_missing_figures_fails(results):
    with pytest.raises(transient.TransientError):
        transient.worst(results, "undershoot_mv")


# ---------------------------------------------------------------------------
#  Hand calculations
# ---------------------------------------------------------------------------

def test_ramp_charge_matches_a_hand_calculation():
    # A pass device fixed at its 20 uA and an idle amplifier leave the load
    # ramp to CL and to Cc in series with the gate node: over the first 10 ns
    # the load grows by 99 uA and draws 0.5 x 99 uA x 10 ns = 0.495 pC from
    # 10 pF + 1 pF x 0.1 pF / 1.1 pF = 10.091 pF, so VOUT falls 49.06 mV.
    model = flat_model(pass_id=lambda vsg, vsd: 20e-6)
    t, vout, _, _ = transient.simulate(model, transient.load_step(), stop=transient.STEP_START + 10e-9)
    assert (model.vout - vout[-1]) * 1e3 == pytest.approx(49.06, rel=0.02)


def test_settle_terms_against_a_hand_calculation():
    model = flat_model(i_amp=4e-6, cc=1.6e-12, c_gate=0.1e-12)
    terms = transient.settle_terms(model, 0.2e-6, 0.45, 2e6)
    # (0.1 + 1.6) pF x 0.45 V / 4 uA = 0.191 us; 0.98 x 0.9 V x 1.6 pF / 4 uA
    # = 0.353 us; ln 50 / (2 pi 2 MHz) = 0.311 us
    assert terms["pre_slew_us"] == pytest.approx(0.19125, rel=1e-6)
    assert terms["slew_us"] == pytest.approx(0.3528, rel=1e-6)
    assert terms["linear_us"] == pytest.approx(0.31130, rel=1e-4)
    assert terms["settle_us"] == pytest.approx(0.2 + 0.19125 + 0.3528 + 0.31130, rel=1e-4)


@pytest.mark.parametrize("name", ["t_bias", "gate_threshold", "ugf_hz"])
def test_settle_inputs_must_be_positive(name):
    inputs = {"t_bias": 0.2e-6, "gate_threshold": 0.45, "ugf_hz": 2e6, name: -1.0}
    with pytest.raises(transient.TransientError, match=name):
        transient.settle_terms(flat_model(), **inputs)


def test_a_release_that_never_recovers_fails():
    # A pass device that keeps 0.5 mA whatever its gate holds VOUT above its
    # band after the release.
    model = flat_model(pass_id=lambda vsg, vsd: 0.5e-3 if vsd > 0.05 else 0.0, gma=1e-5, i_amp=4e-6)
    with pytest.raises(transient.TransientError):
        transient.step_figures(model)


# ---------------------------------------------------------------------------
#  Model against a second simulation
# ---------------------------------------------------------------------------

# Each edge runs from its own operating point at the maximum step of the
# load_step bench, 0.2 ns for the rise and 4 ns for the release.
STEP_DECK = """ldo load {edge} at {corner}, {vdd} V, against the transient model
{models}
.temp {temp}
.include {netlist}
VDD vdd 0 {vdd}
VREF vref 0 0.6
X1 vdd 0 vdd vref vout vout ldo
IL vout 0 pwl(0 {start} 0.5u {start} 0.6u {end})
.nodeset v(vout)=0.9 v(x1.gate)={gate} v(x1.pbias)={pbias}
.option method=gear
.control
tran 1n {stop} 0 {max_step}
meas tran v0 find v(vout) at=0.49u
meas tran vmin min v(vout) from=0.5u to={stop}
meas tran vmax max v(vout) from=0.5u to={stop}
let undershoot = (v0 - vmin) * 1e3
let overshoot = (vmax - v0) * 1e3
print undershoot overshoot
.endc
.end
"""
EDGES = {"undershoot": ("rise", "10u", "1m", "1.5u", "0.2n"), "overshoot": ("release", "1m", "10u", "4.5u", "4n")}


@pytest.fixture(scope="module")
def modelled():
    path = SIZES / "ldo_transient.json"
    if not path.is_file():
        pytest.fail("build/sizes/ldo_transient.json is missing: run make transient first")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", ["tt_27", "ss_0"])
def test_model_step_against_the_netlist(modelled, tmp_path, corner):
    vdd = 1.08
    simulated = {}
    for figure, (edge, start, end, stop, max_step) in EDGES.items():
        deck = STEP_DECK.format(edge=edge, corner=corner, vdd=vdd, models="\n".join(kit.model_lines(corner)),
                                temp=kit.corner(corner).temp, netlist=ROOT / "build" / "xschem" / "ldo.spice",
                                gate=vdd - 0.45, pbias=vdd - 0.45, start=start, end=end, stop=stop, max_step=max_step)
        simulated[figure] = spice.run(deck, tmp_path / edge, [figure], steps=200000)[figure]
    predicted = next(row for row in modelled["steps"]
                     if row["corner"] == corner and row["vdd"] == vdd and row["variation"] == "nominal")
    # At the commit that ran each edge at its bench step, the model gave
    # 49.3 mV and 152.4 mV at tt_27 against the schematic's 51.7 mV and
    # 160.3 mV, and 48.3 mV and 156.9 mV at ss_0 against 50.6 mV and 164.7 mV.
    assert simulated["undershoot"] == pytest.approx(predicted["undershoot_mv"], rel=0.15)
    assert simulated["overshoot"] == pytest.approx(predicted["overshoot_mv"], rel=0.15)


@pytest.mark.parametrize("corner", ["tt_27", "ss_0"])
def test_model_settle_against_the_enable_bench(modelled, tmp_path, corner):
    from benches import ldo_benches as bench
    from test_ldo_transient import bench_text, deck
    vdd = 1.08
    spice.simulate(deck(bench_text("enable"), corner, vdd=vdd), tmp_path / "enable", 40000)
    simulated = bench.enable_figures(*bench.read_wave(tmp_path / "enable" / bench.WAVE_FILE))["settle_us"]
    predicted = next(row for row in modelled["settle"] if row["corner"] == corner and row["vdd"] == vdd)
    assert simulated == pytest.approx(predicted["settle_us"], rel=0.25)
