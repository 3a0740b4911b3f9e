# ===========================================================================
#  test_bias_sim.py       Sizing predictions against the cgm_bias netlist
# ===========================================================================
# A second simulation of the generated schematic at tt_27 and 1.2 V: the
# branch current and gm13 that the sizing predicts from the tables, the
# zero-current state with EN low, and a start from EN.

import json
from pathlib import Path

import pytest

from nahwake import kit, spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "cgm_bias.spice"
REPORT = ROOT / "build" / "sizes" / "cgm_bias_report.json"

DECK = """* cgm_bias at tt_27 from the generated netlist
{models}
.temp 27
.include {netlist}
VDD vdd 0 1.2
VEN en 0 pulse(0 1.2 0.5u 10n 10n 3.5u 10u)
VM vdd vddx 0
X1 vddx 0 en nbias pbias cgm_bias
.save v(nbias) i(vm) @n.x1.xm13.nsg13_lv_nmos[ids] @n.x1.xm13.nsg13_lv_nmos[gm] {m15}
.control
tran 5n 6u
meas tran vn_on find v(nbias) at=3.9u
meas tran idd_on find i(vm) at=3.9u
meas tran i13 find @n.x1.xm13.nsg13_lv_nmos[ids] at=3.9u
meas tran gm13 find @n.x1.xm13.nsg13_lv_nmos[gm] at=3.9u
{m15_meas}
let vn_95 = 0.95 * vn_on
meas tran t_up when v(nbias)=vn_95 rise=1
let t_start = t_up - 0.5u
meas tran idd_off find i(vm) at=5.9u
print t_start
.endc
.end
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    for path in (NETLIST, REPORT):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make schematics first")
    report = json.loads(REPORT.read_text())
    units = [f"xm15{chr(ord('a') + index)}" for index in range(report["ratio"])]
    deck = DECK.format(models="\n".join(kit.model_lines("tt_27")), netlist=NETLIST,
                       m15=" ".join(f"@n.x1.{unit}.nsg13_lv_nmos[ids]" for unit in units),
                       m15_meas="\n".join(f"meas tran i15_{index} find @n.x1.{unit}.nsg13_lv_nmos[ids] at=3.9u"
                                          for index, unit in enumerate(units)))
    names = ["vn_on", "idd_on", "i13", "gm13", "t_start", "idd_off"] + [f"i15_{index}" for index in range(len(units))]
    values = spice.run(deck, tmp_path_factory.mktemp("cgm_bias_tt"), names, steps=20000)
    values["i15"] = sum(values[f"i15_{index}"] for index in range(len(units)))
    return values, report


def test_branch_current_matches_prediction(measured):
    values, report = measured
    assert values["i15"] == pytest.approx(report["branch_drawn_ua"] * 1e-6, rel=0.03)


def test_vgs13_matches_prediction(measured):
    # The tables carry the finger width, so the narrow M13 finger's higher
    # threshold is in the prediction.
    values, report = measured
    assert values["vn_on"] == pytest.approx(report["vgs13_drawn_v"], abs=5e-3)


def test_gm13_matches_prediction(measured):
    values, report = measured
    assert values["gm13"] == pytest.approx(report["gm13_table_us"] * 1e-6, rel=0.05)


def test_supply_current_is_two_branches_and_residual(measured):
    values, report = measured
    expected = values["i13"] + values["i15"] + report["startup_residual_tt_ua"] * 1e-6
    assert values["idd_on"] == pytest.approx(expected, rel=0.03)


def test_en_low_forces_zero_current(measured):
    values, _ = measured
    assert abs(values["idd_off"]) < 20e-9


def test_starts_within_half_a_microsecond(measured):
    values, _ = measured
    assert 0 < values["t_start"] < 0.5e-6
