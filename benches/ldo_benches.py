# ===========================================================================
#  ldo_benches.py         Regulator testbenches and loop-gain pole fit
# ===========================================================================
# Writes the testbenches of ldo, and runs after the stb and transient runs as
# signoff's post script to print the fitted poles and the transient figures.

import json
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from nahwake import spice, xschem

GENERATOR = "python3 -m benches.ldo_benches"
LOOP_FILE = "stb_loop.txt"
PORTS     = ["VDD", "VSS", "EN", "VREF", "VOUT", "VSENSE"]

# signoff reads the bench models of the SRAM rail into the deck, with $ROOT
# set to the project's root, so the deck runs from any run folder. The enable
# bench reads the model that carries the wake current.
RAIL_MODEL = "$ROOT/build/sram/sram_rail_bench.spice"
WAKE_MODEL = "$ROOT/build/sram/sram_rail_wake_bench.spice"

# Reference levels
VREF_ACTIVE    = 0.6
VREF_RETENTION = 0.45
DIVIDER_GAIN   = 1.5

# Operating-point start values below VDD for the pass gate and pbias
GATE_BELOW_VDD  = 0.45
PBIAS_BELOW_VDD = 0.45
BOOST_REST      = 0.15    # V, g2, vr and m of the gate boost at rest
BOOST_NODES     = ("g2", "vr", "m")

# Loop-gain sweep and fit band
SWEEP_START_HZ    = 1.0
SWEEP_STOP_HZ     = 1e9
POINTS_PER_DECADE = 50
FIT_LOW_HZ        = 1e3
FIT_HIGH_HZ       = 1e8

# Transient runs, in seconds. A run at half of each maximum step moves every
# figure that the bench prints by less than 1%.
TRAN_STEP  = 1e-9
WAVE_FILE  = "vout_wave.txt"
BAND       = 0.02
HOLD       = 1e-6
STEP_SHARE = 0.01

# Load step, 10 uA to 1 mA and back with 100 ns edges. Each edge is a run
# of its own from its operating point, with the edge at the start.
LOAD_LOW         = 10e-6
LOAD_HIGH        = 1e-3
EDGE             = 100e-9
RISE_STOP        = 1e-6
RISE_TAIL        = 0.5e-6
RISE_MAX_STEP    = 0.2e-9
RISE_WAVE        = "vout_rise.txt"
RELEASE_STOP     = 4e-6
RELEASE_MAX_STEP = 4e-9
RELEASE_WAVE     = "vout_release.txt"

# Enable with VDD already up
ENABLE_AT       = 0.2e-6
ENABLE_EDGE     = 10e-9
ENABLE_STOP     = 3.7e-6
ENABLE_MAX_STEP = 8e-9

# Mode change, VREF ramped into retention and back
ENTRY_AT          = 0.5e-6
VREF_RAMP         = 1e-6
RETENTION_HOLD    = 4e-6
RETENTION_SETTLE  = 1e-6
MODE_CHANGE_STOP  = 7e-6
MODE_MAX_STEP     = 8e-9
VOUT_RETENTION    = VREF_RETENTION * DIVIDER_GAIN


class BenchError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Analyses
# ---------------------------------------------------------------------------
# The Tian probe is VPROBE in series from VOUT to VSENSE with IINJ into VOUT.
# The first ac run injects a voltage and the second a current; ngspice's
# probe current flows from VSENSE to VOUT, so it enters the formula negated.

STB_CONTROL = """
.control
ac dec {points} {start:g} {stop:g}
let vx = v(vout)
let vy = v(vsense)
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec {points} {start:g} {stop:g}
let tv = -ac1.vx / ac1.vy
let ip = -i(vprobe)
let ti = (1 - ip) / ip
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac loop_gain_db find tdb at={start:g}
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_ugf_deg find tph when tdb=0 fall=1
let pm_deg = 180 + phase_ugf_deg
print pm_deg
wrdata {loop} t
.endc
""".format(points=POINTS_PER_DECADE, start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, loop=LOOP_FILE)

PSRR_CONTROL = """
.control
ac dec {points} 100 1e8
let psrr = db(v(vdd) / v(vout))
meas ac psrr_10k_db find psrr at=1e4
meas ac psrr_1m_db find psrr at=1e6
.endc
""".format(points=POINTS_PER_DECADE)

