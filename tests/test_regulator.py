# ===========================================================================
#  test_regulator.py      Regulator sizing, window and current budget
# ===========================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from nahwake import design, kit, regulator, spice
from test_design import variant

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "designs" / "ldo.toml"
SIZES = ROOT / "build" / "sizes"
NETLIST = ROOT / "build" / "xschem" / "ldo.spice"
SRAM_REPORT = ROOT / "build" / "sram" / "sram_rail_report.json"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes schematics first")
    return path


@pytest.fixture(scope="module")
def report():
    return json.loads(built(SIZES / "ldo_report.json").read_text())


@pytest.fixture(scope="module")
def sized():
    bias_report = json.loads(built(SIZES / "cgm_bias_report.json").read_text())
    chosen = design.read(GOOD)
    states = regulator.corner_states(chosen, ROOT / "build" / "tables", bias_report)
    amp = regulator.size_amplifier(chosen, states["tt_27"], bias_report)
    return chosen, states, amp


# ---------------------------------------------------------------------------
#  Pass-gate window
# ---------------------------------------------------------------------------

def test_window_of_a_too_narrow_pass_device_is_empty(sized):
    chosen, states, amp = sized
    narrow = dict(chosen, **{"pass": dict(chosen["pass"], fingers_min=4.0, fingers_max=4.0)})
    with pytest.raises(regulator.RegulatorError, match="window is empty.*heavy"):
        regulator.choose_pass(narrow, states, amp)


def test_window_of_a_too_wide_pass_device_is_empty(sized):
    chosen, states, amp = sized
    wide = dict(chosen, **{"pass": dict(chosen["pass"], l_min_um=0.13, l_max_um=0.13,
                                        fingers_min=60.0, fingers_max=60.0)})
    with pytest.raises(regulator.RegulatorError, match="window is empty.*(light|no load)"):
        regulator.choose_pass(wide, states, amp)


def test_chosen_pass_device_holds_the_window(report):
    for row in report["window"]:
        for key in regulator.WINDOW_KEYS:
            assert row[key] > 0, (row["corner"], row["vdd"], key)
        assert row["current_margin"] >= 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_is_the_same_in_either_order(order):
    rows = [{"corner": "ss_0", "heavy": 0.030}, {"corner": "ff_85", "heavy": 0.012},
            {"corner": "tt_27", "heavy": 0.050}][::order]
    assert regulator.worst_row(rows, "heavy")["corner"] == "ff_85"


@pytest.mark.parametrize("rows", [[], [{"corner": "ss_0"}], [{"corner": "ss_0", "heavy": math.nan}]])
def test_worst_row_of_missing_figures_fails(rows):
    with pytest.raises(regulator.RegulatorError):
        regulator.worst_row(rows, "heavy")


# ---------------------------------------------------------------------------
#  Amplifier
# ---------------------------------------------------------------------------

def test_amplifier_gain_at_every_corner_and_supply(report):
    assert len(report["ranges"]) == 2 * len(kit.CORNER_NAMES)
    for row in report["ranges"]:
        assert row["gma_roa"] >= 300, (row["corner"], row["vdd"])


def test_cascode_biases_hold_the_devices_under_the_cascodes(report):
    # The bias stacks put the sources and the NMOS mirror at their own
    # saturation voltage plus the margin at every corner.
    for row in report["ranges"]:
        for device in ("source", "mirror", "tail", "pair"):
            assert row["margins"][device] > 0, (row["corner"], row["vdd"], device)


def test_stack_gate_of_one_diode_equals_its_vgs(sized):
    _, states, amp = sized
    table = states["tt_27"].nmos
    gate = regulator.stack_gate(table, [amp.unit_tail], 0.5e-6)
    assert gate == pytest.approx(regulator.vgs_for(table, amp.unit_tail, 0.5e-6, None), abs=1e-4)


def test_stack_gate_rises_with_each_device(sized):
    _, states, amp = sized
    table = states["tt_27"].nmos
    one = regulator.stack_gate(table, [amp.rail_n, amp.replica_n], 0.5e-6)
    two = regulator.stack_gate(table, [amp.rail_n, amp.rail_n, amp.replica_n], 0.5e-6)
    assert two > one > regulator.stack_gate(table, [amp.replica_n], 0.5e-6)


# ---------------------------------------------------------------------------
#  Current budget against the netlist
# ---------------------------------------------------------------------------

DC_DECK = """ldo quiescent current at {corner}, {vdd} V
{models}
.temp {temp}
.include {netlist}
VDD vdd 0 {vdd}
VM vdd vddx 0
VREF vref 0 0.6
X1 vddx 0 vddx vref vout vout ldo
IL vout 0 {iload}
.nodeset v(vout)=0.9 v(x1.gate)={gate} v(x1.pbias)={pbias}
.control
op
let iq_ua = (i(vm) - {iload}) * 1e6
let vout_v = v(vout)
print iq_ua vout_v
.endc
.end
"""


