# ===========================================================================
#  test_ldo_benches.py    Regulator benches, Tian probe and pole fit
# ===========================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from test_ldo_transient import deck

from benches import ldo_benches as bench
from nahwake import kit, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "build" / "benches"
NETLIST = ROOT / "build" / "xschem" / "ldo.spice"
REPORT = ROOT / "build" / "sizes" / "ldo_report.json"

# The tool's cases sit at the supply ends, so the deck runs at 1.08 V.
VDD = 1.08
ILOAD = "10u"
CASE = "tt_27 1.08 V active 10 uA"
STEPS = 1000


def schematic_deck(text, vdd=VDD, iload=ILOAD):
    """A bench deck at tt_27 on the regulator's schematic netlist, its own cell copies dropped."""
    return deck(text, "tt_27", vdd=vdd, iload=iload)


def fit_command(folder):
    return subprocess.run([sys.executable, "-m", "benches.ldo_benches", "fit", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def two_poles_one_zero(freqs, gain, poles, zero):
    s = 2j * math.pi * numpy.asarray(freqs)
    return gain * (1 + s / (2 * math.pi * zero)) / ((1 + s / (2 * math.pi * poles[0])) * (1 + s / (2 * math.pi * poles[1])))


# ---------------------------------------------------------------------------
#  Bench at tt_27 on the schematic, against the sizing tool
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for path in (BENCHES / "stb.spice", BENCHES / "psrr.spice", NETLIST, REPORT):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes schematics benches first")
    folder = tmp_path_factory.mktemp("stb_tt")
    stb = spice.run(schematic_deck((BENCHES / "stb.spice").read_text()), folder,
                    ["pm_deg", "loop_gain_db", "ugf_hz"], steps=STEPS)
    psrr = spice.run(schematic_deck((BENCHES / "psrr.spice").read_text()), tmp_path_factory.mktemp("psrr_tt"),
                     ["psrr_10k_db", "psrr_1m_db"], steps=STEPS)
    predicted = json.loads(REPORT.read_text())["loop"][CASE]
    return folder, stb, psrr, predicted


def test_stb_matches_sizing_prediction(runs):
    folder, stb, psrr, predicted = runs
    freqs, gains = bench.read_loop(folder / bench.LOOP_FILE)
    _, low_pole, _, _ = bench.fit(freqs, gains)
    assert stb["pm_deg"] == pytest.approx(predicted["pm_deg"], abs=10.0)
    assert 1 / 1.5 <= stb["ugf_hz"] / predicted["ugf_hz"] <= 1.5
    assert stb["loop_gain_db"] == pytest.approx(predicted["l0_db"], abs=6.0)
    assert psrr["psrr_10k_db"] == pytest.approx(predicted["psrr_10k_db"], abs=6.0)
    assert 0.5 <= low_pole / predicted["two_node_poles_hz"][0] <= 2.0


def test_deck_margins_match_the_written_loop_gain(runs):
    folder, stb, _, _ = runs
    l0, ugf, pm = bench.margins(*bench.read_loop(folder / bench.LOOP_FILE))
    assert l0 == pytest.approx(stb["loop_gain_db"], abs=0.01)
    assert ugf == pytest.approx(stb["ugf_hz"], rel=0.01)
    assert pm == pytest.approx(stb["pm_deg"], abs=0.5)


def test_fit_command_prints_the_poles(runs):
    folder, _, _, _ = runs
    done = fit_command(folder)
    assert done.returncode == 0, done.stderr
    values = spice.parse_measures(done.stdout, ["fit_p1_hz", "fit_p2_hz", "fit_zero_hz"])
    assert 0 < values["fit_p1_hz"] < values["fit_p2_hz"]


# ---------------------------------------------------------------------------
#  Tian probe
# ---------------------------------------------------------------------------
# A transconductance G from VSENSE into VOUT, with admittances Yo at VOUT and
# Yl at VSENSE, has the return ratio G / (Yo + Yl).

def probe_runs(g, yo, yl):
    """VOUT and VSENSE of the voltage run and the probe current of the current
    run, from nodal equations with the probe as ngspice places it."""
    def solve(vinj, iinj):
        # Unknowns v(vout), v(vsense) and i(vprobe), which flows from VSENSE to VOUT
        matrix = numpy.array([[yo, g, -1], [0, yl, 1], [-1, 1, 0]], complex)
        return numpy.linalg.solve(matrix, numpy.array([iinj, 0, vinj], complex))
    v_out, v_sense, _ = solve(1, 0)
    _, _, i_probe = solve(0, 1)
    return v_out, v_sense, i_probe


@pytest.mark.parametrize("g, yo, yl", [
    (1e-3, 2e-6 + 3e-6j, 1e-5 + 1e-6j),
    (5e-4, 1e-4 + 0j, 2e-6 + 4e-5j),
    (2e-3, 1e-7 + 1e-3j, 1e-3 + 0j),
])
def test_tian_gives_the_return_ratio(g, yo, yl):
    assert bench.tian(*probe_runs(g, yo, yl)) == pytest.approx(g / (yo + yl), rel=1e-9)


def test_stb_control_gives_the_return_ratio(tmp_path):
    # One pole at 2 uS over 2 pF, so T(0) = 500 and the crossing is near 79.6 kHz
    deck = "\n".join(["tian probe on a transconductance loop",
                      "G1 vout 0 vsense 0 1m", "RO vout 0 1meg", "RL vsense 0 1meg", "CL vsense 0 2p",
                      "VPROBE vsense vout dc 0 ac 1", "IINJ 0 vout dc 0 ac 0", bench.STB_CONTROL, ".end"])
    values = spice.run(deck, tmp_path / "run", ["loop_gain_db", "ugf_hz", "pm_deg"], steps=STEPS)
    pole_hz = 2e-6 / (2 * math.pi * 2e-12)
    assert values["loop_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert values["ugf_hz"] == pytest.approx(pole_hz * math.sqrt(500 ** 2 - 1), rel=0.01)
    assert values["pm_deg"] == pytest.approx(90.0 + math.degrees(math.atan(1 / math.sqrt(500 ** 2 - 1))), abs=0.2)


# ---------------------------------------------------------------------------
#  Margins
# ---------------------------------------------------------------------------

def test_crossing_just_past_0_db():
    freqs = [1e3, 1e4, 1e5]
    gains = [10.0, 10 ** (0.01 / 20) * 1j * -1, 10 ** (-0.01 / 20) * (-1 - 1j) / math.sqrt(2)]
    l0, ugf, pm = bench.margins(freqs, gains)
    assert l0 == pytest.approx(20.0)
    assert ugf == pytest.approx(10 ** 4.5, rel=1e-9)
    assert pm == pytest.approx(180.0 - 112.5, abs=1e-9)


def test_gain_just_short_of_0_db_fails():
    gains = [10.0, 2.0, 10 ** (0.01 / 20)]
    with pytest.raises(bench.BenchError, match="never falls through 0 dB"):
        bench.margins([1e3, 1e4, 1e5], gains)


def test_gain_below_0_db_at_the_start_fails():
    with pytest.raises(bench.BenchError, match="not above 0 dB"):
        bench.margins([1e3, 1e4, 1e5], [10 ** (-0.01 / 20), 0.5, 0.1])


def test_first_of_two_crossings_is_taken():
    freqs = [1, 10, 100, 1000, 10000]
    gains = [100.0, 0.5 + 0j, 2.0 + 0j, 0.5 + 0j, 0.1 + 0j]
    _, ugf, _ = bench.margins(freqs, gains)
    assert 1 < ugf < 10


# ---------------------------------------------------------------------------
#  Pole fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("poles", [(400.0, 6e6), (6e6, 400.0)])
@pytest.mark.parametrize("zero", [4e7, -9e7])
def test_fit_recovers_two_poles_and_a_zero(poles, zero):
    freqs = numpy.logspace(0, 9, 451)
    gain, low, high, fitted_zero = bench.fit(freqs, two_poles_one_zero(freqs, 1e4, poles, zero))
    assert gain == pytest.approx(1e4, rel=0.01)
    assert low == pytest.approx(min(poles), rel=0.01)
    assert high == pytest.approx(max(poles), rel=0.01)
    assert fitted_zero == pytest.approx(zero, rel=0.01)


def test_fit_with_too_few_points_in_band_fails():
    freqs = numpy.logspace(0, 2, 20)
    with pytest.raises(bench.BenchError, match="points lie between"):
        bench.fit(freqs, two_poles_one_zero(freqs, 1e4, (400.0, 6e6), 4e7))


# ---------------------------------------------------------------------------
#  Loop-gain file
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("stb_loop_garbled.txt", "expected a frequency and a complex gain"),
    ("stb_loop_short.txt", "too few"),
])
def test_bad_loop_file_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_loop(CASES / case)


def test_missing_loop_file_fails_and_prints_no_figure(tmp_path):
    done = fit_command(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "fit_p1_hz" not in done.stdout


# ---------------------------------------------------------------------------
#  Testbench schematics and netlists
# ---------------------------------------------------------------------------

def test_benches_are_generated_and_instantiate_ldo():
    for name in bench.BENCHES:
        committed = (ROOT / "benches" / f"{name}.sch").read_text().splitlines()
        assert committed[1].endswith("generated by python3 -m benches.ldo_benches from the sizes file, do not edit")
        lines = [line.strip() for line in (BENCHES / f"{name}.spice").read_text().splitlines()]
        sense = "vsense" if name.startswith("stb") else "vout"
        enable = "en" if name == "enable" else "vdd"
        assert f"X1 vdd 0 {enable} vref vout {sense} ldo" in lines
        assert any(line.startswith(".nodeset v(vout)=") and "v(x1.gate)=" in line and "v(x1.pbias)=" in line
                   for line in lines)
        if enable == "vdd":
            nodeset = next(line for line in lines if line.startswith(".nodeset"))
            for node in bench.BOOST_NODES:
                assert f"v(x1.xbst.{node})={bench.BOOST_REST:g}" in nodeset
                assert f"v(x1.xbst_{node})={bench.BOOST_REST:g}" in nodeset
        assert lines[-1] == ".end"


def test_array_benches_load_vout_with_the_rail_model_alone():
    for name, model in (("stb_array", bench.RAIL_MODEL), ("stb_retention_array", bench.RAIL_MODEL),
                        ("mode_change", bench.RAIL_MODEL), ("enable", bench.WAKE_MODEL)):
        lines = [line.strip() for line in (BENCHES / f"{name}.spice").read_text().splitlines()]
        assert f".include {model}" in lines
        assert "XRAIL vout 0 sram_rail" in lines
        assert not any(line.lower().startswith(("iload", "vload")) for line in lines)


def test_sizes_of_another_cell_fail():
    with pytest.raises(bench.BenchError, match="not ldo"):
        bench.schematic("dc", {"cell": "cgm_bias", "ports": bench.PORTS})


def tran_lines(name):
    lines = [line.strip() for line in (BENCHES / f"{name}.spice").read_text().splitlines()]
    assert ".option method=gear" in lines
    return [line for line in lines if line.startswith("tran ")]


def test_transient_benches_run_at_their_maximum_steps():
    assert tran_lines("load_step") == [f"tran 1e-09 {bench.RISE_STOP:g} 0 {bench.RISE_MAX_STEP:g}",
                                       f"tran 1e-09 {bench.RELEASE_STOP:g} 0 {bench.RELEASE_MAX_STEP:g}"]
    assert tran_lines("enable") == [f"tran 1e-09 {bench.ENABLE_STOP:g} 0 {bench.ENABLE_MAX_STEP:g}"]
    assert tran_lines("mode_change") == [f"tran 1e-09 {bench.MODE_CHANGE_STOP:g} 0 {bench.MODE_MAX_STEP:g}"]


def test_load_step_releases_from_the_high_load():
    lines = [line.strip() for line in (BENCHES / "load_step.spice").read_text().splitlines()]
    assert f".param load_from={bench.LOAD_LOW:g} load_to={bench.LOAD_HIGH:g}" in lines
    assert f"ILOAD nload 0 pwl(0 {{load_from}} {bench.EDGE:g} {{load_to}})" in lines
    rise, release = (index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[rise + 1:release] == [f"wrdata {bench.RISE_WAVE} v(vout) {bench.BOOST_CURRENT}",
                                       f"alterparam load_from={bench.LOAD_HIGH:g}",
                                       f"alterparam load_to={bench.LOAD_LOW:g}",
                                       "reset",
                                       f"save v(vout) {bench.BOOST_CURRENT}"]


def test_dc_bench_prints_the_boost_current():
    lines = [line.strip() for line in (BENCHES / "dc.spice").read_text().splitlines()]
    for name in bench.PROBED["dc"]:
        assert f"print {name}" in lines


# ---------------------------------------------------------------------------
#  Settle and recovery pickers
# ---------------------------------------------------------------------------
# A rail at 0.9 V leaves at 1 us and comes back at the given time, on a
# 10 ns grid to 5 us.

def wave(back, level=0.9, away=0.8, stop=5e-6):
    times = numpy.arange(0, stop + 1e-12, 10e-9)
    values = numpy.where((times > 1e-6) & (times < back), away, level)
    return times, values


def test_settle_is_the_entry_into_the_band():
    times, values = wave(2e-6)
    assert bench.settle_time(times, values, 1e-6, 0.9) * 1e6 == pytest.approx(1.0, abs=0.011)


@pytest.mark.parametrize("offset, settled", [(0.0179, True), (0.0181, False)])
def test_a_tail_just_inside_or_just_past_the_band(offset, settled):
    times, values = wave(2e-6, away=0.8)
    values = numpy.where(times >= 2e-6, 0.9 + offset, values)
    if settled:
        assert bench.settle_time(times, values, 1e-6, 0.9) * 1e6 == pytest.approx(1.0, abs=0.011)
    else:
        with pytest.raises(bench.BenchError, match="at the end of the run, outside"):
            bench.settle_time(times, values, 1e-6, 0.9)


@pytest.mark.parametrize("away", [0.8, 1.0])
def test_entry_is_interpolated_on_the_crossed_edge(away):
    times = numpy.array([0, 1e-6, 2e-6, 6e-6])
    values = numpy.array([0.9, away, 0.9, 0.9])
    edge = 0.9 + math.copysign(0.018, away - 0.9)
    expected = 1e-6 + (away - edge) / (away - 0.9) * 1e-6
    assert bench.settle_time(times, values, 0.5e-6, 0.9) == pytest.approx(expected - 0.5e-6, rel=1e-9)


def test_a_rail_that_never_returns_fails():
    times, values = wave(10e-6)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.settle_time(times, values, 1e-6, 0.9)


def test_a_return_too_late_to_show_it_stays_fails():
    times, values = wave(4.5e-6)
    with pytest.raises(bench.BenchError, match="not shown to stay"):
        bench.settle_time(times, values, 1e-6, 0.9)


def test_a_rail_already_in_the_band_settles_at_once():
    times, values = wave(0.0)
    assert bench.settle_time(times, values, 1e-6, 0.9) == 0.0


def test_a_start_outside_the_run_fails():
    times, values = wave(2e-6)
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.settle_time(times, values, 6e-6, 0.9)


@pytest.mark.parametrize("drift, moving", [(0.0044, False), (0.0046, True)])
def test_final_value_needs_a_still_tail(drift, moving):
    times, values = wave(2e-6)
    values = values + numpy.where(times > 4e-6, drift * (times - 4e-6) / 1e-6, 0.0)
    if moving:
        with pytest.raises(bench.BenchError, match="still moves"):
            bench.final_value(times, values)
    else:
        assert bench.final_value(times, values) == pytest.approx(0.9 + drift)


# ---------------------------------------------------------------------------
#  Transient figures
# ---------------------------------------------------------------------------
# The load step's runs are on a 1 ns grid, VOUT at 0.9 V and the boost's
# current at 0.1 nA, with the given points of each set in place.

def edge_run(stop, vout=(), boost=()):
    times = numpy.arange(0, stop + 1e-12, 1e-9)
    values = numpy.full(len(times), 0.9)
    current = numpy.full(len(times), 1e-10)
    for points, wave in ((vout, values), (boost, current)):
        for when, value in points:
            wave[numpy.argmin(numpy.abs(times - when))] = value
    return times, values, current


def release_run(peaks=((100e-9, 1.05),), boost=()):
    """A release run above the band until 300 ns, with the given peaks."""
    times, values, current = edge_run(bench.RELEASE_STOP, peaks, boost)
    values[(times > 0) & (times < 300e-9) & (values < 1.0)] = 1.0
    return times, values, current


@pytest.mark.parametrize("first, second", [(0.85, 0.83), (0.83, 0.85)])
def test_undershoot_takes_the_lowest_point(first, second):
    rise = edge_run(bench.RISE_STOP, [(60e-9, first), (300e-9, second)])
    figures = bench.load_step_figures(rise, release_run())
    assert figures["vset_v"] == pytest.approx(0.9)
    assert figures["undershoot_mv"] == pytest.approx(70.0)


@pytest.mark.parametrize("first, second", [(1.05, 1.08), (1.08, 1.05)])
def test_overshoot_takes_the_highest_point(first, second):
    rise = edge_run(bench.RISE_STOP, [(60e-9, 0.85)])
    figures = bench.load_step_figures(rise, release_run([(100e-9, first), (200e-9, second)]))
    assert figures["overshoot_mv"] == pytest.approx(180.0)
    assert figures["release_recover_us"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("in_rise, in_release", [(15e-6, 12e-6), (12e-6, 15e-6)])
def test_boost_peak_takes_the_greater_run(in_rise, in_release):
    rise = edge_run(bench.RISE_STOP, [(60e-9, 0.85)], [(20e-9, in_rise), (40e-9, in_rise / 2)])
    figures = bench.load_step_figures(rise, release_run(boost=[(50e-9, in_release)]))
    assert figures["boost_peak_ua"] == pytest.approx(15.0)


@pytest.mark.parametrize("before_tail", [True, False])
def test_dip_just_inside_or_past_the_tail(before_tail):
    when = bench.RISE_STOP - bench.RISE_TAIL + (-2e-9 if before_tail else 2e-9)
    rise = edge_run(bench.RISE_STOP, [(60e-9, 0.85), (when, 0.84)])
    if before_tail:
        assert bench.load_step_figures(rise, release_run())["undershoot_mv"] == pytest.approx(60.0)
    else:
        with pytest.raises(bench.BenchError, match="may go on past it"):
            bench.load_step_figures(rise, release_run())


def test_release_that_ends_outside_the_band_fails():
    times, values, current = release_run()
    values[-1] = 0.9 * (1 + bench.BAND) + 1e-4
    with pytest.raises(bench.BenchError, match="at the end of the run, outside"):
        bench.load_step_figures(edge_run(bench.RISE_STOP, [(60e-9, 0.85)]), (times, values, current))


def test_release_that_returns_too_late_fails():
    times, values, current = release_run()
    values[times < bench.RELEASE_STOP - 0.9e-6] = 1.0
    with pytest.raises(bench.BenchError, match="not shown to stay"):
        bench.load_step_figures(edge_run(bench.RISE_STOP, [(60e-9, 0.85)]), (times, values, current))


def test_load_step_command_prints_every_figure(tmp_path):
    for name, run in ((bench.RISE_WAVE, edge_run(bench.RISE_STOP, [(60e-9, 0.85)])), (bench.RELEASE_WAVE, release_run())):
        numpy.savetxt(tmp_path / name, numpy.column_stack(run))
    done = subprocess.run([sys.executable, "-m", "benches.ldo_benches", "load_step", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = spice.parse_measures(done.stdout, ["undershoot_mv", "overshoot_mv", "release_recover_us", "boost_peak_ua"])
    assert values["undershoot_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(0.70, 0.66), (0.66, 0.70)])
def test_retention_error_takes_the_largest_deviation(first, second):
    times = numpy.arange(0, bench.MODE_CHANGE_STOP + 1e-12, 10e-9)
    values = numpy.where(times > bench.ENTRY_AT + bench.VREF_RAMP, 0.675, 0.9)
    values[numpy.argmin(numpy.abs(times - 3e-6))] = first
    values[numpy.argmin(numpy.abs(times - 4e-6))] = second
    # A dip inside the first microsecond after the entry ramp is left out
    values[numpy.argmin(numpy.abs(times - 2e-6))] = 0.5
    error = bench.mode_change_figures(times, values)["retention_error_pct"]
    assert error == pytest.approx(0.025 / 0.675 * 100)


@pytest.mark.parametrize("case, columns, message", [
    ("vout_wave_garbled.txt", 1, "expected 2 numbers"),
    ("vout_wave_nan.txt", 1, "not a finite point"),
    ("vout_rise_garbled.txt", 2, "expected 3 numbers"),
    ("vout_wave_nan.txt", 2, "expected 3 numbers"),
])
def test_bad_wave_file_fails(case, columns, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_wave(CASES / case, columns)


@pytest.mark.parametrize("name", list(bench.TRANSIENTS))
def test_missing_wave_fails_and_prints_no_figure(tmp_path, name):
    done = subprocess.run([sys.executable, "-m", "benches.ldo_benches", name, str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("present", [bench.RISE_WAVE, bench.RELEASE_WAVE])
def test_load_step_with_one_run_missing_fails(tmp_path, present):
    numpy.savetxt(tmp_path / present, numpy.column_stack(edge_run(bench.RELEASE_STOP)))
    done = subprocess.run([sys.executable, "-m", "benches.ldo_benches", "load_step", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout


# ---------------------------------------------------------------------------
#  Half-step confirmation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, moved", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_a_figure_just_inside_or_past_the_share(ratio, moved):
    halved = {"undershoot_mv": 90.0, "overshoot_mv": 160.0}
    figures = {"undershoot_mv": 90.0 * ratio, "overshoot_mv": 160.0}
    expected = [("undershoot_mv", 90.0 * ratio, 90.0)] if moved else []
    assert bench.unconfirmed(figures, halved) == expected


def test_a_figure_zero_at_half_the_step():
    assert bench.unconfirmed({"settle_us": 0.0}, {"settle_us": 0.0}) == []
    assert bench.unconfirmed({"settle_us": 1e-3}, {"settle_us": 0.0}) == [("settle_us", 1e-3, 0.0)]


def test_runs_that_print_different_figures_fail():
    with pytest.raises(bench.BenchError, match="different figures"):
        bench.unconfirmed({"settle_us": 1.0}, {"settle_us": 1.0, "vfinal_v": 0.9})


# ---------------------------------------------------------------------------
#  Boost probe
# ---------------------------------------------------------------------------
EXTRACTED = Path(__file__).parent / "cases" / "ldo_extracted_boost.spice"


def test_probe_path_keeps_the_schematic_name():
    text = ".subckt ldo VDD VSS EN VREF VOUT VSENSE\nXBST VDD VSS VOUT tap VREF gate pbias gate_boost\n.ends\n"
    assert bench.probe_path(text) == "x1.xbst.xmsa"


def test_probe_path_finds_the_switch_by_its_nets():
    assert bench.probe_path(EXTRACTED.read_text()) == "x1.x0"


def test_probe_path_refuses_a_missing_or_doubled_switch():
    text = EXTRACTED.read_text()
    with pytest.raises(bench.BenchError):
        bench.probe_path(text.replace("X0 gate__label3xt1", "X0 vout"))
    doubled = text.replace("C0 gate VSS 1f", "X3 gate xbst_arm xbst_pa VSS sg13_lv_nmos w=2u l=0.2u")
    with pytest.raises(bench.BenchError):
        bench.probe_path(doubled)
    with pytest.raises(bench.BenchError):
        bench.probe_path(text.replace(".subckt ldo", ".subckt other"))


def test_probe_deck_moves_the_probe_and_drops_the_cells():
    text = ("** sch_path: dc.sch\nX1 vdd 0 vdd vref vout vout ldo\n.control\nop\n"
             f"let boost_dc_na = {bench.BOOST_CURRENT} * 1e9\n.endc\n**.ends\n.subckt ldo A\n.ends\n")
    deck = bench.probe_deck(text, "head.spice", "cells.spice", "x1.x0")
    assert "@n.x1.x0.nsg13_lv_nmos[ids]" in deck and ".subckt ldo" not in deck
    assert deck.splitlines()[1:3] == [".include head.spice", ".include cells.spice"]
    with pytest.raises(bench.BenchError):
        bench.probe_deck(text.replace(bench.BOOST_CURRENT, "0"), "h", "n", "x1.x0")


def test_probe_deck_keeps_the_boost_nodesets_in_the_netlists_spelling():
    text = ("** sch_path: dc.sch\n.nodeset v(vout)=0.9 v(x1.xbst.g2)=0.15 v(x1.xbst_g2)=0.15 "
            "v(x1.xbst_vr)=0.15 v(x1.xbst.vr)=0.15\nX1 vdd 0 vdd vref vout vout ldo\n.control\nop\n"
            f"let boost_dc_na = {bench.BOOST_CURRENT} * 1e9\n.endc\n**.ends\n")
    extracted = bench.probe_deck(text, "h", "n", "x1.x0")
    assert ".nodeset v(vout)=0.9 v(x1.xbst_g2)=0.15 v(x1.xbst_vr)=0.15\n" in extracted
    schematic = bench.probe_deck(text, "h", "n", bench.BOOST_DEVICE)
    assert ".nodeset v(vout)=0.9 v(x1.xbst.g2)=0.15 v(x1.xbst.vr)=0.15\n" in schematic


@pytest.mark.parametrize("stderr, fails", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Note: Starting source stepping\nNote: Transient op started\nNote: Transient op finished successfully\n", True),
])
def test_a_run_that_needed_the_transient_fallback_fails(tmp_path, stderr, fails):
    if fails:
        with pytest.raises(spice.SpiceError, match="transient fallback"):
            spice.check_settled(stderr, tmp_path)
    else:
        spice.check_settled(stderr, tmp_path)


# ---------------------------------------------------------------------------
#  Crossing header
# ---------------------------------------------------------------------------
MODELS = "/kit/models"


def header_text(mos="mos_ss", res="res_wcs", cap="cap_wcs"):
    return "\n".join([f".lib {MODELS}/cornerMOSlv.lib {mos}", f".lib {MODELS}/cornerMOShv.lib {mos}",
                      f".lib {MODELS}/cornerRES.lib {res}", f".lib {MODELS}/cornerCAP.lib {cap}",
                      f".lib {MODELS}/cornerHBT.lib hbt_wcs", f".lib {MODELS}/cornerDIO.lib dio_ss",
                      ".option seed=1 klu", ".temp 85", ".param vdd=1.08"]) + "\n"


def test_crossed_header_swaps_the_passives_and_keeps_the_rest():
    assert bench.crossed_header(header_text()) == header_text(res="res_bcs", cap="cap_bcs")
    assert bench.crossed_header(header_text("mos_ff", "res_bcs", "cap_bcs")) == header_text("mos_ff", "res_wcs", "cap_wcs")


def test_crossed_header_refuses_a_typical_missing_doubled_or_mismatch_line():
    with pytest.raises(bench.BenchError, match="no crossing"):
        bench.crossed_header(header_text("mos_tt", "res_typ", "cap_typ"))
    with pytest.raises(bench.BenchError, match="not one of each"):
        bench.crossed_header(header_text().replace(f".lib {MODELS}/cornerRES.lib res_wcs\n", ""))
    with pytest.raises(bench.BenchError, match="not one of each"):
        bench.crossed_header(header_text() + f".lib {MODELS}/cornerCAP.lib cap_bcs\n")
    with pytest.raises(bench.BenchError, match="not one of each"):
        bench.crossed_header(header_text(res="res_wcs_mismatch"))
    with pytest.raises(bench.BenchError, match="not one of each"):
        bench.crossed_header("")


def probe_command(tmp_path, name, netlist=NETLIST, action="probe", corner=("tt", "typ", 27)):
    # The header's lines as signoff writes them at a corner
    process, passives, temp = corner
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{passives}"),
                ("CAP", f"cap_{passives}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{process}")]
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {process} {passives} {temp}",
                                  *(f".lib {kit.model_file(f'corner{file}.lib')} {section}" for file, section in sections),
                                  f".temp {temp}", f".param vdd={VDD}", f".param iload={ILOAD}"]) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    command = [action, name] if action == "probe" else [action]
    return subprocess.run([sys.executable, "-m", "benches.ldo_benches", *command, str(BENCHES / f"{name}.spice")],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_dc_probe_prints_vreg_iq_and_the_boost_current(tmp_path):
    done = probe_command(tmp_path, "dc")
    assert done.returncode == 0, done.stderr
    values = spice.parse_measures(done.stdout, list(bench.PROBED["dc"]))
    assert 0.873 <= values["vreg_v"] <= 0.927
    assert 0 < values["iq_ua"] < 40
    assert abs(values["boost_dc_na"]) < 10


def test_dc_probe_without_the_boost_fails_and_prints_no_figure(tmp_path):
    netlist = tmp_path / "ldo_no_boost.spice"
    netlist.write_text(re.sub(r"^XBST .*$", "", NETLIST.read_text(), flags=re.MULTILINE | re.IGNORECASE))
    done = probe_command(tmp_path, "dc", netlist)
    assert done.returncode != 0
    assert "MSA" in done.stderr
    assert "=" not in done.stdout


def test_load_step_probe_prints_every_figure(tmp_path):
    done = probe_command(tmp_path, "load_step")
    assert done.returncode == 0, done.stderr
    values = spice.parse_measures(done.stdout, ["vset_v", "undershoot_mv", "overshoot_mv", "release_recover_us",
                                                "boost_peak_ua"])
    assert 0 < values["undershoot_mv"] < 150
    assert values["boost_peak_ua"] > 1


def test_crossing_runs_the_load_step_with_the_crossed_header(tmp_path):
    done = probe_command(tmp_path, "load_step", action="crossing", corner=("ss", "wcs", 85))
    assert done.returncode == 0, done.stderr
    crossed = (tmp_path / bench.CROSSED_HEADER).read_text()
    libs = [line.split()[-1] for line in crossed.splitlines() if line.startswith(".lib")]
    assert libs == ["mos_ss", "mos_ss", "res_bcs", "cap_bcs", "hbt_typ", "dio_ss"]
    assert f".include {tmp_path / bench.CROSSED_HEADER}" in (tmp_path / "probed" / spice.DECK_FILE).read_text()
    values = spice.parse_measures(done.stdout, ["undershoot_mv", "boost_peak_ua"])
    assert 0 < values["undershoot_mv"] < 150