# The boost's pull-down current is read on MSA, the device in series with the
# pass gate. An extracted netlist renumbers its devices, so the dc and
# load_step benches run as commands that find MSA by its nets (probe_path)
# before they run.
BOOST_DEVICE  = "x1.xbst.xmsa"
BOOST_CURRENT = f"@n.{BOOST_DEVICE}.nsg13_lv_nmos[ids]"
BOOST_NETS    = {"d": "gate", "g": "xbst_arm", "s": "xbst_pa"}
PROBED        = {"dc": ("vreg_v", "iq_ua", "boost_dc_na"), "load_step": ()}
PROBE_STEPS   = 200000

# The crossing that the load step keeps as a row (architecture, section
# 2.1) is ss transistors with bcs passives. signoff's corners move the
# passives with the transistors, so the crossing bench takes the header of
# signoff's run at a corner and swaps its resistor and capacitor sections,
# wcs for bcs and bcs for wcs. Each must stand on one line of the header.
CROSSED   = {"wcs": "bcs", "bcs": "wcs"}
PASSIVES  = re.compile(r"^(\.lib \S*/corner(RES|CAP)\.lib) (res|cap)_([a-z]+)$", re.MULTILINE)
CROSSED_HEADER = "crossed_header.spice"

# A gmin step of the operating point can find a node of the extracted bias
# resistor chain singular. ngspice then goes on to the next step, and a
# point that fails in the end prints its own error, so this line alone is
# taken as harmless, as signoff takes it in its runs of the other decks.
SINGULAR_STEP = re.compile(r"^\s*warning:\s+singular matrix:\s+check node \S+\s*$", re.IGNORECASE)

DC_CONTROL = """
.control
op
let vreg_v = v(vout)
let iq_ua = (-i(vdd) - i(vload)) * 1e6
let boost_dc_na = {current} * 1e9
print vreg_v
print iq_ua
print boost_dc_na
.endc
""".format(current=BOOST_CURRENT)

# Gear integration, because the boost's current is judged
TRAN_OPTIONS = ".option method=gear"

# The release reruns the deck with the load's two levels swapped, so that it
# starts from the operating point at 1 mA. The save is given again after the
# reset, because ngspice otherwise keeps the boost's current at one value
# through the second run.
LOAD_PARAMS = f".param load_from={LOAD_LOW:g} load_to={LOAD_HIGH:g}"
LOAD_PWL    = f"pwl(0 \\{{load_from\\}} {EDGE:g} \\{{load_to\\}})"

LOAD_STEP_CONTROL = """{options}
.control
set wr_singlescale
save v(vout) {current}
tran {step:g} {rise_stop:g} 0 {rise_max:g}
wrdata {rise_wave} v(vout) {current}
alterparam load_from={high:g}
alterparam load_to={low:g}
reset
save v(vout) {current}
tran {step:g} {release_stop:g} 0 {release_max:g}
wrdata {release_wave} v(vout) {current}
.endc
""".format(options=TRAN_OPTIONS, current=BOOST_CURRENT, step=TRAN_STEP, low=LOAD_LOW, high=LOAD_HIGH,
           rise_stop=RISE_STOP, rise_max=RISE_MAX_STEP, rise_wave=RISE_WAVE,
           release_stop=RELEASE_STOP, release_max=RELEASE_MAX_STEP, release_wave=RELEASE_WAVE)

TRAN_CONTROL = """{options}
.control
save v(vout)
tran {step:g} {{stop:g}} 0 {{max_step:g}}
wrdata {wave} v(vout)
.endc
""".format(options=TRAN_OPTIONS, step=TRAN_STEP, wave=WAVE_FILE)
ENABLE_CONTROL      = TRAN_CONTROL.format(stop=ENABLE_STOP, max_step=ENABLE_MAX_STEP)
MODE_CHANGE_CONTROL = TRAN_CONTROL.format(stop=MODE_CHANGE_STOP, max_step=MODE_MAX_STEP)

ENABLE_PWL = f"pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + ENABLE_EDGE:g} \\{{vdd\\}})"
EXIT_AT = ENTRY_AT + VREF_RAMP + RETENTION_HOLD
VREF_PWL = (f"pwl(0 {VREF_ACTIVE:g} {ENTRY_AT:g} {VREF_ACTIVE:g} {ENTRY_AT + VREF_RAMP:g} {VREF_RETENTION:g} "
            f"{EXIT_AT:g} {VREF_RETENTION:g} {EXIT_AT + VREF_RAMP:g} {VREF_ACTIVE:g})")

