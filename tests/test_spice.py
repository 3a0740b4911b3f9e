# ===========================================================================
#  test_spice.py          ngspice runner checks
# ===========================================================================

import math
import re
from pathlib import Path

import pytest

from nahwake import spice
from nahwake.spice import Job, SpiceError, StepLimitError

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
#  Good decks
# ---------------------------------------------------------------------------

def test_divider_matches_hand_calculation(tmp_path):
    values = spice.run(deck("divider.cir"), tmp_path / "run", ["vout", "iin"], steps=1)
    assert math.isclose(values["vout"], 1.2 * 1e3 / (3e3 + 1e3), rel_tol=1e-6)
    assert math.isclose(values["iin"], 1.2 / 4e3, rel_tol=1e-6)


def test_dot_measure_is_read(tmp_path):
    # The top of the 5 us pulse charges the 1 us RC to 1 - exp(-5).
    values = spice.run(deck("rc_step.cir"), tmp_path / "run", ["vmax"], steps=10000)
    assert math.isclose(values["vmax"], 1 - math.exp(-5), rel_tol=2e-3)


def test_run_folder_holds_deck_and_spiceinit(tmp_path):
    folder = tmp_path / "run"
    spice.run(deck("divider.cir"), folder, ["vout"], steps=1)
    text = (folder / spice.DECK_FILE).read_text()
    assert "set num_threads=1" in text
    assert "stop after 2" in text
    assert (folder / ".spiceinit").is_file()


def test_run_folder_is_created_fresh(tmp_path):
    folder = tmp_path / "run"
    spice.run(deck("divider.cir"), folder, ["vout"], steps=1)
    (folder / "stale.txt").write_text("left from before\n")
    spice.run(deck("divider.cir"), folder, ["vout"], steps=1)
    assert not (folder / "stale.txt").exists()


def test_foreign_folder_is_not_cleared(tmp_path):
    folder = tmp_path / "other"
    folder.mkdir()
    (folder / "keep.txt").write_text("not a run folder\n")
    with pytest.raises(SpiceError, match="another origin"):
        spice.run(deck("divider.cir"), folder, ["vout"], steps=1)
    assert (folder / "keep.txt").exists()


# ---------------------------------------------------------------------------
#  Planted errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "unknown_subckt.cir",
    "missing_vector.cir",
    "bad_command.cir",
    "failed_meas.cir",
    "floating_node.cir",
])
def test_planted_error_fails(tmp_path, name):
    with pytest.raises(SpiceError):
        spice.run(deck(name), tmp_path / "run", [], steps=10000)


def test_failed_meas_fails_although_others_print(tmp_path):
    with pytest.raises(SpiceError, match="error lines"):
        spice.run(deck("failed_meas.cir"), tmp_path / "run", ["vmax"], steps=10000)


def test_two_threads_refused(tmp_path):
    with pytest.raises(SpiceError, match="thread"):
        spice.run(deck("two_threads.cir"), tmp_path / "run", [], steps=1)


# ---------------------------------------------------------------------------
#  Measurements
# ---------------------------------------------------------------------------

def test_missing_measurement_fails(tmp_path):
    with pytest.raises(SpiceError, match="vmissing"):
        spice.run(deck("divider.cir"), tmp_path / "run", ["vout", "vmissing"], steps=1)


def test_garbled_measurement_fails(tmp_path):
    with pytest.raises(SpiceError, match="no number"):
        spice.run(deck("garbled_measure.cir"), tmp_path / "run", ["vout"], steps=1)


