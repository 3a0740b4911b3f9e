# ===========================================================================
#  test_sram_bench.py     Bench model of the SRAM rail for every corner
# ===========================================================================

import json
import shutil
from pathlib import Path

import pytest

from nahwake import spice, sram
from nahwake.sram import SramError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "sram"


def standby(scale):
    return [[float(volts), scale * (1e-11 + 1e-10 * volts)] for volts in sram.table_points()]


def report(first, second):
    """Rail report of two corners, each given as (crail_f, standby scale)."""
    figures, tables = {}, {}
    for corner, (capacitance, scale) in (("tt_27", first), ("ff_85", second)):
        figures[corner] = {"crail_f": capacitance, "istandby_0p9_a": scale * 1e-10,
                           "istandby_0p675_a": scale * 0.7e-10}
        tables[corner] = standby(scale)
    return {"figures": figures, "standby": tables}


# ---------------------------------------------------------------------------
#  Choice of corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, crail, table", [
    ((6.70e-13, 1.0), (6.75e-13, 40.0), 6.75e-13, 1.0),
    ((6.75e-13, 40.0), (6.70e-13, 1.0), 6.75e-13, 1.0),
    ((6.70e-13, 40.0), (6.75e-13, 1.0), 6.75e-13, 1.0),
])
def test_model_holds_the_largest_capacitance_and_the_least_standby(first, second, crail, table):
    capacitance, rows = sram.read_bench_model(sram.bench_model_text(report(first, second)))
    assert capacitance == pytest.approx(crail, rel=1e-6)
    assert [amps for _, amps in rows] == pytest.approx([amps for _, amps in standby(table)], rel=1e-6)


@pytest.mark.parametrize("larger, passes", [(1.0199, True), (1.0201, False)])
def test_capacitance_spread_just_inside_and_past_the_limit(larger, passes):
    rail = report((6.7e-13, 1.0), (6.7e-13 * larger, 2.0))
    if passes:
        sram.bench_choice(rail)
    else:
        with pytest.raises(SramError, match="varies by"):
            sram.bench_choice(rail)


@pytest.mark.parametrize("heaviest, passes", [(0.499e-6, True), (0.501e-6, False)])
def test_standby_current_just_inside_and_past_the_limit(heaviest, passes):
    rail = report((6.7e-13, 1.0), (6.7e-13, 2.0))
    rail["figures"]["ff_85"]["istandby_0p9_a"] = heaviest
    if passes:
        sram.bench_choice(rail)
    else:
        with pytest.raises(SramError, match="not below 500 nA"):
            sram.bench_choice(rail)


def test_least_standby_at_two_corners_fails():
    rail = report((6.7e-13, 1.0), (6.7e-13, 2.0))
    rail["figures"]["ff_85"]["istandby_0p675_a"] = 1e-12
    with pytest.raises(SramError, match="no one corner"):
        sram.bench_choice(rail)


# ---------------------------------------------------------------------------
#  Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(SramError, match="does not exist"):
        sram.write_bench_model(tmp_path)
    assert not (tmp_path / sram.BENCH_FILE).exists()


def test_garbled_report_fails(tmp_path):
    shutil.copy(CASES / "sram_rail_report_garbled.json", tmp_path / sram.REPORT_FILE)
    with pytest.raises(SramError, match="not JSON"):
        sram.write_bench_model(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda rail: rail.pop("standby"), "no standby table"),
    (lambda rail: rail["standby"]["tt_27"].pop(), "voltage points"),
    (lambda rail: rail["figures"]["ff_85"].pop("crail_f"), "no value of crail_f"),
    (lambda rail: rail["figures"]["tt_27"].update(crail_f="0.67p"), "no value of crail_f"),
])
def test_incomplete_report_fails(tmp_path, change, message):
    rail = report((6.7e-13, 1.0), (6.75e-13, 2.0))
    change(rail)
    (tmp_path / sram.REPORT_FILE).write_text(json.dumps(rail))
    with pytest.raises(SramError, match=message):
        sram.write_bench_model(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Bench element only", "Element"), "bench-only"),
    (lambda text: text.replace("BSTANDBY", "BWAKE"), "no capacitor CRAIL or standby table"),
    (lambda text: text.replace(".ends\n", ""), "no whole subcircuit"),
])
def test_garbled_bench_model_fails(change, message):
    with pytest.raises(SramError, match=message):
        sram.read_bench_model(change(sram.bench_model_text(report((6.7e-13, 1.0), (6.75e-13, 2.0)))))