# VREF, the net on VSENSE, whether VDD carries the ac source, the load on
# VOUT, analyses and the net on EN. The loads are the iload source, a load
# step, the SRAM rail's bench model and its wake model.
Bench = namedtuple("Bench", "vref sense supply_ac load control enable", defaults=("vdd",))

BENCHES = {
    "dc":                  Bench(VREF_ACTIVE,    "vout",   False, "iload", DC_CONTROL),
    "stb":                 Bench(VREF_ACTIVE,    "vsense", False, "iload", STB_CONTROL),
    "stb_retention":       Bench(VREF_RETENTION, "vsense", False, "iload", STB_CONTROL),
    "stb_array":           Bench(VREF_ACTIVE,    "vsense", False, "array", STB_CONTROL),
    "stb_retention_array": Bench(VREF_RETENTION, "vsense", False, "array", STB_CONTROL),
    "psrr":                Bench(VREF_ACTIVE,    "vout",   True,  "iload", PSRR_CONTROL),
    "load_step":           Bench(VREF_ACTIVE,    "vout",   False, "step",  LOAD_STEP_CONTROL),
    "enable":              Bench(VREF_ACTIVE,    "vout",   False, "wake",  ENABLE_CONTROL, "en"),
    "mode_change":         Bench(VREF_PWL,       "vout",   False, "array", MODE_CHANGE_CONTROL),
}


# ---------------------------------------------------------------------------
#  Testbench schematics
# ---------------------------------------------------------------------------

def _label(x, y, net, number, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} lab={net}}}"


def _source(symbol, x, y, name, value, plus, minus, number):
    return [f"C {{{symbol}}} {x} {y} 0 0 {{name={name} value=\"{value}\"}}",
            _label(x, y - 30, plus, number),
            _label(x, y + 30, minus, number + 1)]


def schematic(bench, sizes):
    """xschem text of one regulator testbench."""
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    if sizes.get("cell") != "ldo":
        raise BenchError(f"sizes file is of cell {sizes.get('cell')!r}, not ldo")
    if list(sizes.get("ports", [])) != PORTS:
        raise BenchError(f"ldo ports {sizes.get('ports')} differ from {PORTS}")
    vref, sense, supply_ac, load, control, enable = BENCHES[bench]
    nets = {"VDD": "vdd", "VSS": "0", "EN": enable, "VREF": "vref", "VOUT": "vout", "VSENSE": sense}

    lines = xschem._header(GENERATOR, bench)

    # Device under test
    lines.append("C {../xschem/ldo.sym} 0 0 0 0 {name=X1}")
    for number, (port, _, x, y) in enumerate(xschem.symbol_pins(PORTS, sizes.get("ports_dir")), 1):
        lines.append(_label(x, y, nets[port], number, 1 if x > 0 else 0))

    # Supply, enable, reference and load
    supply = "dc \\{vdd\\} ac 1" if supply_ac else "dc \\{vdd\\}"
    lines += _source("vsource.sym", -300, 0, "VDD", supply, "vdd", "0", 11)
    reference = vref if isinstance(vref, str) else f"dc {vref:g}"
    lines += _source("vsource.sym", -400, 0, "VREF", reference, "vref", "0", 13)
    if enable != "vdd":
        lines += _source("vsource.sym", -500, 0, "VEN", ENABLE_PWL, enable, "0", 23)
    if load in ("iload", "step"):
        current = "dc \\{iload\\}" if load == "iload" else LOAD_PWL
        lines += _source("vsource.sym", 300, 0, "VLOAD", "dc 0", "vout", "nload", 15)
        lines += _source("isource.sym", 300, 120, "ILOAD", current, "nload", "0", 17)
        if load == "step":
            lines.append(f'C {{code.sym}} 300 200 0 0 {{name=LOAD only_toplevel=true value="{LOAD_PARAMS}"}}')
    else:
        model = RAIL_MODEL if load == "array" else WAKE_MODEL
        rail = f".include {model}\nXRAIL vout 0 sram_rail"
        lines.append(f'C {{code.sym}} 300 200 0 0 {{name=RAIL only_toplevel=true value="{rail}"}}')

    # Loop probe
    if sense == "vsense":
        lines += _source("vsource.sym", 400, 0, "VPROBE", "dc 0 ac 1", "vsense", "vout", 19)
        lines += _source("isource.sym", 400, 120, "IINJ", "dc 0 ac 0", "0", "vout", 21)

    # The kit's rppd model warns of vmax during the operating-point
    # homotopy unless VOUT, the pass gate and pbias start near their values.
    # With EN low the rail rests at 0 V and the gate and pbias at VDD.
    # The boost's switch gate g2 has no DC path but the rest device MNP,
    # tens of megohms, to the replica node vr; from a wrong start Newton
    # can fail there, and ngspice's transient fallback (10 us) leaves g2
    # unsettled (tt_27, 1.32 V, 1 mA, sample 27 read 18.2 nA of boost
    # current where the settled point has 1.04 nA). g2, vr and node m
    # start at their rest near BOOST_REST. The schematic names them
    # x1.xbst.g2 and the extracted netlist x1.xbst_g2; ngspice ignores a
    # nodeset on a node that the deck lacks, so both spellings are given.
    if enable == "vdd":
        start = VREF_ACTIVE if isinstance(vref, str) else vref
        rest = " ".join(f"v(x1.xbst{sep}{node})={BOOST_REST:g}"
                        for node in BOOST_NODES for sep in (".", "_"))
        nodeset = (f".nodeset v(vout)={start * DIVIDER_GAIN:g} "
                   f"v(x1.gate)=\\{{vdd-{GATE_BELOW_VDD:g}\\}} v(x1.pbias)=\\{{vdd-{PBIAS_BELOW_VDD:g}\\}} "
                   + rest)
    else:
        nodeset = ".nodeset v(vout)=0 v(x1.gate)=\\{vdd\\} v(x1.pbias)=\\{vdd\\}"
    lines.append(f'C {{code.sym}} 0 200 0 0 {{name=NODESET only_toplevel=true value="{nodeset}"}}')

    # Analyses
    lines.append(f'C {{code.sym}} 0 300 0 0 {{name=CONTROL only_toplevel=true value="{control}"}}')
    return "\n".join(lines) + "\n"