@pytest.mark.parametrize("text, message", [
    ("vout = 1.0\nvout = 2.0\n", "2 times"),
    ("vout = nan\n", "no number"),
    ("vout = 1e999\n", "not finite"),
    ("vout =\n", "no number"),
    ("vout = 1.5k\n", "no number"),
])
def test_parse_measures_rejects(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse_measures(text, ["vout"])


def test_parse_measures_reads_meas_line():
    text = "vmax                =  9.933108e-01 at=  1.600100e-05\n"
    assert spice.parse_measures(text, ["VMAX"]) == {"VMAX": 0.9933108}


# ---------------------------------------------------------------------------
#  Step limit
# ---------------------------------------------------------------------------

def test_sweep_at_its_step_limit_passes(tmp_path):
    values = spice.run(deck("sweep11.cir"), tmp_path / "run", ["vend"], steps=11)
    assert math.isclose(values["vend"], 0.5, rel_tol=1e-9)


def test_sweep_past_its_step_limit_fails(tmp_path):
    with pytest.raises(StepLimitError):
        spice.run(deck("sweep11.cir"), tmp_path / "run", ["vend"], steps=10)


def test_transient_past_its_step_limit_fails(tmp_path):
    with pytest.raises(StepLimitError):
        spice.run(deck("rc_step.cir"), tmp_path / "run", ["vmax"], steps=50)


@pytest.mark.parametrize("steps", [0, -1, 2.5, None, True])
def test_step_limit_must_be_a_count(tmp_path, steps):
    with pytest.raises(SpiceError, match="step limit"):
        spice.run(deck("divider.cir"), tmp_path / "run", ["vout"], steps=steps)


# ---------------------------------------------------------------------------
#  Line classification
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Note: No compatibility mode selected!",
    "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op finished successfully",
    "Note: Simulation executed from .control section ",
    "gain_error = 1.0e-3",
])
def test_harmless_line(line):
    assert spice.error_lines(line) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 in 0 nothere",
    "ERROR: fatal error in ngspice, exit(1)",
    "frobnicate: no such command available in ngspice",
    "Warning from checkvalid: vector nothere is not available or has zero length.",
    " .meas tran tcross when v(out)=2 failed!",
    "Warning: singular matrix:  check node mid",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21",
    "tran simulation(s) aborted",
    "DC solution failed -",
    "Warning: Step size potentially too small.",
    "dc simulation interrupted",
])
def test_error_line(line):
    assert spice.error_lines(line) == [line.strip()]


def test_title_echo_is_not_an_error():
    text = "Circuit: timestep too small\n"
    assert spice.error_lines(text, title="timestep too small") == []
    assert spice.error_lines(text) != []


# ---------------------------------------------------------------------------
#  Parallel runs
# ---------------------------------------------------------------------------

def test_run_many_keeps_job_order(tmp_path):
    jobs = [Job(deck("divider.cir"), tmp_path / f"run{index}", ("vout",), 1) for index in range(3)]
    jobs.append(Job(deck("sweep11.cir"), tmp_path / "sweep", ("vend",), 11))
    results = spice.run_many(jobs, workers=2)
    assert [round(result.get("vout", result.get("vend")), 6) for result in results] == [0.3, 0.3, 0.3, 0.5]


def test_run_many_fails_on_one_bad_deck(tmp_path):
    jobs = [Job(deck("divider.cir"), tmp_path / "good", ("vout",), 1),
            Job(deck("unknown_subckt.cir"), tmp_path / "bad", (), 1)]
    with pytest.raises(SpiceError, match="1 of 2 runs failed"):
        spice.run_many(jobs, workers=2)


def test_run_many_refuses_shared_folder(tmp_path):
    jobs = [Job(deck("divider.cir"), tmp_path / "same", ("vout",), 1)] * 2
    with pytest.raises(SpiceError, match="share"):
        spice.run_many(jobs, workers=2)


def test_own_breakpoint_refused():
    text = "title\nv1 in 0 1\nr1 in 0 1k\n.control\nstop after 5\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="breakpoint"):
        spice.prepare_deck(text, 10)


def test_deck_without_control_gets_one():
    text = "title\nv1 in 0 1\nr1 in 0 1k\n.op\n.end\n"
    prepared = spice.prepare_deck(text, 10).splitlines()
    assert prepared[-5:] == [".control", "set num_threads=1", "stop after 11", ".endc", ".end"]


def test_harmless_patterns_of_one_run_only_pass_their_own_line():
    singular = re.compile(r"^\s*warning:\s+singular matrix:\s+check node \S+\s*$", re.IGNORECASE)
    text = "Warning: singular matrix:  check node x1.net_1\nError: no convergence\n"
    assert spice.error_lines(text, harmless=(singular,)) == ["Error: no convergence"]
    assert spice.error_lines(text) == ["Warning: singular matrix:  check node x1.net_1", "Error: no convergence"]
