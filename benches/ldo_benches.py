# ===========================================================================
#  ldo_benches.py         Regulator testbenches and loop-gain pole fit
# ===========================================================================
# Writes the dc, stb, stb_retention, stb_array, stb_retention_array and psrr
# testbenches of ldo, and runs after each stb run as signoff's post script to
# print the fitted poles.

import json
import math
import os
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from nahwake import xschem

GENERATOR = "python3 -m benches.ldo_benches"
LOOP_FILE = "stb_loop.txt"
PORTS     = ["VDD", "VSS", "EN", "VREF", "VOUT", "VSENSE"]

# signoff reads the bench model of the SRAM rail into the deck, with $ROOT
# set to the project's root, so the deck runs from any run folder.
RAIL_MODEL = "$ROOT/build/sram/sram_rail_bench.spice"

# Reference levels
VREF_ACTIVE    = 0.6
VREF_RETENTION = 0.45
DIVIDER_GAIN   = 1.5

# Operating-point start values below VDD for the pass gate and pbias
GATE_BELOW_VDD  = 0.45
PBIAS_BELOW_VDD = 0.45

# Loop-gain sweep and fit band
SWEEP_START_HZ    = 1.0
SWEEP_STOP_HZ     = 1e9
POINTS_PER_DECADE = 50
FIT_LOW_HZ        = 1e3
FIT_HIGH_HZ       = 1e8


class BenchError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Analyses
# ---------------------------------------------------------------------------
# The Tian probe is VPROBE in series from VOUT to VSENSE with IINJ into VOUT.
# The first ac run injects a voltage and the second a current; ngspice's
# probe current flows from VSENSE to VOUT, so it enters the formula negated.

DC_CONTROL = """
.control
op
let vreg_v = v(vout)
let iq_ua = (-i(vdd) - i(vload)) * 1e6
print vreg_v
print iq_ua
.endc
"""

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

# Bench name, VREF, the net on VSENSE, whether VDD carries the ac source,
# the load on VOUT (the iload source or the SRAM rail model), analyses
BENCHES = {
    "dc":                  (VREF_ACTIVE,    "vout",   False, "iload", DC_CONTROL),
    "stb":                 (VREF_ACTIVE,    "vsense", False, "iload", STB_CONTROL),
    "stb_retention":       (VREF_RETENTION, "vsense", False, "iload", STB_CONTROL),
    "stb_array":           (VREF_ACTIVE,    "vsense", False, "array", STB_CONTROL),
    "stb_retention_array": (VREF_RETENTION, "vsense", False, "array", STB_CONTROL),
    "psrr":                (VREF_ACTIVE,    "vout",   True,  "iload", PSRR_CONTROL),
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
    vref, sense, supply_ac, load, control = BENCHES[bench]
    vout = vref * DIVIDER_GAIN
    nets = {"VDD": "vdd", "VSS": "0", "EN": "vdd", "VREF": "vref", "VOUT": "vout", "VSENSE": sense}

    lines = xschem._header(GENERATOR, bench)

    # Device under test
    lines.append("C {../xschem/ldo.sym} 0 0 0 0 {name=X1}")
    for number, (port, _, x, y) in enumerate(xschem.symbol_pins(PORTS, sizes.get("ports_dir")), 1):
        lines.append(_label(x, y, nets[port], number, 1 if x > 0 else 0))

    # Supply, reference and load
    supply = "dc \\{vdd\\} ac 1" if supply_ac else "dc \\{vdd\\}"
    lines += _source("vsource.sym", -300, 0, "VDD", supply, "vdd", "0", 11)
    lines += _source("vsource.sym", -400, 0, "VREF", f"dc {vref:g}", "vref", "0", 13)
    if load == "iload":
        lines += _source("vsource.sym", 300, 0, "VLOAD", "dc 0", "vout", "nload", 15)
        lines += _source("isource.sym", 300, 120, "ILOAD", "dc \\{iload\\}", "nload", "0", 17)
    else:
        rail = f".include {RAIL_MODEL}\nXRAIL vout 0 sram_rail"
        lines.append(f'C {{code.sym}} 300 200 0 0 {{name=RAIL only_toplevel=true value="{rail}"}}')

    # Loop probe
    if sense == "vsense":
        lines += _source("vsource.sym", 400, 0, "VPROBE", "dc 0 ac 1", "vsense", "vout", 19)
        lines += _source("isource.sym", 400, 120, "IINJ", "dc 0 ac 0", "0", "vout", 21)

    # The kit's rppd model warns of vmax during the operating-point
    # homotopy unless VOUT, the pass gate and pbias start near their values.
    nodeset = (f".nodeset v(vout)={vout:g} v(x1.gate)=\\{{vdd-{GATE_BELOW_VDD:g}\\}} "
               f"v(x1.pbias)=\\{{vdd-{PBIAS_BELOW_VDD:g}\\}}")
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


def main(argv):
    if len(argv) == 3 and argv[0] == "write":
        for path in write(argv[1], argv[2]):
            print(path)
        return
    if len(argv) in (1, 2) and argv[0] == "fit":
        folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        for name, value in fit_figures(folder).items():
            print(f"{name} = {value:.6g}")
        return
    raise SystemExit(f"usage: {GENERATOR} write SIZES.json OUT_DIR\n"
                     f"       {GENERATOR} fit [RUN_FOLDER]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, KeyError, json.JSONDecodeError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"ldo bench: {error}")