def write(sizes_path, out_dir):
    sizes = json.loads(Path(sizes_path).read_text())
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for bench in BENCHES:
        path = out_dir / f"{bench}.sch"
        path.write_text(schematic(bench, sizes))
        paths.append(path)
    return paths


# ---------------------------------------------------------------------------
#  Loop gain
# ---------------------------------------------------------------------------

def tian(v_out_1, v_sense_1, i_probe_2):
    """Loop gain from the voltage run's VOUT and VSENSE and the current run's
    probe current, taken as ngspice reports it (VSENSE to VOUT)."""
    voltage_ratio = -v_out_1 / v_sense_1
    through = -i_probe_2
    current_ratio = (1 - through) / through
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(path):
    """Frequencies and complex loop gain of the wrdata file the stb bench writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the stb bench wrote no loop gain")
    freqs, gains = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            freq, real, imag = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a frequency and a complex gain, got {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (freq, real, imag)) or freq <= 0:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a finite point at a positive frequency")
        freqs.append(freq)
        gains.append(complex(real, imag))
    if len(freqs) < 10:
        raise BenchError(f"{path} holds {len(freqs)} points, too few for a sweep")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise BenchError(f"{path}: frequencies do not rise")
    return numpy.array(freqs), numpy.array(gains)


def margins(freqs, gains):
    """Low-frequency gain in dB, unity-gain frequency and phase margin.

    The crossing is the first fall of |T| through 1, interpolated in log
    frequency, and the phase is unwrapped from the lowest frequency.
    """
    freqs, gains = numpy.asarray(freqs, float), numpy.asarray(gains, complex)
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise BenchError(f"sweep has {len(freqs)} frequencies and {len(gains)} gains")
    magnitude = 20.0 * numpy.log10(numpy.abs(gains))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    if magnitude[0] <= 0:
        raise BenchError(f"loop gain is {magnitude[0]:.2f} dB at {freqs[0]:g} Hz, not above 0 dB")
    falls = [index for index in range(len(freqs) - 1) if magnitude[index] >= 0 > magnitude[index + 1]]
    if not falls:
        raise BenchError(f"loop gain never falls through 0 dB up to {freqs[-1]:g} Hz")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_ugf = math.log10(freqs[index]) + share * (math.log10(freqs[index + 1]) - math.log10(freqs[index]))
    phase_ugf = phase[index] + share * (phase[index + 1] - phase[index])
    return float(magnitude[0]), 10.0 ** log_ugf, 180.0 + float(phase_ugf)


# ---------------------------------------------------------------------------
#  Two-pole, one-zero fit
# ---------------------------------------------------------------------------
# T(s) = K (1 + s/wz) / ((1 + s/p1) (1 + s/p2)), fitted on the relative
# complex error with K and the poles in logarithms, so they stay positive.
# Two starts are tried, one from the gain-bandwidth of the sweep and one from
# a linear solve of T (1 + a1 s + a2 s^2) = K + b1 s, and the better is kept.

def _linear_start(s, target):
    weight = 1.0 / numpy.abs(target)
    columns = numpy.column_stack([numpy.ones_like(s), s, -target * s, -target * s * s]) * weight[:, None]
    rows = numpy.concatenate([columns.real, columns.imag])
    values = numpy.concatenate([(target * weight).real, (target * weight).imag])
    (k, b1, a1, a2), *_ = numpy.linalg.lstsq(rows, values, rcond=None)
    roots = numpy.roots([a2, a1, 1.0])
    if k <= 0 or numpy.any(numpy.abs(roots.imag) > 0) or numpy.any(roots.real >= 0):
        return None
    poles = sorted(-roots.real)
    return [math.log(k), math.log(poles[0]), math.log(poles[1]), b1 / k]


def fit(freqs, gains, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    """Gain, pole frequencies (lower first) and signed zero in Hz of the fit.

    A zero in the right half-plane comes out negative.
    """
    freqs, gains = numpy.asarray(freqs, float), numpy.asarray(gains, complex)
    band = (freqs >= low) & (freqs <= high)
    if band.sum() < 8:
        raise BenchError(f"only {band.sum()} points lie between {low:g} Hz and {high:g} Hz")
    scale = 2.0 * math.pi * math.sqrt(low * high)
    s = 1j * 2.0 * math.pi * freqs[band] / scale
    target = gains[band]

    def residual(x):
        k, p1, p2, inverse_zero = math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), x[3]
        model = k * (1 + inverse_zero * s) / ((1 + s / p1) * (1 + s / p2))
        error = model / target - 1
        return numpy.concatenate([error.real, error.imag])

    # Gain-bandwidth start
    l0, ugf, _ = margins(freqs, gains)
    gain = 10.0 ** (l0 / 20.0)
    starts = [[math.log(gain), math.log(2.0 * math.pi * ugf / gain / scale), math.log(2.0 * math.pi * 2.0 * ugf / scale), 0.0]]
    linear = _linear_start(s, target)
    if linear is not None:
        starts.append(linear)

    best = None
    for start in starts:
        done = least_squares(residual, start, method="lm", xtol=1e-14, ftol=1e-14, max_nfev=4000)
        if done.success and numpy.all(numpy.isfinite(done.x)) and (best is None or done.cost < best.cost):
            best = done
    if best is None:
        raise BenchError("pole fit did not converge from either start")
    k, p1, p2, inverse_zero = math.exp(best.x[0]), math.exp(best.x[1]), math.exp(best.x[2]), best.x[3]
    poles = sorted((p1 * scale / (2.0 * math.pi), p2 * scale / (2.0 * math.pi)))
    zero = scale / (2.0 * math.pi) / inverse_zero if inverse_zero else math.inf
    return k, poles[0], poles[1], zero


def fit_figures(folder):
    freqs, gains = read_loop(Path(folder) / LOOP_FILE)
    _, p1, p2, zero = fit(freqs, gains)
    return {"fit_p1_hz": p1, "fit_p2_hz": p2, "fit_zero_hz": zero}


# ---------------------------------------------------------------------------
#  Transient figures
# ---------------------------------------------------------------------------

def read_wave(path, columns=1):
    """Times and the columns of the wrdata file a transient bench writes:
    VOUT, and in the load step's files the boost's current after it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the transient bench wrote no waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != columns + 1:
            raise BenchError(f"{path}:{number}: expected {columns + 1} numbers, got {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a finite point")
        rows.append(row)
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} points, too few for a transient")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: times do not rise")
    return tuple(table.T)


