# ===========================================================================
#  test_bias_bench.py     Bias testbench, replica gm13 and drift figure
# ===========================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from benches import bias as bench
from nahwake import kit, spice, xschem

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "build" / "benches" / "bias.spice"
NETLIST = ROOT / "build" / "xschem" / "cgm_bias.spice"
REPORT = ROOT / "build" / "sizes" / "cgm_bias_report.json"

SCHEMATIC_GM13 = ["let gm13_schematic_us = @n.x1.xm13.nsg13_lv_nmos[gm] * 1e6", "print gm13_schematic_us"]


def schematic_deck(text):
    """The bench deck at tt_27 on the schematic netlist, as signoff builds it."""
    lines = text.splitlines()
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".subckt cgm_bias "):
            inside = True
        if not inside:
            body.append(line)
            if word == "op":
                body += SCHEMATIC_GM13
        if inside and word.startswith(".ends"):
            inside = False
    if inside or "op" not in [line.strip() for line in body]:
        raise AssertionError("bench deck has no closed cgm_bias copy or no op")
    return "\n".join([lines[0], *kit.model_lines("tt_27"), ".temp 27", ".param vdd=1.2",
                      f".include {NETLIST}", *body]) + "\n"


def drift_command(folder):
    return subprocess.run([sys.executable, "-m", "benches.bias", "drift", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for path in (DECK, NETLIST, REPORT):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make schematics benches first")
    folder = tmp_path_factory.mktemp("bias_tt")
    values = spice.run(schematic_deck(DECK.read_text()), folder, ["gm13_us", "gm13_schematic_us"], steps=100)
    temps, gms = bench.read_sweep(folder / bench.SWEEP_FILE)
    return folder, values, dict(zip(temps, gms)), json.loads(REPORT.read_text())


# ---------------------------------------------------------------------------
#  Bench at tt_27 on the schematic
# ---------------------------------------------------------------------------

def test_gm13_matches_sizing_prediction(run):
    _, values, _, report = run
    assert values["gm13_us"] == pytest.approx(report["gm13_table_us"], rel=0.05)


def test_replica_matches_schematic_gm13(run):
    _, values, _, _ = run
    assert values["gm13_us"] == pytest.approx(values["gm13_schematic_us"], rel=0.01)


def test_sweep_at_27_matches_operating_point(run):
    _, values, sweep, _ = run
    assert sweep[27.0] * 1e6 == pytest.approx(values["gm13_us"], rel=1e-3)


def test_drift_matches_hand_calculation(run):
    folder, _, sweep, _ = run
    steps = [later - earlier for earlier, later in zip(list(sweep.values()), list(sweep.values())[1:])]
    assert all(step < 0 for step in steps) or all(step > 0 for step in steps), "gm13 is not monotonic in T"

    # Monotonic, so the largest deviation is at 0 C or at 85 C
    hand = max(abs(sweep[0.0] - sweep[27.0]), abs(sweep[85.0] - sweep[27.0])) / sweep[27.0] * 100.0
    done = drift_command(folder)
    assert done.returncode == 0, done.stderr
    printed = spice.parse_measures(done.stdout, ["gm13_drift_pct"])["gm13_drift_pct"]
    assert printed == pytest.approx(hand, rel=1e-5)


# ---------------------------------------------------------------------------
#  Drift figure
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gms, expected", [
    ([1.10, 1.00, 0.97], 10.0),      # worst at 0 C
    ([0.97, 1.00, 1.10], 10.0),      # worst at 85 C
    ([0.90, 1.00, 1.04], 10.0),
    ([1.04, 1.00, 0.90], 10.0),
])
def test_drift_picks_the_largest_deviation_in_both_orders(gms, expected):
    assert bench.drift_pct([0.0, 27.0, 85.0], gms) == pytest.approx(expected, rel=1e-9)


def test_drift_finds_an_inner_peak():
    assert bench.drift_pct([0.0, 27.0, 50.0, 85.0], [1.01, 1.00, 1.08, 1.02]) == pytest.approx(8.0, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("bias_sweep_to84.txt", "not 0 C to 85 C"),
    ("bias_sweep_no27.txt", "no point at 27 C"),
    ("bias_sweep_garbled.txt", "expected a temperature and a gm"),
    ("bias_sweep_nan.txt", "not a positive number"),
])
def test_bad_sweep_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.drift_pct(*bench.read_sweep(CASES / case))


def test_missing_sweep_fails_and_prints_no_figure(tmp_path):
    done = drift_command(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "gm13_drift_pct" not in done.stdout


def test_missing_gm13_line_fails():
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.parse_measures("gm13_drift_pct = 4.1\n", ["gm13_us"])


# ---------------------------------------------------------------------------
#  Testbench schematic and netlist
# ---------------------------------------------------------------------------

def test_replica_takes_the_size_of_m13():
    sizes = json.loads((CASES / "cgm_bias_sizes.json").read_text())
    text = bench.schematic(sizes)
    assert "name=REP w=2u l=4u ng=1 m=1 model=sg13_lv_nmos" in text
    assert text.splitlines()[1].endswith("generated by python3 -m benches.bias from the sizes file, do not edit")


def test_sizes_without_m13_fail():
    sizes = json.loads((CASES / "cgm_bias_sizes.json").read_text())
    sizes["devices"] = [device for device in sizes["devices"] if device["name"] != "M13"]
    with pytest.raises(bench.BenchError, match="no single NMOS M13"):
        bench.schematic(sizes)


def test_bench_netlist_is_a_top_level():
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    assert "X1 vdd 0 vdd nbias pbias cgm_bias" in lines
    assert not any(line.lower().startswith(".subckt bias") for line in lines)
    assert lines[-1] == ".end"


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="IS MISSING"):
        xschem.netlist(CASES / "bench_missing_symbol.sch", tmp_path / "out", tmp_path / "home", subcircuit=False)