def test_current_budget_matches_the_netlist_at_ff_85(report, tmp_path):
    corner, vdd = "ff_85", 1.32
    deck = DC_DECK.format(corner=corner, vdd=vdd, models="\n".join(kit.model_lines(corner)),
                          temp=kit.corner(corner).temp, netlist=built(NETLIST), iload=1e-3,
                          gate=vdd - 0.6, pbias=vdd - 0.35)
    measured = spice.run(deck, tmp_path / "dc", ["iq_ua", "vout_v"], steps=10)
    estimate = next(row for row in report["budget"] if row["corner"] == corner and row["vdd"] == vdd)
    assert measured["iq_ua"] == pytest.approx(estimate["total"], rel=0.05)
    assert measured["vout_v"] == pytest.approx(0.9, abs=0.027)


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def test_bad_design_writes_no_regulator_sizes(tmp_path):
    out = tmp_path / "sizes"
    done = subprocess.run([sys.executable, "-m", "nahwake.regulator",
                           str(variant(tmp_path, r"^fingers_min .*$", "fingers_min    = 50")),
                           str(ROOT / "build" / "tables"), str(built(SIZES / "cgm_bias_report.json")),
                           str(built(SRAM_REPORT)), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "regulator:" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("which", ["bias", "sram"])
def test_missing_report_fails(tmp_path, which):
    bias_path = tmp_path / "absent.json" if which == "bias" else built(SIZES / "cgm_bias_report.json")
    sram_path = tmp_path / "absent.json" if which == "sram" else built(SRAM_REPORT)
    done = subprocess.run([sys.executable, "-m", "nahwake.regulator", str(GOOD), str(ROOT / "build" / "tables"),
                           str(bias_path), str(sram_path), str(tmp_path / "sizes")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "regulator:" in done.stderr
    assert not (tmp_path / "sizes").exists()


@pytest.mark.parametrize("figures", [{}, {"crail_f": -1e-12, "istandby_0p9_a": 1e-9, "istandby_0p675_a": 1e-9},
                                     {"crail_f": "wide", "istandby_0p9_a": 1e-9, "istandby_0p675_a": 1e-9}])
def test_garbled_sram_figures_fail(figures):
    with pytest.raises(regulator.RegulatorError, match="SRAM rail report"):
        regulator.array_load({"figures": {"tt_27": figures}}, "tt_27", "active")


def test_array_cases_are_covered_by_the_chosen_cc(report):
    array_cases = [key for key in report["loop"] if key.endswith(" array")]
    assert len(array_cases) == 2 * 2 * len(kit.CORNER_NAMES)
    for key in array_cases:
        assert report["loop"][key]["pm_deg"] >= 50.0, key


# ---------------------------------------------------------------------------
#  Matched units
# ---------------------------------------------------------------------------

def test_split_keeps_fingers_where_they_divide():
    assert regulator.split(regulator.Mos(3.74, 1, 1.0), 8, 4) == regulator.Mos(3.74, 2, 1.0)
    assert regulator.split(regulator.Mos(4.1, 1, 1.0), 1, 2) == regulator.Mos(2.05, 1, 1.0)


def test_split_off_the_grid_fails():
    with pytest.raises(regulator.RegulatorError, match="5 nm grid"):
        regulator.split(regulator.Mos(1.83, 1, 2.0), 1, 4)


def test_amplifier_units_add_up_to_the_sized_devices(sized):
    chosen, states, amp = sized
    entries = json.loads(built(SIZES / "error_amp.json").read_text())["devices"]
    for side, size, fingers in (("M2A", amp.pair, amp.pair.ng), ("MN1B", amp.mirror_n, amp.mirror_n.ng),
                                ("MP1A", amp.unit_p, amp.unit_p.ng * amp.source_units)):
        units = [entry for entry in entries if entry.get("side") == side]
        assert len(units) == regulator.UNITS_A_SIDE[units[0]["role"]]
        assert sum(entry["w"] for entry in units) == pytest.approx(size.w * fingers, abs=1e-9)


# ---------------------------------------------------------------------------
#  Gate boost sizes
# ---------------------------------------------------------------------------
def boost_design(**changes):
    chosen = design.read(GOOD)
    chosen["boost"] = dict(chosen["boost"], **changes)
    return chosen


@pytest.mark.parametrize("ratio, width, fingers", [(16, 4.0, 4), (3, 3.0, 1), (5, 2.5, 2), (4, 4.0, 1)])
def test_replica_is_the_switch_times_its_ratio_in_fingers_of_at_most_4_um(ratio, width, fingers):
    replica = regulator.replica_size(boost_design(replica_ratio=ratio))
    assert (replica.w, replica.ng, replica.l) == (width, fingers, regulator.BOOST_SWITCH.l)
    assert replica.w * replica.ng == pytest.approx(ratio * regulator.BOOST_SWITCH.w)


def test_limit_is_its_units_in_fingers_twice_as_wide(sized):
    chosen, _, amp = sized
    limit = regulator.limit_size(boost_design(limit_units=30), amp)
    assert limit.ng == 15 and limit.l == amp.unit_tail.l
    assert limit.w * limit.ng == pytest.approx(30 * amp.unit_tail.w * amp.unit_tail.ng)


def test_degeneration_units_add_up_to_rs(tmp_path):
    unit = regulator.size_degeneration(boost_design(rs_kohm=15.0), tmp_path)
    total = regulator.DEGENERATION_UNITS * unit["ohm"]
    # One unit of 3.75 kOhm at 0.5 um wide is about 7 um of rppd (the
    # committed gate_boost sizes give 7.11 um).
    assert total == pytest.approx(15e3, rel=0.02)
    assert 6.0 < unit["l_um"] < 8.0


def test_degeneration_shorter_than_two_squares_fails(tmp_path):
    with pytest.raises(regulator.RegulatorError, match="two squares"):
        regulator.size_degeneration(boost_design(rs_kohm=1.0), tmp_path)