def _window(times, start, stop):
    if start < times[0] or stop > times[-1] or stop <= start:
        raise BenchError(f"window {start:g} s to {stop:g} s lies outside the run, {times[0]:g} s to {times[-1]:g} s")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise BenchError(f"the run holds fewer than two points between {start:g} s and {stop:g} s")
    return inside


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"{when:g} s lies outside the run, {times[0]:g} s to {times[-1]:g} s")
    return float(numpy.interp(when, times, values))


def settle_time(times, values, start, target, fraction=BAND, hold=HOLD):
    """Time from start until values are within fraction of target and stay
    there for at least hold up to the end of the run.

    The entry is interpolated on the edge of the band that was last crossed.
    """
    band = fraction * abs(target)
    if not band > 0:
        raise BenchError(f"target {target:g} gives no band")
    _window(times, start, times[-1])
    outside = numpy.nonzero((times >= start) & (numpy.abs(values - target) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise BenchError(f"VOUT is {values[-1]:g} V at the end of the run, outside {target:g} V +-{fraction * 100:g}%")
    edge = target + math.copysign(band, values[last] - target)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    entry = float(times[last] + share * (times[last + 1] - times[last]))
    if times[-1] - entry < hold:
        raise BenchError(f"VOUT enters the band at {entry:g} s, less than {hold:g} s before the end of the run, "
                         f"so it is not shown to stay there")
    return max(entry - start, 0.0)


def final_value(times, values, fraction=BAND, hold=HOLD):
    """VOUT at the end of the run, which must have stayed within a quarter of
    the band over the last hold."""
    inside = _window(times, times[-1] - hold, times[-1])
    final = float(values[-1])
    spread = float(numpy.max(numpy.abs(values[inside] - final)))
    if spread > fraction * abs(final) / 4:
        raise BenchError(f"VOUT still moves by {spread * 1e3:.2f} mV over the last {hold:g} s, so it has no final value")
    return final


def load_step_figures(rise, release):
    """Figures of the rise and release runs, each given as times, VOUT and
    the boost's current. Both runs start at their edge, and the set point
    is the rise run's operating point at 10 uA."""
    rise_times, rise_vout, rise_boost = rise
    release_times, release_vout, release_boost = release
    start = value_at(rise_times, rise_vout, 0.0)

    # Dip, with a tail of the run after it
    lowest = int(numpy.argmin(rise_vout))
    if rise_times[lowest] > rise_times[-1] - RISE_TAIL:
        raise BenchError(f"VOUT is lowest at {rise_times[lowest]:g} s, less than {RISE_TAIL:g} s before the end "
                         f"of the rise run at {rise_times[-1]:g} s, so the dip may go on past it")

    recover = settle_time(release_times, release_vout, 0.0, start)
    peak = max(float(numpy.max(rise_boost)), float(numpy.max(release_boost)))
    return {"vset_v": start,
            "undershoot_mv": (start - float(rise_vout[lowest])) * 1e3,
            "overshoot_mv": (float(numpy.max(release_vout)) - start) * 1e3,
            "release_recover_us": recover * 1e6,
            "boost_peak_ua": peak * 1e6}


def enable_figures(times, values):
    final = final_value(times, values)
    return {"vfinal_v": final, "settle_us": settle_time(times, values, ENABLE_AT, final) * 1e6}


def mode_change_figures(times, values):
    inside = _window(times, ENTRY_AT + VREF_RAMP + RETENTION_SETTLE, EXIT_AT)
    error = numpy.max(numpy.abs(values[inside] - VOUT_RETENTION)) / VOUT_RETENTION
    return {"retention_error_pct": float(error) * 100}


def unconfirmed(figures, halved, share=STEP_SHARE):
    """Name, value and value at half the step of each figure that the run at
    half the step moves by share or more."""
    if set(figures) != set(halved):
        raise BenchError(f"the runs print different figures: {', '.join(sorted(figures))} "
                         f"and {', '.join(sorted(halved))}")
    moved = []
    for name, value in figures.items():
        if value == halved[name]:
            continue
        if halved[name] == 0 or abs(value / halved[name] - 1) >= share:
            moved.append((name, value, halved[name]))
    return moved


TRANSIENTS = {"load_step": load_step_figures, "enable": enable_figures, "mode_change": mode_change_figures}


def transient_figures(bench, folder):
    folder = Path(folder)
    if bench == "load_step":
        return load_step_figures(read_wave(folder / RISE_WAVE, 2), read_wave(folder / RELEASE_WAVE, 2))
    return TRANSIENTS[bench](*read_wave(folder / WAVE_FILE))


# ---------------------------------------------------------------------------
#  Benches that probe the boost
# ---------------------------------------------------------------------------
def _subckt(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BenchError(f"the netlist has no subcircuit {name}")


def probe_path(netlist_text):
    """Instance path of the boost's MSA in the netlist that signoff
    simulates: the schematic's own, or the one NMOS of a flat extraction
    whose drain, gate and source lie on gate, xbst_arm and xbst_pa."""
    body = _subckt(netlist_text, "ldo")
    if any(line.split()[0].lower() == "xbst" for line in body if line.split()):
        return BOOST_DEVICE
    found = []
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != "sg13_lv_nmos":
            continue
        nets = {key: words[index].split("__")[0].lower() for key, index in (("d", 1), ("g", 2), ("s", 3))}
        if nets == BOOST_NETS:
            found.append(words[0].lower())
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices of the extracted ldo sit where the boost's MSA does")
    return f"x1.{found[0]}"


def boost_nodesets(text, schematic):
    """The deck with the boost nodes' nodesets in one netlist's spelling
    only, as ngspice warns of a nodeset on a node that the deck lacks."""
    other = "_" if schematic else "."
    return re.sub(rf" v\(x1\.xbst{re.escape(other)}\w+\)=\S+", "", text)


def probe_deck(bench_text, header, netlist, path):
    """The bench's top level with the boost probe moved to path, reading
    signoff's header and netlist in place of the schematic's cells."""
    top = []
    for line in bench_text.splitlines():
        if line.strip().lower() == "**.ends":
            break
        top.append(line)
    text = "\n".join(top)
    if BOOST_CURRENT not in text:
        raise BenchError("the bench does not probe the boost")
    text = boost_nodesets(text.replace(BOOST_CURRENT, f"@n.{path}.nsg13_lv_nmos[ids]"), path == BOOST_DEVICE)
    return f"* probed bench\n.include {header}\n.include {netlist}\n{text}\n.end\n"


def crossed_header(text):
    """signoff's header with its resistor and capacitor corners crossed
    against the transistors (CROSSED)."""
    found = PASSIVES.findall(text)
    kinds = sorted(kind for _, kind, _, _ in found)
    if kinds != ["CAP", "RES"]:
        raise BenchError(f"the header has {len(found)} resistor and capacitor model lines, not one of each")
    for _, kind, _, section in found:
        if section not in CROSSED:
            raise BenchError(f"the header's {kind} corner {section} has no crossing")
    return PASSIVES.sub(lambda match: f"{match[1]} {match[3]}_{CROSSED[match[4]]}", text)


def run_probed(bench, deck_path, crossing=False):
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    if crossing:
        crossed = Path(folder) / CROSSED_HEADER
        crossed.write_text(crossed_header(Path(header).read_text()))
        header = str(crossed)
    path = probe_path(Path(netlist).read_text())
    deck = probe_deck(Path(deck_path).read_text(), header, netlist, path)
    run_folder = Path(folder) / "probed"
    result = spice.simulate(deck, run_folder, PROBE_STEPS, harmless=(SINGULAR_STEP,))
    figures = spice.parse_measures(result.stdout, list(PROBED[bench]), source=str(run_folder))
    if bench in TRANSIENTS:
        figures.update(transient_figures(bench, run_folder))
    return figures


def main(argv):
    if len(argv) == 3 and argv[0] == "probe" and argv[1] in PROBED:
        for name, value in run_probed(argv[1], argv[2]).items():
            print(f"{name} = {value:.6g}")
        return
    if len(argv) == 2 and argv[0] == "crossing":
        for name, value in run_probed("load_step", argv[1], crossing=True).items():
            print(f"{name} = {value:.6g}")
        return
    if len(argv) == 3 and argv[0] == "write":
        for path in write(argv[1], argv[2]):
            print(path)
        return
    if len(argv) in (1, 2) and argv[0] in ("fit", *TRANSIENTS):
        folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        figures = fit_figures(folder) if argv[0] == "fit" else transient_figures(argv[0], folder)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    raise SystemExit(f"usage: {GENERATOR} write SIZES.json OUT_DIR\n"
                     f"       {GENERATOR} fit|{'|'.join(TRANSIENTS)} [RUN_FOLDER]\n"
                     f"       {GENERATOR} probe {'|'.join(PROBED)} DECK\n"
                     f"       {GENERATOR} crossing LOAD_STEP_DECK")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.SpiceError, OSError, KeyError, json.JSONDecodeError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"ldo bench: {error}")
