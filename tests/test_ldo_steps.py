# ===========================================================================
#  test_ldo_steps.py      Transient benches confirmed at half their step
# ===========================================================================

import re

import pytest
from test_ldo_transient import bench_text, deck

from benches import ldo_benches as bench
from nahwake import spice

STEPS = 400000

# The load step at the crossing that its row watches, enable where it
# settles slowest and mode_change where VOUT strays most in retention
CASES = [("load_step", "ss_85", 1.08), ("enable", "ss_0", 1.08), ("mode_change", "ff_85", 1.32)]

TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+0\s+)(\S+)\s*$")


def halved(text):
    """The deck with the maximum step of every tran line halved."""
    lines, count = [], 0
    for line in text.splitlines():
        match = TRAN.match(line.strip())
        if match:
            line = f"{match.group(1)}{float(match.group(2)) / 2:g}"
            count += 1
        lines.append(line)
    if not count:
        raise AssertionError("the deck has no tran line with a maximum step")
    return "\n".join(lines) + "\n"


def test_halved_halves_every_tran_line():
    text = "title\n.control\ntran 1e-09 1e-06 0 2e-10\nreset\ntran 1e-09 4e-06 0 4e-09\n.endc\n"
    assert halved(text).splitlines()[2:5] == ["tran 1e-09 1e-06 0 1e-10", "reset", "tran 1e-09 4e-06 0 2e-09"]
    with pytest.raises(AssertionError):
        halved("title\n.control\nop\n.endc\n")


@pytest.mark.parametrize("name, corner, vdd", CASES)
def test_half_step_confirms_every_figure(tmp_path, name, corner, vdd):
    text = bench_text(name)
    figures = {}
    for label, body in (("step", text), ("half", halved(text))):
        spice.simulate(deck(body, corner, vdd=vdd), tmp_path / label, STEPS)
        figures[label] = bench.transient_figures(name, tmp_path / label)
    print(f"{name} {corner} {vdd} V on the schematic: "
          + ", ".join(f"{key} {value:.5g} / {figures['half'][key]:.5g}" for key, value in figures["step"].items()))
    assert bench.unconfirmed(figures["step"], figures["half"]) == []
