# ===========================================================================
#  test_sram.py           8T bitcell, array and SRAM rail model
# ===========================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nahwake import bitcell, spice, sram, xschem
from nahwake.sram import SramError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("xschem") is None,
                                   reason="ngspice and xschem are needed")


def devices():
    return {device["name"]: device for device in bitcell.cell_sizes()["devices"]}


# ---------------------------------------------------------------------------
#  Bitcell and array
# ---------------------------------------------------------------------------

def test_cell_is_a_well_formed_sizes_file():
    sizes = xschem.check_sizes(bitcell.cell_sizes())
    assert sizes["ports"] == ["VDDC", "VSS", "WWL", "WBL", "WBLB", "RWL", "RBL"]
    assert len(sizes["devices"]) == 8


def test_cell_ratio_and_pull_up_ratio():
    cell = devices()
    assert cell["MPDL"]["w"] / cell["MAXL"]["w"] > 1.0
    assert cell["MAXL"]["w"] / cell["MPUL"]["w"] > 1.0
    assert cell["MPDL"]["w"] == cell["MPDR"]["w"] and cell["MAXL"]["w"] == cell["MAXR"]["w"]


def test_cell_devices_are_rule_sized_below_the_tables():
    for device in devices().values():
        assert bitcell.MIN_W_UM <= device["w"] / device["ng"] < 0.5
        assert device["l"] == bitcell.MIN_L_UM


def test_read_port_is_gated_by_qb_and_rwl():
    cell = devices()
    assert cell["MRD"]["pins"] == {"d": "rmid", "g": "QB", "s": "VSS", "b": "VSS"}
    assert cell["MRA"]["pins"] == {"d": "RBL", "g": "RWL", "s": "rmid", "b": "VSS"}


def test_array_repeats_the_cell_without_m():
    sizes = xschem.check_sizes(bitcell.array_sizes())
    cells = [device for device in sizes["devices"] if device["kind"] == "cell"]
    assert len(cells) == 256 and len(sizes["devices"]) == 256
    assert all("m" not in device for device in cells)
    assert len(sizes["ports"]) == 2 + 5 * 16
    pins = {(device["pins"]["WWL"], device["pins"]["WBL"]) for device in cells}
    assert len(pins) == 256


@needs_ngspice
def test_array_netlist_holds_every_cell(tmp_path):
    sizes = tmp_path / "sizes"
    sizes.mkdir()
    bitcell.main([str(sizes)])
    paths = xschem.write([sizes / "bitcell8t.json", sizes / "sram8t_array.json"],
                         tmp_path / "xschem", tmp_path / "xschem", tmp_path / "home")
    text = paths[-1].read_text()
    blocks = xschem.check_netlist(text, "sram8t_array")
    assert len(blocks["sram8t_array"]["lines"]) == 256
    assert " m=" not in " ".join(" ".join(words) for words in blocks["sram8t_array"]["lines"])


# ---------------------------------------------------------------------------
#  Rail capacitance against the hand sum
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def array_netlist(tmp_path_factory):
    if shutil.which("ngspice") is None or shutil.which("xschem") is None:
        pytest.skip("ngspice and xschem are needed")
    folder = tmp_path_factory.mktemp("array")
    sizes = folder / "sizes"
    sizes.mkdir()
    bitcell.main([str(sizes)])
    return xschem.write([sizes / "bitcell8t.json", sizes / "sram8t_array.json"],
                        folder / "xschem", folder / "xschem", folder / "home")[-1]


def test_rail_capacitance_meets_the_hand_sum_at_tt_27(array_netlist, tmp_path):
    measured = spice.run(sram.ac_deck("tt_27", array_netlist), tmp_path / "ac",
                         ["crail_f", "istandby_0p9_a", "istandby_0p675_a"], sram.AC_STEPS)
    values = sram._cell_values("tt_27", array_netlist, tmp_path / "cell")
    hand, per_device = sram.hand_capacitance(values)
    assert abs(sram.check_hand(measured["crail_f"], hand)) < 0.30
    assert 0.2e-12 < measured["crail_f"] < 5e-12
    assert set(per_device) == set(devices())
    assert 0 < measured["istandby_0p675_a"] < measured["istandby_0p9_a"]
    static = sram.read_static(tmp_path / "ac" / sram.STATIC_FILE)
    sram.check_static(static, measured, "ac")


@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_hand_check_just_inside_and_past_each_limit(ratio, passes):
    if passes:
        assert sram.check_hand(ratio * 1e-12, 1e-12) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(SramError, match="differs from the hand sum"):
            sram.check_hand(ratio * 1e-12, 1e-12)


@pytest.mark.parametrize("crail, hand", [(math.nan, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12)])
def test_hand_check_refuses_a_missing_figure(crail, hand):
    with pytest.raises(SramError, match="not a positive number"):
        sram.check_hand(crail, hand)


