# ===========================================================================
#  test_extracted.py      Loop prediction with the extracted wiring
# ===========================================================================

import json
import subprocess
from pathlib import Path

import pytest
from test_ldo_transient import deck

from nahwake import extracted, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
WIRING = CASES / "ldo_extracted_wiring.spice"
REPORT = ROOT / "build" / "sizes" / "ldo_report.json"
LAYOUT = ROOT / "build" / "gds" / "ldo.gds"
NETLIST = ROOT / "build" / "extracted" / "ldo.spice"
STB = ROOT / "build" / "benches" / "stb.spice"


# ---------------------------------------------------------------------------
#  Wiring sums
# ---------------------------------------------------------------------------
def test_wiring_sums_each_net_and_its_pieces():
    caps = extracted.wiring(WIRING.read_text())
    assert caps["gate"] == pytest.approx(16e-15)
    assert caps["tap"] == pytest.approx(20e-15)
    assert caps["VOUT"] == pytest.approx(101e-15)


def test_wiring_of_a_missing_net_fails():
    text = WIRING.read_text().replace("Cw3 tap VSS 0.02p\n", "")
    with pytest.raises(extracted.ExtractedError, match="tap"):
        extracted.wiring(text)


def test_garbled_or_missing_input_fails():
    with pytest.raises(extracted.ExtractedError, match="not a number"):
        extracted.wiring(WIRING.read_text().replace("0.02p", "0.02pico"))
    with pytest.raises(extracted.ExtractedError, match="cut short"):
        extracted.wiring(WIRING.read_text().replace("Cw4 VOUT__label4xn1 VSS 100f", "Cw4 VOUT__label4xn1 VSS"))
    with pytest.raises(extracted.ExtractedError, match="no subcircuit"):
        extracted.wiring(WIRING.read_text().replace(".subckt ldo", ".subckt ldo_old"))


def test_more_gate_wiring_lowers_the_margin():
    report = json.loads(REPORT.read_text())
    text = WIRING.read_text()
    low = extracted.prediction(report, text)
    high = extracted.prediction(report, text.replace("Cw0 gate__label1xn2 VSS 10f", "Cw0 gate__label1xn2 VSS 400f"))
    assert high["extracted"]["pm_deg"] < low["extracted"]["pm_deg"]
    assert low["schematic"] == high["schematic"]


def test_report_without_the_case_fails():
    report = json.loads(REPORT.read_text())
    del report["loop_params"][extracted.CASE]
    with pytest.raises(extracted.ExtractedError):
        extracted.prediction(report, WIRING.read_text())


# ---------------------------------------------------------------------------
#  Prediction against the extracted stb bench
# ---------------------------------------------------------------------------
# The extracted wiring moves the margin by about a degree, so the model
# is held to 3 degrees and the unity-gain frequency to 25%, which a doubled
# or dropped wiring term, Cc or CL would break.
PM_TOLERANCE = 3.0
UGF_TOLERANCE = 0.25


def test_model_with_extracted_wiring_matches_the_extracted_bench(tmp_path):
    for path in (REPORT, LAYOUT, STB):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes layouts benches first")
    run = subprocess.run(["signoff", "extract", "signoff/ldo.toml", "ldo"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = extracted.prediction(json.loads(REPORT.read_text()), NETLIST.read_text())
    measured = spice.run(deck(STB.read_text(), "tt_27", NETLIST, vdd=1.08, iload="10u"), tmp_path,
                         ["pm_deg", "ugf_hz"], 1000)
    model = figures["extracted"]
    print(extracted.text(figures), f"extracted stb: pm {measured['pm_deg']:.2f} deg, ugf {measured['ugf_hz']:.4g} Hz")
    assert measured["pm_deg"] == pytest.approx(model["pm_deg"], abs=PM_TOLERANCE)
    assert measured["ugf_hz"] == pytest.approx(model["ugf_hz"], rel=UGF_TOLERANCE)
