# ===========================================================================
#  loop.py                Small-signal loop model of the LDO
# ===========================================================================
# The regulating loop of the slide "Low Drop-out regulator" in Biasing,
# References and Regulators, part 1. The error amplifier (Gma, Roa) drives
# the pass gate, M1 drives VOUT, and the divider R1/R2 feeds the tap back to
# the amplifier input. Cc, with Rz in series, bridges the pass gate and VOUT.

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


PM_ROW_DEG        = 45.0     # phase_margin row of the limits file
POINTS_PER_DECADE = 200
SPAN_BELOW        = 1e3      # grid start below the lowest pole
SPAN_ABOVE        = 1e3      # grid end above the highest pole or the GBW
ZERO_EIGENVALUE   = 1e-12    # relative size of a 1/s eigenvalue taken as zero
REAL_POLE         = 1e-9     # relative imaginary part dropped from a pole

GATE, OUT, TAP, JUNCTION = 0, 1, 2, 3


# ---------------------------------------------------------------------------
#  Parameters
# ---------------------------------------------------------------------------

POSITIVE  = ("gma", "roa", "gm1", "rl", "r1", "r2", "fold_pole_hz", "mirror_pole_hz")
UNBOUNDED = ("rl", "fold_pole_hz", "mirror_pole_hz")


