# ===========================================================================
#  transient.py           Time-domain model of load steps and the wake
# ===========================================================================
# The pass gate and VOUT as nodes bridged by Cc and Rz. The pass device
# comes from the tables, the amplifier is a transconductance that saturates
# at its tail current, and gate_boost follows its circuit: the detector node
# rides on VOUT through Cdet and relaxes through the diode, the diode's
# current grows exponentially as VOUT falls, the mirror of it charges node m
# against the sink, node m lifts the switch's gate through the coupling MIM,
# and the degenerated switch pulls the pass gate down through the current
# limit while the arm comparator, a lag, holds the tap below VREF plus its
# offset.

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from nahwake import kit, regulator, tables
from nahwake.regulator import (BOOST_ARM, BOOST_FAST, BOOST_PAIR, BOOST_REST, BOOST_SINK, BOOST_SWITCH, Mos, device,
                               replica_size, vgs_for)


class TransientError(ValueError):
    pass


THERMAL_V     = 8.617e-5        # V/K, k/q
SLOPE_FACTOR  = 1.35            # weak-inversion slope of the detector and the arm pair
STEP_START    = 1e-6            # s, load step edge
STEP_EDGE     = 100e-9          # s
RELEASE_START = 5e-6            # s
STOP          = 9e-6            # s
RECOVER_BAND  = 0.02            # VOUT back within 2% of its set point
SETTLE_BAND   = 0.02
MAX_STEP      = 0.5e-9          # s, solver step bound, well below the boost's response
SMOOTH_V      = 2e-3            # V, width of the comparator's and the rails' edges

# Mismatch of the kit's thin-oxide devices, sigma of the VGS difference of
# a pair of equal 1 um2 devices over the square root of two, from 120
# samples of 2 um by 1 um pairs at tt_27 and 1 uA
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.5
OFFSET_SIGMAS  = 3.0

# Wiring on node m and on the switch's gate, from the extracted node m of
# the first drawn gate_boost (5.9 fF)
NODE_WIRE_F = 5e-15
GATE2_WIRE_F = 2e-15