# ---------------------------------------------------------------------------
#  Built model
# ---------------------------------------------------------------------------

def test_built_model_holds_the_largest_capacitance_of_the_report(tmp_path):
    path, source = BUILT / sram.BENCH_FILE, BUILT / sram.REPORT_FILE
    if not path.is_file() or not source.is_file():
        pytest.fail("build/sram holds no bench model or rail report: run make sram-rail first")
    figures = json.loads(source.read_text())["figures"]
    capacitance, _ = sram.read_bench_model(path.read_text(), path)
    assert capacitance == pytest.approx(max(entry["crail_f"] for entry in figures.values()), rel=1e-6)

    # The model parses in ngspice and draws the least standby current at 0.9 V
    deck = "\n".join(["sram_rail bench model read", f".include {path}", "VDDC vddc 0 0.9", "XRAIL vddc 0 sram_rail",
                      ".control", "op", "let irail = -i(vddc)", "print irail", ".endc", ".end"]) + "\n"
    measured = spice.run(deck, tmp_path / "run", ["irail"], steps=5)
    assert measured["irail"] == pytest.approx(min(entry["istandby_0p9_a"] for entry in figures.values()), rel=0.02)


# ---------------------------------------------------------------------------
#  Wake bench model
# ---------------------------------------------------------------------------

def corner_model(corner, capacitance, bump_volts, bump_amps):
    table = [(volts, 1e-11 + (bump_amps if abs(volts - bump_volts) < 1e-6 else 0.0)) for volts in sram.table_points()]
    figures = {"crail_f": capacitance, "istandby_0p9_a": 1e-10, "istandby_0p675_a": 7e-11,
               "iwake_peak_a": bump_amps, "iwake_peak_v": bump_volts}
    return sram.model_text(corner, figures, table)


@pytest.mark.parametrize("order", [("tt_27", "ss_0"), ("ss_0", "tt_27")])
def test_wake_model_holds_the_envelope_of_the_corners(order):
    texts = {"tt_27": corner_model("tt_27", 6.70e-13, 0.45, 2e-6), "ss_0": corner_model("ss_0", 6.75e-13, 0.625, 4e-6)}
    models = {corner: sram.read_wake_table(texts[corner], corner) for corner in order}
    largest, capacitance, envelope = sram.wake_envelope(models)
    assert (largest, capacitance) == ("ss_0", 6.75e-13)
    currents = dict(envelope)
    assert currents[0.45] == pytest.approx(2e-6 + 1e-11)
    assert currents[0.625] == pytest.approx(4e-6 + 1e-11)
    assert currents[0.9] == pytest.approx(1e-11)


def test_wake_model_without_corners_fails():
    with pytest.raises(SramError, match="no corner"):
        sram.wake_envelope({})


def test_wake_model_with_a_missing_corner_file_fails(tmp_path):
    rail = report((6.7e-13, 1.0), (6.75e-13, 2.0))
    (tmp_path / sram.REPORT_FILE).write_text(json.dumps(rail))
    sram.model_path(tmp_path, "tt_27").write_text(corner_model("tt_27", 6.7e-13, 0.45, 2e-6))
    with pytest.raises(SramError, match="ff_85.*does not exist"):
        sram.write_wake_bench_model(tmp_path)
    assert not (tmp_path / sram.WAKE_BENCH_FILE).exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.45, ", "0.44, "), "voltage points"),
    (lambda text: text.replace("0.9, 1", "0.9, x1"), "no number"),
    (lambda text: text.replace("BWAKE", "BSTANDBY"), "no current table BWAKE"),
])
def test_garbled_wake_table_fails(change, message):
    with pytest.raises(SramError, match=message):
        sram.read_wake_table(change(corner_model("tt_27", 6.7e-13, 0.45, 2e-6)))


def test_built_wake_model_carries_the_largest_wake_current():
    path, source = BUILT / sram.WAKE_BENCH_FILE, BUILT / sram.REPORT_FILE
    if not path.is_file() or not source.is_file():
        pytest.fail("build/sram holds no wake bench model or rail report: run make sram-rail first")
    figures = json.loads(source.read_text())["figures"]
    models = {corner: sram.read_wake_table(sram.model_path(BUILT, corner).read_text(), corner) for corner in figures}
    text = path.read_text()
    assert text.splitlines()[1].startswith("* Bench element only")
    assert text == sram.wake_bench_model_text(models)
