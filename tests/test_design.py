# ===========================================================================
#  test_design.py         Design file checks
# ===========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from nahwake import design

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "designs" / "ldo.toml"


def variant(tmp_path, old, new):
    text = GOOD.read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / "ldo.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def test_good_design_reads():
    read = design.read(GOOD)
    assert read["supply"]["vdd_min"] == 1.08
    assert read["supply"]["vdd_max"] == 1.32
    assert read["bias"]["ratio"] == 4
    assert read["corners"] == ["tt_27", "ss_0", "ss_85", "ff_0", "ff_85"]


@pytest.mark.parametrize("old, new, message", [
    (r"^vdd_max.*$", "", "missing key supply.vdd_max"),
    (r"^branch_ua.*$", "", "missing key bias.branch_ua"),
    (r"^kit .*$", 'kit = "nokit"', "nokit"),
    (r"^kit .*$", "", "missing key kit"),
    (r"^vdd_min .*$", "vdd_min = 1.40", "reversed"),
    (r"^iload_min .*$", "iload_min = 2e-3", "load range is reversed"),
    (r"^gm_id_13 .*$", "gm_id_13 = 30.0", "outside"),
    (r"^gm_id_13 .*$", 'gm_id_13 = "nine"', "must be a number"),
    (r"^corners .*$", 'corners = ["tt_27", "sf_27"]', "not one of the locked corners"),
    (r"^\[supply\]$", "[supply", "not valid TOML"),
    (r"^fingers_min .*$", "fingers_min    = 50", "reversed range"),
    (r"^tail_units .*$", "tail_units          = 7.5", "whole number"),
    (r"^gain_floor .*$", "", "missing key amplifier.gain_floor"),
    (r"^rz_kohm .*$", "rz_kohm        = 500.0", "outside"),
])
def test_bad_design_fails(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.read(variant(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    (r"^vdd_max.*$", ""),
    (r"^vdd_min .*$", "vdd_min = 1.40"),
    (r"^kit .*$", 'kit = "nokit"'),
])
def test_bad_design_writes_nothing(tmp_path, old, new):
    out = tmp_path / "sizes"
    done = subprocess.run([sys.executable, "-m", "nahwake.bias", str(variant(tmp_path, old, new)),
                           str(tmp_path / "tables"), str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "bias:" in done.stderr
    assert not out.exists()