def test_hand_sum_refuses_a_missing_capacitance():
    values = {(device, name): 1e-16 for device in sram.HAND_TERMS for name in sram.OP_NAMES}
    total, _ = sram.hand_capacitance(values, cells=1)
    assert total == pytest.approx(1e-16 * sum(len(terms) for terms in sram.HAND_TERMS.values()))
    del values[("MRD", "cgg")]
    with pytest.raises(SramError, match="cgg of MRD"):
        sram.hand_capacitance(values)


# ---------------------------------------------------------------------------
#  Simulation outputs
# ---------------------------------------------------------------------------

def wake_rows(count=400):
    time_s = np.linspace(0.0, sram.WAKE_STOP_S, count)
    voltage = np.clip((time_s - sram.RAMP_START_S) / sram.RAMP_TIME_S, 0.0, 1.0) * sram.VDD_ACTIVE
    current = -(1e-12 * sram.VDD_ACTIVE / sram.RAMP_TIME_S) * ((time_s > sram.RAMP_START_S)
                                                              & (time_s < sram.RAMP_START_S + sram.RAMP_TIME_S))
    return time_s, voltage, current


def write_wake(path, rows, header="time v(vddc) i(vddc)"):
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wake_output_reads_back(tmp_path):
    time_s, voltage, current = sram.read_wake(write_wake(tmp_path / "wake.txt", wake_rows()))
    assert len(time_s) == 400 and voltage[-1] == pytest.approx(0.9)
    assert np.max(current) == pytest.approx(0.9e-6)


def test_missing_wake_output_fails(tmp_path):
    with pytest.raises(SramError, match="was not written"):
        sram.read_wake(tmp_path / "wake.txt")


def test_garbled_wake_output_fails():
    with pytest.raises(SramError, match="unparsed line"):
        sram.read_wake(CASES / "sram_wake_garbled.txt")


@pytest.mark.parametrize("change, message", [
    ("header", "has columns"), ("short", "has shape"), ("nan", "non-finite"), ("early", "short of"),
])
def test_broken_wake_output_fails(tmp_path, change, message):
    time_s, voltage, current = wake_rows()
    header = "time v(vddc) i(vddc)"
    if change == "header":
        header = "time v(vddc) i(vdd)"
    elif change == "short":
        time_s, voltage, current = time_s[:40], voltage[:40], current[:40]
    elif change == "nan":
        current = current.copy()
        current[100] = np.nan
    elif change == "early":
        time_s, voltage, current = time_s[:-50], voltage[:-50], current[:-50]
    with pytest.raises(SramError, match=message):
        sram.read_wake(write_wake(tmp_path / "wake.txt", (time_s, voltage, current), header))


def test_wake_table_keeps_the_static_floor():
    time_s, voltage, current = wake_rows()
    static = np.full(len(sram.table_points()), 2e-9)
    table = sram.wake_table(time_s, voltage, -current, 1e-12, static)
    assert [volts for volts, _ in table] == pytest.approx(list(sram.table_points()))
    assert all(amps == pytest.approx(2e-9) for _, amps in table)
    table = sram.wake_table(time_s, voltage, -current, 0.5e-12, static)
    assert table[10][1] == pytest.approx(0.45e-6)


def test_wake_table_refuses_a_falling_ramp():
    time_s, voltage, current = wake_rows()
    with pytest.raises(SramError, match="does not rise"):
        sram.wake_table(time_s, voltage[::-1].copy(), current, 1e-12, np.zeros(len(sram.table_points())))


