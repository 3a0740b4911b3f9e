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
                    i_sink=2e-6, t_detector=100e-9, c_switch=20e-15, v_on=0.45, v_span=0.3, i_boost=0.0,
                    arm_offset=0.024, t_arm=50e-9, pass_id=lambda vsg, vsd: 20e-6 * min(max(vsg / 0.5, 0.0), 2.0))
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


def test_pass_current_must_be_a_function():
    with pytest.raises(transient.TransientError, match="pass_id"):
        flat_model(pass_id=20e-6)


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

STEP_DECK = """ldo load step at {corner}, {vdd} V, against the transient model
{models}
.temp {temp}
.include {netlist}
VDD vdd 0 {vdd}
VREF vref 0 0.6
X1 vdd 0 vdd vref vout vout ldo
IL vout 0 pwl(0 10u 1u 10u 1.1u 1m 5u 1m 5.1u 10u)
.nodeset v(vout)=0.9 v(x1.gate)={gate} v(x1.pbias)={pbias}
.option method=gear
.control
tran 1n 9u
meas tran v0 find v(vout) at=0.99u
meas tran vmin min v(vout) from=1u to=4.9u
meas tran vmax max v(vout) from=5u to=8.9u
let undershoot = (v0 - vmin) * 1e3
let overshoot = (vmax - v0) * 1e3
print undershoot overshoot
.endc
.end
"""


@pytest.fixture(scope="module")
def modelled():
    path = SIZES / "ldo_transient.json"
    if not path.is_file():
        pytest.fail("build/sizes/ldo_transient.json is missing: run make transient first")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", ["tt_27", "ss_0"])
def test_model_step_against_the_netlist(modelled, tmp_path, corner):
    vdd = 1.08
    deck = STEP_DECK.format(corner=corner, vdd=vdd, models="\n".join(kit.model_lines(corner)),
                            temp=kit.corner(corner).temp, netlist=ROOT / "build" / "xschem" / "ldo.spice",
                            gate=vdd - 0.45, pbias=vdd - 0.45)
    simulated = spice.run(deck, tmp_path / "step", ["undershoot", "overshoot"], steps=200000)
    predicted = next(row for row in modelled["steps"]
                     if row["corner"] == corner and row["vdd"] == vdd and row["variation"] == "nominal")
    assert simulated["undershoot"] == pytest.approx(predicted["undershoot_mv"], rel=0.3)
    assert simulated["overshoot"] == pytest.approx(predicted["overshoot_mv"], rel=0.25)


@pytest.mark.parametrize("corner", ["tt_27", "ss_0"])
def test_model_settle_against_the_enable_bench(modelled, tmp_path, corner):
    from benches import ldo_benches as bench
    from test_ldo_transient import bench_text, deck
    vdd = 1.08
    spice.simulate(deck(bench_text("enable"), corner, vdd=vdd), tmp_path / "enable", 40000)
    simulated = bench.enable_figures(*bench.read_wave(tmp_path / "enable" / bench.WAVE_FILE))["settle_us"]
    predicted = next(row for row in modelled["settle"] if row["corner"] == corner and row["vdd"] == vdd)
    assert simulated == pytest.approx(predicted["settle_us"], rel=0.25)