@dataclass(frozen=True)
class LoopParams:
    """Small-signal elements of the loop, all in SI units.

    c1 is the gate node's capacitance to ground without Cgs1. rl may be
    math.inf for no external load. amp_supply_gain is the fraction of a VDD
    ripple seen at the amplifier output with its input held. fold_pole_hz
    and mirror_pole_hz are the amplifier's own poles at the fold node and
    at the mirror's diode; math.inf leaves either out.
    """
    gma:  float = None
    roa:  float = None
    c1:   float = None
    cgs1: float = None
    cgd1: float = None
    gm1:  float = None
    gds1: float = None
    rl:   float = None
    cl:   float = None
    cc:   float = None
    rz:   float = 0.0
    r1:   float = None
    r2:   float = None
    ctap: float = None
    cff:  float = 0.0
    amp_supply_gain: float = 0.0
    fold_pole_hz:   float = math.inf
    mirror_pole_hz: float = math.inf

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise LoopError(f"loop parameter {field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise LoopError(f"loop parameter {field.name} must be a number, not {value!r}")
            value = float(value)
            if math.isnan(value) or (math.isinf(value) and field.name not in UNBOUNDED):
                raise LoopError(f"loop parameter {field.name} is {value}, not a finite value")
            if value < 0:
                raise LoopError(f"loop parameter {field.name} = {value:g} is negative")
            if field.name in POSITIVE and value == 0:
                raise LoopError(f"loop parameter {field.name} must be positive")
            object.__setattr__(self, field.name, value)

    @classmethod
    def from_mapping(cls, values):
        names = {field.name for field in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise LoopError(f"unknown loop parameters: {', '.join(unknown)}")
        return cls(**values)


def _check_params(p):
    if not isinstance(p, LoopParams):
        raise LoopError(f"expected LoopParams, got {type(p).__name__}")
    return p


def _load_conductance(p):
    """1/R'L with R'L = rl || (r1 + r2) || 1/gds1."""
    return 1.0 / p.rl + 1.0 / (p.r1 + p.r2) + p.gds1


def _hz(omega):
    return omega / (2.0 * math.pi)


# ---------------------------------------------------------------------------
#  Lecture figures
# ---------------------------------------------------------------------------

def dc_loop_gain(p):
    """Loop gain at DC around the loop, Gma Roa gm1 R'L R2 / (R1 + R2).

    The lecture's L(0) = Gma Roa gm1 R'L runs from the amplifier output to
    VOUT. The divider's feedback factor R2 / (R1 + R2) multiplies it to give
    the gain around the loop, broken at the amplifier input.
    """
    _check_params(p)
    beta = p.r2 / (p.r1 + p.r2)
    return p.gma * p.roa * p.gm1 / _load_conductance(p) * beta


def lecture_poles(p):
    """The two uncoupled poles (fpa, fpL) in Hz, 1/(Roa C'1) and 1/(R'L CL).

    C'1 = C1 + Cgs1 + Cgd1, because Cgd1 also loads the gate.
    """
    _check_params(p)
    c1_total = p.c1 + p.cgs1 + p.cgd1
    pole_amp = math.inf if c1_total == 0 else _hz(1.0 / (p.roa * c1_total))
    pole_load = math.inf if p.cl == 0 else _hz(_load_conductance(p) / p.cl)
    return pole_amp, pole_load


# ---------------------------------------------------------------------------
#  Two-node solution
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class TwoNode:
    """Poles as the lecture's wp / 2 pi (a root at s = -2 pi f), zero as the
    root itself in Hz (positive in the right half-plane)."""
    poles_hz: tuple
    zero_hz:  float


def _pole_value(root):
    frequency = -root / (2.0 * math.pi)
    if abs(frequency.imag) <= REAL_POLE * abs(frequency):
        return float(frequency.real)
    return complex(frequency)


def two_node(p):
    """Poles and zero of the gate and VOUT nodes with Cc + Cgd1 bridging them.

    This is the quadratic of the slide "Regulator Feedback analysis AC poles"
    with the bridging capacitor between the pass gate and VOUT.

    The denominator is G1 GL + s [G1 (CL + Cb) + GL (C'1 + Cb) + gm1 Cb]
    + s^2 [C'1 CL + Cb (C'1 + CL)], with G1 = 1/Roa, GL = 1/R'L, C'1 = C1 +
    Cgs1 and Cb = Cc + Cgd1. The divider tap and Cff are left out, and Rz
    moves only the zero, to 1/(Cb (1/gm1 - Rz)).
    """
    _check_params(p)
    g1, gl = 1.0 / p.roa, _load_conductance(p)
    c1_total, bridge = p.c1 + p.cgs1, p.cc + p.cgd1
    a0 = g1 * gl
    a1 = g1 * (p.cl + bridge) + gl * (c1_total + bridge) + p.gm1 * bridge
    a2 = c1_total * p.cl + bridge * (c1_total + p.cl)

    # Stable quadratic roots, an infinite pole where a coefficient vanishes
    if a2 == 0 and a1 == 0:
        poles = (math.inf, math.inf)
    elif a2 == 0:
        poles = (_hz(a0 / a1), math.inf)
    else:
        root = np.sqrt(complex(a1 * a1 - 4.0 * a2 * a0))
        q = -0.5 * (a1 + root)
        poles = tuple(sorted((_pole_value(q / a2), _pole_value(a0 / q)), key=abs))

    if bridge == 0:
        zero = math.inf
    else:
        delay = 1.0 / p.gm1 - (p.rz if p.cc > 0 else 0.0)
        zero = math.inf if delay == 0 else _hz(1.0 / (bridge * delay))
    return TwoNode(poles, zero)


# ---------------------------------------------------------------------------
#  Node solution
# ---------------------------------------------------------------------------

def _stamp(matrix, a, b, value):
    matrix[a, a] += value
    if b is not None:
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value


def network(p):
    """Conductance and capacitance matrices (G, C) of the open loop.

    Nodes are GATE, OUT, TAP and, when rz > 0, JUNCTION between Cc and Rz.
    The pass device's source is at AC ground.
    """
    _check_params(p)
    size = 4 if p.rz > 0 else 3
    g = np.zeros((size, size))
    c = np.zeros((size, size))

    _stamp(g, GATE, None, 1.0 / p.roa)
    _stamp(g, OUT, None, p.gds1 + 1.0 / p.rl)
    _stamp(g, OUT, TAP, 1.0 / p.r1)
    _stamp(g, TAP, None, 1.0 / p.r2)
    g[OUT, GATE] += p.gm1

    _stamp(c, GATE, None, p.c1 + p.cgs1)
    _stamp(c, GATE, OUT, p.cgd1)
    _stamp(c, OUT, None, p.cl)
    _stamp(c, OUT, TAP, p.cff)
    _stamp(c, TAP, None, p.ctap)
    if p.rz > 0:
        _stamp(c, GATE, JUNCTION, p.cc)
        _stamp(g, JUNCTION, OUT, 1.0 / p.rz)
    else:
        _stamp(c, GATE, OUT, p.cc)
    return g, c


def _frequencies(freqs):
    try:
        values = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise LoopError(f"frequencies must be numbers, not {freqs!r}") from None
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise LoopError("frequencies must be finite and non-negative")
    return values


def amplifier_response(p, s):
    """Gma(s) / Gma: the fold node's pole on both halves of the signal, and
    the mirror's pole on the half that crosses it, which leaves a zero at
    twice the mirror's pole."""
    fold = 1.0 / (1.0 + s / (2.0 * math.pi * p.fold_pole_hz))
    mirror = 2.0 * math.pi * p.mirror_pole_hz
    return fold * (1.0 + s / (2.0 * mirror)) / (1.0 + s / mirror)


def _solve(g, c, freqs, source, coupling=None):
    s = 2j * math.pi * freqs.reshape(-1)
    matrices = g[None, :, :] + s[:, None, None] * c[None, :, :]
    if coupling is not None:
        matrices = matrices + coupling(s)
    sources = source(s)
    return np.linalg.solve(matrices, sources[:, :, None])[:, :, 0]


def loop_gain(p, freqs):
    """L(j 2 pi f), positive at DC, for the loop broken at the amplifier input.

    A test voltage at the amplifier input injects Gma vtest into the gate, so
    a rising tap raises the gate, and L = -v(tap) / vtest.
    """
    g, c = network(p)
    values = _frequencies(freqs)

    def source(s):
        current = np.zeros((s.size, g.shape[0]), dtype=complex)
        current[:, GATE] = p.gma * amplifier_response(p, s)
        return current

    gain = -_solve(g, c, values, source)[:, TAP]
    if values.ndim == 0:
        return complex(gain[0])
    return gain.reshape(values.shape)


def poles(p):
    """Natural frequencies of the open loop as wp / 2 pi, sorted by magnitude.

    The roots of det(G + s C) are taken as 1/s = eig(-G^-1 C). G is never
    singular because every node has a resistive path to ground, and a zero
    eigenvalue marks a node without capacitance (a pole at infinity).
    """
    g, c = network(p)
    inverse = np.linalg.eigvals(-np.linalg.solve(g, c))
    largest = np.max(np.abs(inverse))
    if largest == 0:
        return ()
    kept = inverse[np.abs(inverse) > ZERO_EIGENVALUE * largest]
    return tuple(sorted((_pole_value(1.0 / value) for value in kept), key=abs))


# ---------------------------------------------------------------------------
#  Margins
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Margins:
    l0_db:    float
    ugf_hz:   float
    pm_deg:   float
    poles_hz: tuple


def margins(p):
    """DC gain, unity-gain frequency and phase margin of the node solution.

    The phase is unwrapped from DC, and the margin is 180 degrees plus the
    phase at the single 0 dB crossing.
    """
    l0 = dc_loop_gain(p)
    roots = poles(p)
    magnitudes = [abs(value) for value in roots]
    if not magnitudes:
        raise LoopError("the loop has no capacitance, so it has no poles and no 0 dB crossing")

    low = min(magnitudes) / SPAN_BELOW
    high = max(max(magnitudes), l0 * min(magnitudes)) * SPAN_ABOVE
    count = int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1
    grid = np.concatenate(([0.0], np.logspace(math.log10(low), math.log10(high), count)))
    gain = loop_gain(p, grid)
    magnitude = np.abs(gain)

    if magnitude[-1] >= 1.0:
        raise LoopError(f"|L| is still {20 * math.log10(magnitude[-1]):.1f} dB at {high:.3g} Hz")
    above = magnitude >= 1.0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise LoopError(f"L(0) = {20 * math.log10(l0):.1f} dB, so the loop gain never crosses 0 dB")
    if crossings.size > 1:
        places = ", ".join(f"{grid[index + 1]:.3g} Hz" for index in crossings)
        raise LoopError(f"the loop gain crosses 0 dB {crossings.size} times (near {places})")

    index = int(crossings[0])
    if index == 0:
        raise LoopError("the loop gain crosses 0 dB below the grid's first frequency")
    ugf = 10.0 ** brentq(lambda x: math.log(abs(loop_gain(p, 10.0 ** x))),
                         math.log10(grid[index]), math.log10(grid[index + 1]), xtol=1e-12)

    # Take the branch of the phase at the crossing nearest the unwrapped grid
    unwrapped = np.unwrap(np.angle(gain))
    phase = math.atan2(loop_gain(p, ugf).imag, loop_gain(p, ugf).real)
    phase += 2.0 * math.pi * round((unwrapped[index] - phase) / (2.0 * math.pi))
    return Margins(20.0 * math.log10(l0), ugf, 180.0 + math.degrees(phase), roots)


# ---------------------------------------------------------------------------
#  Supply rejection
# ---------------------------------------------------------------------------

def supply_gain(p, freqs):
    """v(vout) / v(vdd) with the loop closed through the divider.

    VDD enters through the pass device (gm1 and gds1 referred to its source),
    through Cgs1 into the gate, and through the amplifier output as a Norton
    current amp_supply_gain vdd / Roa.
    """
    g, c = network(p)
    values = _frequencies(freqs)

    def coupling(s):
        term = np.zeros((s.size, *g.shape), dtype=complex)
        term[:, GATE, TAP] = -p.gma * amplifier_response(p, s)
        return term

    def source(s):
        current = np.zeros((s.size, g.shape[0]), dtype=complex)
        current[:, GATE] = s * p.cgs1 + p.amp_supply_gain / p.roa
        current[:, OUT] = p.gm1 + p.gds1
        return current

    gain = _solve(g, c, values, source, coupling)[:, OUT]
    if values.ndim == 0:
        return complex(gain[0])
    return gain.reshape(values.shape)


def psrr_db(p, freq):
    """PSRR = 20 log10 |v(vdd) / v(vout)| in dB.

    The slide "Classic linear regulator implementation" writes 10 log10 for
    this voltage ratio, which is read as 20 log10.
    """
    gain = np.abs(supply_gain(p, freq))
    if np.any(gain == 0):
        raise LoopError("VOUT carries none of the supply, so the PSRR is unbounded")
    rejection = -20.0 * np.log10(gain)
    return float(rejection) if np.ndim(rejection) == 0 else rejection


# ---------------------------------------------------------------------------
#  Case selection
# ---------------------------------------------------------------------------

def _figure(result, key):
    if callable(key):
        return key(result)
    if isinstance(result, Mapping):
        if key not in result:
            raise LoopError(f"result has no figure {key!r}")
        return result[key]
    if not hasattr(result, key):
        raise LoopError(f"result has no figure {key!r}")
    return getattr(result, key)


def worst(results, key, lowest=True):
    """(case, figure) of the case with the least figure, or the greatest one.

    results is a mapping or a list of (case, result) pairs, and key is an
    attribute or item name or a function of the result. Equal figures go to
    the first case given.
    """
    pairs = list(results.items()) if isinstance(results, Mapping) else list(results)
    if not pairs:
        raise LoopError("no cases to pick the worst from")
    names = set()
    chosen = None
    for pair in pairs:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise LoopError(f"expected a (case, result) pair, got {pair!r}")
        case, result = pair
        if case in names:
            raise LoopError(f"case {case!r} is given twice")
        names.add(case)
        figure = _figure(result, key)
        if isinstance(figure, bool) or not isinstance(figure, numbers.Real) or not math.isfinite(figure):
            raise LoopError(f"case {case!r} has figure {figure!r}, not a finite number")
        if chosen is None or (figure < chosen[1] if lowest else figure > chosen[1]):
            chosen = (case, float(figure))
    return chosen


@dataclass(frozen=True)
class CcChoice:
    cc:              float
    worst_case:      str
    pm_deg:          float
    pm_by_case:      dict
    half_pm_by_case: dict
    half_worst_case: str
    half_pm_deg:     float
    half_fails_row:  bool


def _margin_of(case, p, cc):
    try:
        return margins(replace(p, cc=cc)).pm_deg
    except LoopError as error:
        raise LoopError(f"case {case!r} with Cc = {cc:.3g} F: {error}") from None


def choose_cc(params_by_case, cc_values, pm_min=50.0):
    """Smallest Cc of an ascending list whose worst phase margin meets pm_min.

    The margins with Cc/2 are reported beside it, to show whether the
    cc_half fault falls below the 45 degree row. A candidate at which some
    case has no single 0 dB crossing does not fit.
    """
    if not isinstance(params_by_case, Mapping) or not params_by_case:
        raise LoopError("params_by_case must be a non-empty mapping of case to LoopParams")
    for case, p in params_by_case.items():
        if not isinstance(p, LoopParams):
            raise LoopError(f"case {case!r} is a {type(p).__name__}, not LoopParams")
    values = list(cc_values)
    if not values:
        raise LoopError("no Cc values to choose from")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise LoopError(f"Cc value {value!r} must be a positive finite number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LoopError("Cc values must be in ascending order without repeats")
    if isinstance(pm_min, bool) or not isinstance(pm_min, numbers.Real) or not math.isfinite(pm_min):
        raise LoopError(f"pm_min {pm_min!r} must be a finite number")

    misses = []
    for cc in values:
        try:
            by_case = {case: _margin_of(case, p, cc) for case, p in params_by_case.items()}
        except LoopError as error:
            misses.append(str(error))
            continue
        case, margin = worst(by_case, lambda value: value)
        if margin < pm_min:
            misses.append(f"Cc = {cc:.3g} F: {margin:.1f} degrees at {case!r}")
            continue

        half = {case: _margin_of(case, p, cc / 2.0) for case, p in params_by_case.items()}
        half_case, half_margin = worst(half, lambda value: value)
        return CcChoice(cc, case, margin, by_case, half, half_case, half_margin,
                        half_margin < PM_ROW_DEG)

    raise LoopError(f"no Cc value gives {pm_min:g} degrees at every case ({'; '.join(misses)})")