def write_static(path, currents):
    points = sram.table_points()[::-1]
    lines = ["v-sweep istatic"] + [f"{volts:.9e} {amps:.9e}" for volts, amps in zip(points, currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_static_output_reads_back_in_rising_order(tmp_path):
    count = len(sram.table_points())
    static = sram.read_static(write_static(tmp_path / "static.txt", np.linspace(4e-9, 0.0, count)))
    assert static[0] == pytest.approx(0.0) and static[-1] == pytest.approx(4e-9)


def test_missing_static_output_fails(tmp_path):
    with pytest.raises(SramError, match="was not written"):
        sram.read_static(tmp_path / "static.txt")


def test_short_static_output_fails(tmp_path):
    with pytest.raises(SramError, match="shape"):
        sram.read_static(write_static(tmp_path / "static.txt", np.ones(10)))


def test_garbled_static_output_fails():
    with pytest.raises(SramError, match="unparsed line"):
        sram.read_static(CASES / "sram_static_garbled.txt")


@pytest.mark.parametrize("scale, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_static_sweep_against_the_operating_points(scale, passes):
    points = sram.table_points()
    static = np.where(np.isclose(points, 0.9), 4e-9 * scale, np.where(np.isclose(points, 0.675), 3e-9, 1e-9))
    measured = {"istandby_0p9_a": 4e-9, "istandby_0p675_a": 3e-9}
    if passes:
        sram.check_static(static, measured, "case")
    else:
        with pytest.raises(SramError, match="swept static current"):
            sram.check_static(static, measured, "case")


# ---------------------------------------------------------------------------
#  Worst corner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [(2e-9, 1e-9, "ff_0"), (1e-9, 2e-9, "ff_85")])
def test_worst_corner_in_both_orders(first, second, expected):
    figures = {"ff_0": {"istandby_0p9_a": first}, "ff_85": {"istandby_0p9_a": second}}
    assert sram.worst(figures, "istandby_0p9_a") == expected


def test_worst_corner_refuses_a_missing_value():
    with pytest.raises(SramError, match="no value"):
        sram.worst({"tt_27": {"crail_f": 1e-12}, "ss_0": {}}, "crail_f")
    with pytest.raises(SramError, match="no corners"):
        sram.worst({}, "crail_f")


# ---------------------------------------------------------------------------
#  Model file
# ---------------------------------------------------------------------------

FIGURES = {"crail_f": 0.674e-12, "istandby_0p9_a": 4.07e-9, "istandby_0p675_a": 3.07e-9,
           "iwake_peak_a": 12.8e-6, "iwake_peak_v": 0.443}


def table():
    return [(float(volts), 1e-9 + 3e-9 * volts / 0.9) for volts in sram.table_points()]


def test_model_reads_back_its_figures():
    text = sram.model_text("tt_27", FIGURES, table())
    assert sram.read_model(text) == pytest.approx(FIGURES)
    assert "generated by python3 -m nahwake.sram" in text.splitlines()[0]
    assert "never part of a signed-off cell" in text.splitlines()[1]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("= 4.070000e-09", "= 4.07e-9e"), "has no number"),
    (lambda text: "\n".join(line for line in text.splitlines() if "iwake_peak_a" not in line), "are missing"),
    (lambda text: text.replace("CRAIL VDDC VSS 6.740000e-13", "CRAIL VDDC VSS 6.7e-13"), "does not carry"),
    (lambda text: text.replace("BWAKE", "BLOAD"), "no current table"),
    (lambda text: text.replace(".ends\n", ""), "cut off"),
    (lambda text: text.replace(".subckt sram_rail", ".subckt rail"), "no subcircuit"),
])
def test_garbled_model_fails(change, message):
    with pytest.raises(SramError, match=message):
        sram.read_model(change(sram.model_text("tt_27", FIGURES, table())))


@needs_ngspice
def test_model_loads_in_ngspice_and_draws_its_table(tmp_path):
    (tmp_path / "sram_rail.spice").write_text(sram.model_text("tt_27", FIGURES, table()))
    deck = "\n".join(["sram_rail model read", f".include {tmp_path / 'sram_rail.spice'}",
                      "VDDC vddc 0 0.9", "XRAIL vddc 0 sram_rail",
                      ".control", "op", "let irail = -i(vddc)", "print irail", ".endc", ".end"]) + "\n"
    measured = spice.run(deck, tmp_path / "run", ["irail"], steps=5)
    assert measured["irail"] == pytest.approx(4e-9, rel=1e-4)


# ---------------------------------------------------------------------------
#  Write and half-selected hold of one cell
# ---------------------------------------------------------------------------

def cell_point(netlist, corner, folder, bit_line, start_q):
    """Storage nodes of one cell with WWL asserted, WBLB at 0.9 V and WBL at bit_line."""
    start_qb = sram.VDD_ACTIVE - start_q
    deck = "\n".join([f"bitcell8t write point at {corner}", *sram._head("", corner, netlist)[1:],
                      "VDDC vddc 0 0.9", "VWWL wwl 0 0.9", f"VWBL wbl 0 {bit_line:g}", "VWBLB wblb 0 0.9",
                      "XCELL vddc 0 wwl wbl wblb 0 vddc bitcell8t",
                      f".nodeset v(xcell.q)={start_q:g} v(xcell.qb)={start_qb:g}",
                      ".control", "op", "let q_v = v(xcell.q)", "let qb_v = v(xcell.qb)",
                      "print q_v", "print qb_v", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder, ["q_v", "qb_v"], steps=5)


@pytest.mark.parametrize("corner", ["tt_27", "ss_0", "ff_85"])
def test_cell_is_written_through_its_pull_up(array_netlist, tmp_path, corner):
    nodes = cell_point(array_netlist, corner, tmp_path / "write", bit_line=0.0, start_q=0.9)
    assert nodes["q_v"] < 0.1 and nodes["qb_v"] > 0.8


@pytest.mark.parametrize("corner", ["tt_27", "ss_0", "ff_85"])
def test_half_selected_cell_holds_its_bit(array_netlist, tmp_path, corner):
    nodes = cell_point(array_netlist, corner, tmp_path / "hold", bit_line=0.9, start_q=0.0)
    assert nodes["q_v"] < 0.3 and nodes["qb_v"] > 0.8
