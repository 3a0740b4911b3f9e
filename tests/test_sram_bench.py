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