@dataclass(frozen=True)
class Model:
    """Elements of one corner and supply end; SI units."""
    vdd:        float
    vout:       float           # set point
    vref:       float
    r_divider:  float           # R1 + R2
    cl:         float           # VOUT to ground, Cdet and the SRAM included
    cc:         float
    rz:         float           # in series with Cc, at the VOUT end
    c_gate:     float           # pass gate to ground and to VDD
    c_bridge:   float           # pass gate to VOUT, the pass device's own
    gma:        float
    i_amp:      float           # amplifier output current limit (its tail)
    cdet:       float
    i_bias:     float           # detector diode's rest current
    slope:      float           # its weak-inversion slope n kT/q
    ratio:      float           # mirror current over the diode's
    i_sink:     float           # the sink that the mirror must outrun
    t_detector: float           # detector node time constant, Cdet over the diode
    c_m:        float           # node m, the coupling MIM's load included
    v_knee:     float           # node m below which the sink leaves saturation
    v_knee_p:   float           # and VDD less node m, below which the mirror does
    g_out:      float           # output conductance of the mirror and the sink on node m
    coupling:   float           # share of node m's rise that reaches the switch's gate
    t_restore:  float           # time constant of the switch gate's return to vr
    i_limit:    float           # boost peak current
    arm_offset: float           # tap above VREF at which the boost disarms
    t_arm:      float           # arm comparator response time
    pass_id:    object          # function (vsg, vsd) -> pass current
    switch:     object          # function (rise of the switch's gate) -> switch current

    def __post_init__(self):
        for name in ("vdd", "vout", "vref", "r_divider", "cl", "cc", "rz", "c_gate", "c_bridge", "gma", "i_amp", "cdet",
                     "i_bias", "slope", "ratio", "i_sink", "t_detector", "c_m", "v_knee", "v_knee_p", "g_out", "coupling",
                     "t_restore", "i_limit",
                     "arm_offset", "t_arm"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TransientError(f"model element {name} is {value!r}, not a finite number")
            if value < 0 or (value == 0 and name not in ("cdet", "i_limit", "arm_offset", "rz", "c_bridge", "g_out")):
                raise TransientError(f"model element {name} = {value:g} must be positive")
        if self.coupling > 1:
            raise TransientError(f"model element coupling = {self.coupling:g} cannot exceed 1")
        for name in ("pass_id", "switch"):
            if not callable(getattr(self, name)):
                raise TransientError(f"model element {name} must be a function")

    def mirror(self, fall, m):
        """The mirror's current at a fall of the detector node, less as node
        m comes within the mirror's saturation voltage of VDD."""
        headroom = min(max((self.vdd - m) / self.v_knee_p, 0.0), 1.0)
        return self.ratio * self.i_bias * math.exp(fall / self.slope) * headroom

    def sink(self, m):
        """The sink's current, less in its triode region, and the output
        conductance of both devices, which sets node m where they are equal."""
        return self.i_sink * min(max(m / self.v_knee, 0.0), 1.0) + self.g_out * m

    def rest_of_m(self):
        """Node m at rest, where the mirror's and the sink's currents meet."""
        return brentq(lambda m: self.mirror(0.0, m) - self.sink(m), 0.0, self.vdd, xtol=1e-7)


def load_step(start=STEP_START, release=RELEASE_START, low=10e-6, high=1e-3, edge=STEP_EDGE):
    """Load current of the step and of the release, as a function of time."""
    def current(t):
        if t < start:
            return low
        if t < start + edge:
            return low + (high - low) * (t - start) / edge
        if t < release:
            return high
        if t < release + edge:
            return high - (high - low) * (t - release) / edge
        return low
    return current


def _gate_at(model, current):
    """Gate voltage at which the pass device carries current with VOUT at its set point."""
    vsd = model.vdd - model.vout
    error = lambda gate: model.pass_id(model.vdd - gate, vsd) - current
    low, high = 0.0, model.vdd - 0.05
    if error(low) < 0 or error(high) > 0:
        raise TransientError(f"no pass-gate voltage carries {current * 1e6:.3g} uA")
    return brentq(error, low, high, xtol=1e-7)


def simulate(model, load, stop=STOP):
    """Time, VOUT, gate and boost current of the model under a load."""
    beta = model.vref / model.vout
    i0 = load(0.0) + model.vout / model.r_divider
    gate0 = _gate_at(model, i0)
    m0 = model.rest_of_m()
    # Nodes: gate, the Cc-Rz junction, VOUT. Without Rz the junction is
    # VOUT itself, through a resistance far below any other in the loop.
    rz = max(model.rz, 1.0)
    cg, cc, cb, cl = model.c_gate, model.cc, model.c_bridge, model.cl
    inverse = np.linalg.inv(np.array([[cg + cc + cb, -cc, -cb], [-cc, cc, 0.0], [-cb, 0.0, cl + cb]]))

    # The coupling MIM holds the switch's gate at vr plus the rise of node m
    # above its level held, which follows node m through the restore
    def boost_current(m, held, armed):
        rise = model.coupling * (m - held)
        return min(model.switch(rise), model.i_limit) * armed if rise > 0 else 0.0

    def rates(t, state):
        gate, junction, vout, filtered, m, held, armed = state
        vsg, vsd = model.vdd - gate, max(model.vdd - vout, 0.0)
        error = beta * vout - model.vref
        i_amp = model.i_amp * math.tanh(model.gma * error / model.i_amp)

        # Detector: the diode node follows VOUT's fall above its relaxation
        # (filtered), so the diode's current and its mirror's grow; node m
        # charges by the mirror's excess over the sink. The comparator is
        # smooth over a few mV, so that the solver does not chatter.
        fall = min(filtered - vout, 10 * model.slope)
        d_m = (model.mirror(fall, m) - model.sink(m)) / model.c_m
        arm = 0.5 * (1.0 + math.tanh((model.arm_offset - error) / SMOOTH_V))
        i_boost = boost_current(m, held, armed)

        i_zero = (vout - junction) / rz
        i_out = model.pass_id(vsg, vsd) - load(t) - vout / model.r_divider - i_zero
        d_gate, d_junction, d_vout = inverse @ np.array([i_amp - i_boost, i_zero, i_out])
        return [d_gate, d_junction, d_vout, (vout - filtered) / model.t_detector, d_m,
                (m - held) / model.t_restore, (arm - armed) / model.t_arm]

    solution = solve_ivp(rates, (0.0, stop), [gate0, model.vout, model.vout, model.vout, m0, m0, 1.0],
                         method="LSODA", max_step=MAX_STEP, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise TransientError(f"the transient model did not solve: {solution.message}")
    t, (gate, _, vout, _, m, held, armed) = solution.t, solution.y
    boost = np.array([boost_current(*values) for values in zip(m, held, armed)])
    return t, vout, gate, boost


def step_figures(model, load_low=10e-6, load_high=1e-3):
    """Undershoot and overshoot in mV, and the recovery after the release in us."""
    load = load_step(low=load_low, high=load_high)
    t, vout, _, boost = simulate(model, load)
    before = vout[t < STEP_START][-1]
    during = (t >= STEP_START) & (t < RELEASE_START)
    after = t >= RELEASE_START
    undershoot = before - vout[during].min()
    overshoot = vout[after].max() - before
    outside = np.flatnonzero(after & (np.abs(vout - model.vout) > RECOVER_BAND * model.vout))
    recover = 0.0 if outside.size == 0 else t[outside[-1]] - RELEASE_START
    if outside.size and outside[-1] == len(t) - 1:
        raise TransientError("VOUT is still outside its band at the end of the release")
    return {"undershoot_mv": float(undershoot * 1e3), "overshoot_mv": float(overshoot * 1e3),
            "release_recover_us": float(recover * 1e6), "boost_peak_ua": float(boost.max() * 1e6)}


# The boost's threshold (its sink), response (node m) and peak, each moved
# by 25% either way, and the detector's and the arm's offsets at three
# sigma, whose sizes a corner's model carries
BOOST_VARIATIONS = {
    "nominal":          {},
    "threshold +25%":   {"i_sink": 1.25},
    "threshold -25%":   {"i_sink": 0.75},
    "response +25%":    {"c_m": 1.25},
    "response -25%":    {"c_m": 0.75},
    "peak +25%":        {"i_limit": 1.25},
    "peak -25%":        {"i_limit": 0.75},
    "detector +3 sigma": "detector +",
    "detector -3 sigma": "detector -",
    "arm +3 sigma":      "arm +",
    "arm -3 sigma":      "arm -",
}


def varied(model, factor, offsets=None):
    """The model with some of its elements scaled, {name: scale}, or moved
    by its offsets at three sigma, "detector +" and the like, from
    offsets = {"detector": relative sink offset, "arm": arm offset in V}."""
    if isinstance(factor, str):
        if offsets is None:
            raise TransientError(f"variation {factor!r} needs the model's offsets")
        which, sign = factor.split()
        sign = 1.0 if sign == "+" else -1.0
        if which == "detector":
            return replace(model, i_sink=model.i_sink * (1 + sign * offsets["detector"]))
        if which == "arm":
            return replace(model, arm_offset=max(model.arm_offset + sign * offsets["arm"], 0.0))
        raise TransientError(f"unknown offset variation {factor!r}")
    return replace(model, **{name: getattr(model, name) * scale for name, scale in factor.items()})


def worst(results, key, greatest=True):
    """(case, figure) of the greatest (or least) figure; ties keep the first."""
    pairs = list(results.items()) if isinstance(results, dict) else list(results)
    if not pairs:
        raise TransientError("no results to pick a worst from")
    chosen = None
    for case, result in pairs:
        value = result.get(key) if isinstance(result, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransientError(f"case {case!r} has no finite figure {key}")
        if chosen is None or (value > chosen[1] if greatest else value < chosen[1]):
            chosen = (case, float(value))
    return chosen


# ---------------------------------------------------------------------------
#  Settle after EN
# ---------------------------------------------------------------------------

def settle_terms(model, t_bias, gate_threshold, ugf_hz):
    """Terms of the settle time after EN in us: the bias start-up (from a
    simulated run), the pass gate's fall from VDD until the pass device
    conducts, driven by the amplifier's tail current into the gate and Cc
    while VOUT is still at 0 V, the Miller slew of VOUT to the 2% band at
    the tail current over Cc, and the linear settling to 2% at the loop's
    unity-gain frequency."""
    for name, value in (("t_bias", t_bias), ("gate_threshold", gate_threshold), ("ugf_hz", ugf_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TransientError(f"settle input {name} = {value!r} must be a positive number")
    pre_slew = (model.c_gate + model.cc) * gate_threshold / model.i_amp
    slew = (1 - SETTLE_BAND) * model.vout * model.cc / model.i_amp
    linear = math.log(1 / SETTLE_BAND) / (2 * math.pi * ugf_hz)
    return {"bias_us": t_bias * 1e6, "pre_slew_us": pre_slew * 1e6, "slew_us": slew * 1e6,
            "linear_us": linear * 1e6, "settle_us": (t_bias + pre_slew + slew + linear) * 1e6}


# ---------------------------------------------------------------------------
#  Elements of a corner from the tables
# ---------------------------------------------------------------------------

PASS_GRID_VSG  = 0.01     # V, steps of the pass device's current grid
PASS_GRID_VSD  = 0.02
SWITCH_GRID_V  = 0.005    # V, steps of the switch's gate rise
SWITCH_RISE_V  = 1.0      # V, the highest rise the switch's curve covers
SWITCH_VDS_V   = 0.3      # V across the switch while it conducts
RESTORE_VDS_V  = 0.05     # V across the restore, where its conductance is taken


def pass_current_function(state, size, vdd):
    """The pass device's current on a grid of VSG and VSD, interpolated, so
    that the transient model does not search the tables at every step."""
    from scipy.interpolate import RegularGridInterpolator
    top = min(vdd, tables.VOLTAGE_MAX)
    vsg = np.arange(0.0, top + 1e-9, PASS_GRID_VSG)
    vsd = np.arange(0.0, top + 1e-9, PASS_GRID_VSD)
    grid = np.array([[device(state.pmos, size).id(g, d) for d in vsd] for g in vsg])
    interpolate = RegularGridInterpolator((vsg, vsd), grid)

    def current(gate_drive, drain):
        return float(interpolate([[min(max(gate_drive, 0.0), top), min(max(drain, 0.0), top)]])[0])
    return current


def replica_voltage(design, state, amp, unit, vdd):
    """The switch gate's rest voltage vr: the replica diode at the current
    of its PBIAS copy. At ff_85 it lies below the 50 mV where the bias
    solver starts, so the search here starts at 1 mV."""
    replica = device(state.nmos, replica_size(design))
    current = regulator.replica_current(state, amp, unit, vdd)
    error = lambda vgs: replica.id(vgs, vgs) - current
    low, high = 1e-3, min(vdd, tables.VOLTAGE_MAX)
    if error(low) > 0 or error(high) < 0:
        raise TransientError(f"{state.name}: no VGS of the replica carries {current * 1e9:.3g} nA")
    return brentq(error, low, high, xtol=1e-7)


def switch_function(state, vr, r_s):
    """The degenerated switch's current against the rise of its gate above
    vr, solved on a grid and interpolated."""
    switch = device(state.nmos, BOOST_SWITCH)
    rises = np.arange(0.0, SWITCH_RISE_V + 1e-9, SWITCH_GRID_V)
    currents = []
    for rise in rises:
        gate = min(vr + rise, tables.VOLTAGE_MAX)
        free = switch.id(gate, SWITCH_VDS_V)
        if free * r_s < 1e-6:
            currents.append(free)
            continue
        currents.append(brentq(lambda current: switch.id(max(gate - current * r_s, 0.0), SWITCH_VDS_V) - current,
                               0.0, free, xtol=1e-12))
    currents = np.array(currents)

    def current(rise):
        return float(np.interp(rise, rises, currents))
    return current


def offsets(design, state, amp, unit):
    """Three-sigma offsets of the boost: the sink against the mirror, as a
    share of the sink, and the arm comparator's input offset in V."""
    boost = design["boost"]
    p, n = state.pmos, state.nmos
    area_p = BOOST_FAST.w * BOOST_FAST.l
    sigma_p = AVT_PMOS_MV_UM * 1e-3 * math.sqrt(1 / area_p + 1 / (area_p * boost["mirror_ratio"]))
    area_n = BOOST_SINK.w * BOOST_SINK.l
    sigma_n = AVT_NMOS_MV_UM * 1e-3 * math.sqrt(1 / area_n + 1 / (area_n * boost["sink_units"]))
    vgs_n = vgs_for(n, BOOST_SINK, unit, None)
    gm_id_n = n.gm_id(BOOST_SINK.w, BOOST_SINK.l, vgs_n, vgs_n, 0.0)
    vsg_p = vgs_for(p, BOOST_FAST, unit, None)
    gm_id_p = p.gm_id(BOOST_FAST.w, BOOST_FAST.l, vsg_p, vsg_p, 0.0)
    detector = OFFSET_SIGMAS * math.hypot(sigma_p * gm_id_p, sigma_n * gm_id_n)

    area_pair = BOOST_PAIR.w * BOOST_PAIR.l
    sigma_pair = AVT_NMOS_MV_UM * 1e-3 * math.sqrt(1 / area_pair + 1 / (area_pair * boost["arm_ratio"]))
    area_load = amp.unit_p.w * amp.unit_p.l * amp.unit_p.ng
    vgs_pair = vgs_for(n, BOOST_PAIR, unit / 3, None)
    gm_pair = n.gm_id(BOOST_PAIR.w, BOOST_PAIR.l, vgs_pair, vgs_pair, 0.0)
    vsg_load = vgs_for(p, amp.unit_p, unit / 2, None)
    gm_load = p.gm_id(amp.unit_p.w, amp.unit_p.l, vsg_load, vsg_load, 0.0)
    sigma_load = AVT_PMOS_MV_UM * 1e-3 * math.sqrt(2 / area_load) * gm_load / gm_pair
    return {"detector": detector, "arm": OFFSET_SIGMAS * math.hypot(sigma_pair, sigma_load)}


def boost_elements(design, state, amp, unit, vdd, gate, r_s):
    """gate_boost's detector, node m, switch and peak at one corner, from
    the tables."""
    boost = design["boost"]
    p, n = state.pmos, state.nmos
    side = design["loop"]["cc_unit_um"]
    cdet = boost["cdet_units"] * regulator.cmim_capacitance(side, side, state.name)
    vsg = vgs_for(p, BOOST_FAST, unit, None)
    gm = device(p, BOOST_FAST).gm(vsg, vsg)
    mirror = regulator.boost_mirror_current(design, state, unit, vdd)
    node = (1 + boost["mirror_ratio"]) * abs(p.total("cgg", BOOST_FAST.w, 1, BOOST_FAST.l, vsg, vsg, 0.0))

    # Node m: the drains of the mirror and the sink, and the coupling MIM in
    # series with the switch's gate
    vr = replica_voltage(design, state, amp, unit, vdd)
    couple = regulator.cmim_capacitance(boost["couple_um"], boost["couple_um"], state.name)
    c_gate2 = abs(n.total("cgg", BOOST_SWITCH.w, BOOST_SWITCH.ng, BOOST_SWITCH.l, vr, SWITCH_VDS_V, 0.0)) + GATE2_WIRE_F
    c_m = (abs(p.total("cjd", BOOST_FAST.w, int(boost["mirror_ratio"]), BOOST_FAST.l, vsg, 0.5, 0.0))
           + abs(n.total("cjd", BOOST_SINK.w, int(boost["sink_units"]), BOOST_SINK.l, 0.3, 0.5, 0.0))
           + couple * c_gate2 / (couple + c_gate2) + NODE_WIRE_F)
    vbb = vgs_for(n, BOOST_SINK, unit, None)
    knee = n.lookup("vdss", BOOST_SINK.w, BOOST_SINK.l, vbb, 0.3, 0.0)
    knee_p = p.lookup("vdss", BOOST_FAST.w, BOOST_FAST.l, vsg, 0.3, 0.0)
    g_out = (abs(n.total("gds", BOOST_SINK.w, int(boost["sink_units"]), BOOST_SINK.l, vbb, 0.3, 0.0))
             + abs(p.total("gds", BOOST_FAST.w, int(boost["mirror_ratio"]), BOOST_FAST.l, vsg, 0.8, 0.0)))
    limit = device(n, regulator.limit_size(design, amp)).id(vbb, 0.3)
    arm_node = abs(n.total("cgg", BOOST_ARM.w, BOOST_ARM.ng, BOOST_ARM.l, 0.6, 0.1, 0.0)) + 2 * GATE2_WIRE_F

    # The restore's conductance near zero VDS, its narrow width scaled from
    # the tables' narrowest finger
    narrowest = min(tables.FINGER_WIDTHS)
    rest = Mos(narrowest, 1, BOOST_REST.l)
    leak = device(n, rest).id(max(vbb - vr, 0.0), RESTORE_VDS_V, vr) * BOOST_REST.w / narrowest
    t_restore = (couple + c_gate2) * RESTORE_VDS_V / max(leak, 1e-15)
    temperature = kit.corner(state.name).temp + 273.15
    return {"cdet": cdet, "i_bias": unit, "slope": SLOPE_FACTOR * THERMAL_V * temperature, "ratio": mirror / unit,
            "i_sink": boost["sink_units"] * unit, "t_detector": (cdet + node) / gm, "c_m": c_m, "v_knee": knee, "v_knee_p": knee_p, "g_out": g_out,
            "coupling": couple / (couple + c_gate2), "t_restore": t_restore, "switch": switch_function(state, vr, r_s),
            "i_limit": stack_current(n, gate, vdd, limit), "t_arm": arm_node * vdd / 2 / unit}


def stack_current(table, gate, vdd, limit):
    """A bound on the boost's pull-down current: the arm switch fully on,
    with the whole pass-gate voltage across it, and the current limit."""
    return min(device(table, BOOST_ARM).id(vdd, gate), limit)


def corner_model(design, state, amp, pass_size, r_s, vdd, params):
    """The transient model of one corner and supply end from the loop elements
    of its 10 uA case, and its offsets at three sigma."""
    unit = state.unit(vdd, design["supply"])
    vout = design["reference"]["vref_active"] * (1 + design["divider"]["r1_over_r2"])
    gate = regulator.pass_gate(state, pass_size, design["load"]["iload_min"]
                               + regulator.divider_current(design, state, vout), vdd, vout)
    elements = boost_elements(design, state, amp, unit, vdd, gate, r_s * state.r_factor)
    temperature = kit.corner(state.name).temp + 273.15
    model = Model(
        vdd=vdd, vout=vout, vref=design["reference"]["vref_active"], r_divider=params.r1 + params.r2,
        cl=params.cl, cc=params.cc, rz=params.rz, c_gate=params.c1 + params.cgs1, c_bridge=params.cgd1,
        gma=params.gma, i_amp=amp.tail_units * unit,
        arm_offset=SLOPE_FACTOR * THERMAL_V * temperature * math.log(design["boost"]["arm_ratio"]),
        pass_id=pass_current_function(state, pass_size, vdd), **elements)
    return model, offsets(design, state, amp, unit)


# ---------------------------------------------------------------------------
#  Study over the corners
# ---------------------------------------------------------------------------

def _corner_case(arguments):
    """Step figures of one corner, supply end and boost variation; runs in a
    worker process, so it rebuilds its model from the files."""
    design_path, tables_dir, bias_path, report_path, corner, vdd, variation = arguments
    import json
    from pathlib import Path
    from nahwake import design as design_file
    from nahwake import loop

    design = design_file.read(design_path)
    bias_report = json.loads(Path(bias_path).read_text())
    report = json.loads(Path(report_path).read_text())
    state = regulator.corner_states(dict(design, corners=[corner]), tables_dir, bias_report)[corner]
    typical = regulator.corner_states(dict(design, corners=["tt_27"]), tables_dir, bias_report)["tt_27"]
    amp = regulator.size_amplifier(design, typical, bias_report)
    params = loop.LoopParams(**report["loop_params"][f"{corner} {vdd:.2f} V active 10 uA"])
    factor = regulator.CAP_FACTOR[kit.corner(corner).cap]
    params = replace(params, cc=report["cc_units"] * report["cc_unit_f"] * factor)
    r_s = regulator.DEGENERATION_UNITS * report["boost_rs"]["ohm"]
    model, sigmas = corner_model(design, state, amp, Mos(**report["pass"]), r_s, vdd, params)
    return (corner, vdd, variation), step_figures(varied(model, BOOST_VARIATIONS[variation], sigmas))


def study(design_path, tables_dir, bias_path, report_path, corners, supplies, jobs):
    """Step figures of every corner, supply end and boost variation."""
    from concurrent.futures import ProcessPoolExecutor
    tasks = [(str(design_path), str(tables_dir), str(bias_path), str(report_path), corner, vdd, variation)
             for corner in corners for vdd in supplies for variation in BOOST_VARIATIONS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(_corner_case, tasks))


BIAS_DECK = """cgm_bias start-up at {corner}, {vdd} V, generated by nahwake.transient
{models}
.temp {temp}
.include {netlist}
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 100n 0 101n {vdd})
X1 vdd 0 en nbias pbias cgm_bias
.option method=gear
.control
tran 1n 3u
meas tran vn_final find v(nbias) at=2.9u
let vn_95 = 0.95 * vn_final
meas tran t_up when v(nbias)=vn_95 rise=1
let bias_start_s = t_up - 101n
print bias_start_s
.endc
.end
"""


def bias_start(netlist, corner, vdd, folder):
    """Time from EN's rise until NBIAS of cgm_bias is within 5% of its final
    value, from a transient of the generated netlist."""
    from nahwake import kit, spice
    deck = BIAS_DECK.format(corner=corner, vdd=vdd, models="\n".join(kit.model_lines(corner)),
                            temp=kit.corner(corner).temp, netlist=netlist)
    start = spice.run(deck, folder, ["bias_start_s"], steps=100000)["bias_start_s"]
    if not start > 0:
        raise TransientError(f"cgm_bias at {corner} {vdd} V starts at {start} s, before EN rises")
    return start


def settle_table(design, bias_netlist, report, corners, supplies, work):
    """Settle terms per corner and supply end, with the SRAM array on VOUT."""
    from pathlib import Path
    from nahwake import loop
    rows = {}
    for corner in corners:
        for vdd in supplies:
            key = f"{corner} {vdd:.2f} V active array"
            if key not in report["loop"]:
                raise TransientError(f"the sizing report has no loop case {key!r}")
            params = loop.LoopParams(**report["loop_params"][key])
            factor = regulator.CAP_FACTOR[regulator.kit.corner(corner).cap]
            params = replace(params, cc=report["cc_units"] * report["cc_unit_f"] * factor)
            window = next(row for row in report["window"] if row["corner"] == corner and row["vdd"] == vdd)
            threshold = vdd - window["gate_no_load"]
            unit = next(row for row in report["budget"] if row["corner"] == corner and row["vdd"] == vdd)
            i_amp = report["amplifier"]["tail_units"] * unit["unit_ua"] * 1e-6
            model = Model(vdd=vdd, vout=0.9, vref=0.6, r_divider=params.r1 + params.r2, cl=params.cl, cc=params.cc,
                          rz=params.rz, c_gate=params.c1 + params.cgs1, c_bridge=params.cgd1, gma=params.gma,
                          i_amp=i_amp, cdet=0.0, i_bias=1.0, slope=1.0, ratio=1.0, i_sink=1.0, t_detector=1.0,
                          c_m=1.0, v_knee=1.0, v_knee_p=1.0, g_out=0.0, coupling=1.0, t_restore=1.0, i_limit=0.0,
                          arm_offset=0.0, t_arm=1.0, switch=lambda rise: 0.0,
                          pass_id=lambda vsg, vsd: 0.0)
            start = bias_start(bias_netlist, corner, vdd, Path(work) / f"bias_{corner}_{vdd:.2f}")
            rows[(corner, vdd)] = settle_terms(model, start, threshold, report["loop"][key]["ugf_hz"])
    return rows


def study_text(results):
    lines = ["Load step of 10 uA to 1 mA in 100 ns and its release, from the transient model", "",
             "corner    vdd   undershoot mV  overshoot mV  recover us  boost uA   worst undershoot (variation)"]
    keys = sorted({(corner, vdd) for corner, vdd, _ in results}, key=lambda key: (key[0], key[1]))
    for corner, vdd in keys:
        nominal = results[(corner, vdd, "nominal")]
        spread = {variation: results[(corner, vdd, variation)] for variation in BOOST_VARIATIONS}
        case, value = worst(spread, "undershoot_mv")
        lines.append(f"{corner:<8} {vdd:.2f}   {nominal['undershoot_mv']:13.1f}  {nominal['overshoot_mv']:12.1f}  "
                     f"{nominal['release_recover_us']:10.2f}  {nominal['boost_peak_ua']:8.1f}   {value:.1f} ({case})")
    for key, label in (("undershoot_mv", "undershoot"), ("overshoot_mv", "overshoot"),
                       ("release_recover_us", "release recovery")):
        case, value = worst(results, key)
        lines.append(f"worst {label}: {value:.2f} at {case[0]} {case[1]:.2f} V, {case[2]}")
    return "\n".join(lines) + "\n"


def settle_text(rows):
    lines = ["Settle after EN with the SRAM rail on VOUT (us), from the model's terms", "",
             "corner    vdd   bias  pre-slew  slew  linear  settle"]
    for (corner, vdd), terms in rows.items():
        lines.append(f"{corner:<8} {vdd:.2f}   {terms['bias_us']:4.2f}  {terms['pre_slew_us']:8.2f}  {terms['slew_us']:4.2f}  "
                     f"{terms['linear_us']:6.2f}  {terms['settle_us']:6.2f}")
    case, value = worst(rows, "settle_us")
    lines.append(f"worst settle: {value:.2f} us at {case[0]} {case[1]:.2f} V")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import json
    import sys
    from pathlib import Path
    parser = argparse.ArgumentParser(prog="python3 -m nahwake.transient",
                                     description="Load-step figures of the ldo from its transient model.")
    parser.add_argument("design")
    parser.add_argument("tables")
    parser.add_argument("bias_report")
    parser.add_argument("ldo_report")
    parser.add_argument("bias_netlist")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        from nahwake import design as design_file
        design = design_file.read(arguments.design)
        supplies = (design["supply"]["vdd_min"], design["supply"]["vdd_max"])
        results = study(arguments.design, arguments.tables, arguments.bias_report, arguments.ldo_report,
                        design["corners"], supplies, arguments.jobs)
        report = json.loads(Path(arguments.ldo_report).read_text())
        settle = settle_table(design, Path(arguments.bias_netlist).resolve(), report, design["corners"], supplies,
                              Path(arguments.out) / "runs")
        text = study_text(results) + "\n" + settle_text(settle)
    except (ValueError, KeyError, OSError, StopIteration) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "ldo_transient.json").write_text(json.dumps({
        "steps": [{"corner": corner, "vdd": vdd, "variation": variation, **figures}
                  for (corner, vdd, variation), figures in results.items()],
        "settle": [{"corner": corner, "vdd": vdd, **terms} for (corner, vdd), terms in settle.items()]},
        indent=1) + "\n")
    (out / "ldo_transient.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
