# ===========================================================================
#  transient.py           Time-domain model of load steps and the wake
# ===========================================================================
# The pass gate and VOUT as nodes bridged by Cc and Rz. The pass device
# comes from the tables, the amplifier is a transconductance that saturates
# at its tail current, and gate_boost follows its circuit: the detector node
# rides on VOUT through Cdet and relaxes through the diode, the diode's
# current grows exponentially as VOUT falls, the mirror of it charges node m
# once it outruns the sink, and node m turns the current-limited switch on
# while the arm comparator, a lag, holds the tap below VREF plus its offset.

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from nahwake import bias, tables


class TransientError(ValueError):
    pass


THERMAL_V     = 8.617e-5        # V/K, k/q
SLOPE_FACTOR  = 1.35            # weak-inversion slope of the arm pair
STEP_START    = 1e-6            # s, load step edge
STEP_EDGE     = 100e-9          # s
RELEASE_START = 5e-6            # s
STOP          = 9e-6            # s
RECOVER_BAND  = 0.02            # VOUT back within 2% of its set point
SETTLE_BAND   = 0.02
MAX_STEP      = 2e-9            # s, solver step bound, well below the boost's response
SMOOTH_V      = 2e-3            # V, width of the comparator's and the rails' edges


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
    c_switch:   float           # node m
    v_on:       float           # node m at which the switch starts to conduct
    v_span:     float           # and the further rise to full current
    i_boost:    float           # boost peak current
    arm_offset: float           # tap above VREF at which the boost disarms
    t_arm:      float           # arm comparator response time
    pass_id:    object          # function (vsg, vsd) -> pass current

    def __post_init__(self):
        for name in ("vdd", "vout", "vref", "r_divider", "cl", "cc", "rz", "c_gate", "c_bridge", "gma", "i_amp", "cdet",
                     "i_bias", "slope", "ratio", "i_sink", "t_detector", "c_switch", "v_on", "v_span", "i_boost",
                     "arm_offset", "t_arm"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TransientError(f"model element {name} is {value!r}, not a finite number")
            if value < 0 or (value == 0 and name not in ("cdet", "i_boost", "arm_offset", "rz", "c_bridge")):
                raise TransientError(f"model element {name} = {value:g} must be positive")
        if not callable(self.pass_id):
            raise TransientError("model element pass_id must be a function of VSG and VSD")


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
    # Nodes: gate, the Cc-Rz junction, VOUT. Without Rz the junction is
    # VOUT itself, through a resistance far below any other in the loop.
    rz = max(model.rz, 1.0)
    cg, cc, cb, cl = model.c_gate, model.cc, model.c_bridge, model.cl
    inverse = np.linalg.inv(np.array([[cg + cc + cb, -cc, -cb], [-cc, cc, 0.0], [-cb, 0.0, cl + cb]]))

    def rates(t, state):
        gate, junction, vout, filtered, switch, armed = state
        vsg, vsd = model.vdd - gate, max(model.vdd - vout, 0.0)
        error = beta * vout - model.vref
        i_amp = model.i_amp * math.tanh(model.gma * error / model.i_amp)

        # Detector: the diode node follows VOUT's fall above its relaxation
        # (filtered), so the diode's current and its mirror's grow; node m
        # charges by the mirror's excess over the sink and is pulled down
        # by the sink otherwise.
        fall = min(filtered - vout, 10 * model.slope)
        mirror = model.ratio * model.i_bias * math.exp(fall / model.slope)
        # Node m stays between the rails; the comparator and the switch are
        # smooth over a few mV, so that the solver does not chatter.
        d_switch = (mirror - model.i_sink) / model.c_switch
        if d_switch < 0:
            d_switch *= min(max(switch / SMOOTH_V, 0.0), 1.0)
        else:
            d_switch *= min(max((model.vdd - switch) / SMOOTH_V, 0.0), 1.0)
        drive = min(max((switch - model.v_on) / model.v_span, 0.0), 1.0)
        arm = 0.5 * (1.0 + math.tanh((model.arm_offset - error) / SMOOTH_V))
        i_boost = model.i_boost * drive * armed

        i_zero = (vout - junction) / rz
        i_out = model.pass_id(vsg, vsd) - load(t) - vout / model.r_divider - i_zero
        d_gate, d_junction, d_vout = inverse @ np.array([i_amp - i_boost, i_zero, i_out])
        return [d_gate, d_junction, d_vout, (vout - filtered) / model.t_detector, d_switch,
                (arm - armed) / model.t_arm]

    solution = solve_ivp(rates, (0.0, stop), [gate0, model.vout, model.vout, model.vout, 0.0, 1.0],
                         method="LSODA", max_step=MAX_STEP, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise TransientError(f"the transient model did not solve: {solution.message}")
    t, (gate, _, vout, _, switch, armed) = solution.t, solution.y
    drive = np.clip((switch - model.v_on) / model.v_span, 0.0, 1.0)
    return t, vout, gate, model.i_boost * drive * armed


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


def varied(model, factor):
    """The model with some of its elements scaled, {name: scale}."""
    return replace(model, **{name: getattr(model, name) * scale for name, scale in factor.items()})


# The boost's threshold (its sink), response (node m) and peak, each moved
# by 25% either way
BOOST_VARIATIONS = {
    "nominal":          {},
    "threshold +25%":   {"i_sink": 1.25},
    "threshold -25%":   {"i_sink": 0.75},
    "response +25%":    {"c_switch": 1.25},
    "response -25%":    {"c_switch": 0.75},
    "peak +25%":        {"i_boost": 1.25},
    "peak -25%":        {"i_boost": 0.75},
}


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
#  Study over the corners
# ---------------------------------------------------------------------------

def _corner_case(arguments):
    """Step figures of one corner, supply end and boost variation; runs in a
    worker process, so it rebuilds its model from the files."""
    design_path, tables_dir, bias_path, report_path, corner, vdd, variation = arguments
    import json
    from pathlib import Path
    from nahwake import design as design_file
    from nahwake import loop, regulator

    design = design_file.read(design_path)
    bias_report = json.loads(Path(bias_path).read_text())
    report = json.loads(Path(report_path).read_text())
    state = regulator.corner_states(dict(design, corners=[corner]), tables_dir, bias_report)[corner]
    typical = regulator.corner_states(dict(design, corners=["tt_27"]), tables_dir, bias_report)["tt_27"]
    amp = regulator.size_amplifier(design, typical, bias_report)
    params = loop.LoopParams(**report["loop_params"][f"{corner} {vdd:.2f} V active 10 uA"])
    factor = regulator.CAP_FACTOR[regulator.kit.corner(corner).cap]
    params = replace(params, cc=report["cc_units"] * report["cc_unit_f"] * factor)
    model = regulator.transient_model(design, state, amp, regulator.Mos(**report["pass"]), report["divider"],
                                      vdd, params)
    return (corner, vdd, variation), step_figures(varied(model, BOOST_VARIATIONS[variation]))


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
    from nahwake import loop, regulator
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
                          c_switch=1.0, v_on=1.0, v_span=1.0, i_boost=0.0, arm_offset=0.0, t_arm=1.0,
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
