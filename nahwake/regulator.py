# ===========================================================================
#  regulator.py           LDO sizing on the gm/ID tables
# ===========================================================================
# The regulator of the lecture's slide "Low Drop-out regulator": a PMOS pass
# device from VDD to VOUT, a folded-cascode error amplifier with its NMOS
# pair in weak inversion, and the divider R1/R2. Every current is a whole
# number of the cgm_bias mirror unit, so each device scales with the bias.

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from nahwake import bias, kit, loop, spice, tables
from nahwake import design as design_file

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

PASS_FINGER_UM   = 5.0       # pass device finger, inside the tables' axis
PULLUP_W_UM      = 1.0
PULLUP_L_UM      = 0.5
STACK_L_UM       = 4.0       # each device of a cascode-bias diode stack
STACK_MAX        = 6
WIRE_F           = 20e-15    # wiring on the pass gate and the tap, before layout
RPPD_W_UM        = 0.5
VDS_PROBE        = 0.3       # drain voltage at which a device is first sized
PSRR_FREQUENCIES = (1e4, 1e6)


class RegulatorError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Devices on the tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    """Finger width, fingers and length of one device."""
    w:  float
    ng: int
    l:  float

    @property
    def total_w(self):
        return round(self.w * self.ng, 4)


def device(table, size):
    return bias.Device(table, size.w, size.ng, size.l)


def fingers_for(table, l_um, gm_id, current, vds=VDS_PROBE, vsb=0.0):
    """Finger width and count for current at gm/ID, at a given VDS."""
    w_um, fingers, _ = bias.fingers_for_gm_id(table, l_um, gm_id, current)
    size = Mos(w_um, fingers, l_um)
    # The diode sizing is close; correct the width for the device's own VDS.
    vgs = table.vgs_at_gm_id(gm_id, size.w, l_um, vds, vsb)
    per_um = table.lookup("id", size.w, l_um, vgs, vds, vsb)
    w_um = min(max(bias._snap(current / per_um / fingers), float(table.axes["w"][0])), tables.MAX_FINGER_W)
    return Mos(w_um, fingers, l_um)


def vgs_for(table, size, current, vds, vsb=0.0):
    if vds is None:
        return device(table, size).vgs_for(current, None, vsb)
    return device(table, size).vgs_for(current, vds, vsb)


def vdss(table, size, vgs, vds, vsb=0.0):
    return table.lookup("vdss", size.w, size.l, vgs, vds, vsb)


def stack_gate(table, size, count, current):
    """Gate voltage of count equal devices in series with one gate, the top
    one diode-connected, carrying current."""
    def top_error(gate):
        source = 0.0
        for index in range(count - 1):
            vgs = gate - source
            drain = brentq(lambda vds: device(table, size).id(vgs, vds, source) - current,
                           1e-6, min(vgs, tables.VOLTAGE_MAX), xtol=1e-7)
            source += drain
        vgs = gate - source
        if vgs <= 0:
            return -current
        return device(table, size).id(vgs, vgs, source) - current
    return brentq(top_error, 0.05, 1.3, xtol=1e-6)


# ---------------------------------------------------------------------------
#  Corner state
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    name:     str
    nmos:     object
    pmos:     object
    unit_min: float      # bias unit current at VDD min and max, A
    unit_max: float
    r_factor: float      # rppd resistance against tt_27

    def unit(self, vdd, supply):
        low, high = supply["vdd_min"], supply["vdd_max"]
        return self.unit_min + (self.unit_max - self.unit_min) * (vdd - low) / (high - low)


def corner_states(design, tables_dir, bias_report):
    rows = {row["corner"]: row for row in bias_report["corners"]}
    typical = rows["tt_27"]["rb_kohm"]
    units = bias_report["mirror_units"]
    states = {}
    for name in design["corners"]:
        if name not in rows:
            raise RegulatorError(f"the cgm_bias report has no corner {name}")
        row = rows[name]
        states[name] = Corner(name, tables.load(NMOS, name, tables_dir), tables.load(PMOS, name, tables_dir),
                              row["i_ua_min"] * 1e-6 / units, row["i_ua_max"] * 1e-6 / units,
                              row["rb_kohm"] / typical)
    return states


# ---------------------------------------------------------------------------
#  Amplifier sizing at tt_27
# ---------------------------------------------------------------------------

@dataclass
class Amplifier:
    unit_p:      Mos           # cgm_bias mirror unit, copied
    unit_tail:   Mos           # NMOS tail unit, also the VBPC sink
    tail_units:  int
    source_units: int
    pair:        Mos
    cascode_p:   Mos
    cascode_n:   Mos
    mirror_n:    Mos
    stack_n:     Mos
    stack_n_count: int
    stack_p:     Mos
    stack_p_count: int
    targets:     dict = field(default_factory=dict)


def size_amplifier(design, tt, bias_report):
    amp = design["amplifier"]
    unit_current = bias_report["mirror_unit_ua"] * 1e-6
    unit_p = Mos(bias_report["w_mirror_unit_um"], bias_report["ng_mirror_unit"], bias_report["l_mirror_um"])

    tail_units = int(amp["tail_units"])
    source_units = int(amp["source_units"])
    half = tail_units * unit_current / 2
    fold = source_units * unit_current - half
    if fold <= 0:
        raise RegulatorError(f"the sources ({source_units} units) carry no more than half the tail ({tail_units} units)")

    unit_tail = fingers_for(tt.nmos, amp["l_tail_um"], amp["gm_id_tail"], unit_current, vds=0.2)
    pair = fingers_for(tt.nmos, amp["l_input_um"], amp["gm_id_input"], half, vds=0.5, vsb=0.3)
    cascode_p = fingers_for(tt.pmos, amp["l_cascode_um"], amp["gm_id_cascode"], fold, vsb=0.15)
    cascode_n = fingers_for(tt.nmos, amp["l_cascode_um"], amp["gm_id_cascode"], fold, vsb=0.15)
    mirror_n = fingers_for(tt.nmos, amp["l_mirror_um"], amp["gm_id_mirror"], fold, vds=0.2)

    # Cascode biases: a diode stack whose gate puts the device below the
    # cascode at its own saturation voltage plus the margin.
    margin = amp["saturation_margin_v"]
    vdd = design["supply"]["vdd_typ"]
    vgs1 = vgs_for(tt.nmos, mirror_n, fold, 0.2)
    vds1 = vdss(tt.nmos, mirror_n, vgs1, 0.2) + margin
    vbnc = vds1 + vgs_for(tt.nmos, cascode_n, fold, VDS_PROBE, vds1)
    source_p = Mos(unit_p.w, unit_p.ng * source_units, unit_p.l)
    vsg1 = vgs_for(tt.pmos, source_p, fold + half, 0.2)
    vsd1 = vdss(tt.pmos, source_p, vsg1, 0.2) + margin
    vsgc = vsd1 + vgs_for(tt.pmos, cascode_p, fold, VDS_PROBE, vsd1)
    stack_n, count_n = size_stack(tt.nmos, vbnc, unit_current, "NMOS cascode bias")
    stack_p, count_p = size_stack(tt.pmos, vsgc, unit_current, "PMOS cascode bias")
    targets = {"vds_mirror_v": vds1, "vbnc_v": vbnc, "vsd_source_v": vsd1, "vbpc_from_vdd_v": vsgc, "vdd": vdd}
    return Amplifier(unit_p, unit_tail, tail_units, source_units, pair, cascode_p, cascode_n, mirror_n,
                     stack_n, count_n, stack_p, count_p, targets)


def size_stack(table, target, current, label):
    """Fewest devices of STACK_L_UM, and their width, whose stack gate sits
    at target."""
    narrow = float(table.axes["w"][0])
    for count in range(1, STACK_MAX + 1):
        if stack_gate(table, Mos(narrow, 1, STACK_L_UM), count, current) < target:
            continue
        w_um = brentq(lambda w: stack_gate(table, Mos(w, 1, STACK_L_UM), count, current) - target,
                      narrow, tables.MAX_FINGER_W, xtol=1e-4)
        return Mos(max(bias._snap(w_um), narrow), 1, STACK_L_UM), count
    raise RegulatorError(f"{label}: {STACK_MAX} devices of L {STACK_L_UM} um do not reach {target:.3f} V")


# ---------------------------------------------------------------------------
#  Amplifier operating point at a corner
# ---------------------------------------------------------------------------

def amplifier_state(amp, state, vdd, vref, supply):
    """Bias voltages, output range and saturation margins at one corner."""
    unit = state.unit(vdd, supply)
    half = amp.tail_units * unit / 2
    fold = amp.source_units * unit - half
    n, p = state.nmos, state.pmos
    source_p = Mos(amp.unit_p.w, amp.unit_p.ng * amp.source_units, amp.unit_p.l)
    tail = Mos(amp.unit_tail.w, amp.unit_tail.ng * amp.tail_units, amp.unit_tail.l)

    # Bias lines
    vbt = vgs_for(n, amp.unit_tail, unit, None)
    vbnc = stack_gate(n, amp.stack_n, amp.stack_n_count, unit)
    vbpc = vdd - stack_gate(p, amp.stack_p, amp.stack_p_count, unit)
    vsg1 = device(p, source_p).vgs_for(fold + half, 0.2)

    # NMOS stack: the mirror's drain follows the cascode's source
    vgs_mirror = vgs_for(n, amp.mirror_n, fold, 0.2)
    vds1 = brentq(lambda x: vbnc - vgs_for(n, amp.cascode_n, fold, 0.3, x) - x, 1e-3, vbnc - 0.05)
    vgs_cn = vbnc - vds1
    # PMOS stack: the source's drain follows the cascode's source
    vsd1 = brentq(lambda x: (vdd - vbpc) - vgs_for(p, amp.cascode_p, fold, 0.3, x) - x, 1e-3, vdd - vbpc - 0.05)
    vsg_cp = vdd - vbpc - vsd1

    # Input pair and tail
    vs_pair = brentq(lambda x: vref - vgs_for(n, amp.pair, half, 0.4, x) - x, 1e-3, vref - 0.05)
    vfold = vdd - vsd1

    out_low = vds1 + vdss(n, amp.cascode_n, vgs_cn, 0.3, vds1)
    out_high = vdd - vsd1 - vdss(p, amp.cascode_p, vsg_cp, 0.3, vsd1)

    # Saturation margin of every device, the output devices at the middle of
    # the range and the diode side at its own drain.
    middle = (out_low + out_high) / 2
    margins = {
        "tail":             vs_pair - vdss(n, tail, vbt, vs_pair),
        "pair":             (vfold - vs_pair) - vdss(n, amp.pair, vref - vs_pair, vfold - vs_pair, vs_pair),
        "source":           vsd1 - vdss(p, source_p, vsg1, vsd1),
        "cascode_p_diode":  (vdd - vsd1 - vgs_mirror) - vdss(p, amp.cascode_p, vsg_cp, vdd - vsd1 - vgs_mirror, vsd1),
        "cascode_p_out":    (vdd - vsd1 - middle) - vdss(p, amp.cascode_p, vsg_cp, vdd - vsd1 - middle, vsd1),
        "cascode_n_diode":  (vgs_mirror - vds1) - vdss(n, amp.cascode_n, vgs_cn, vgs_mirror - vds1, vds1),
        "cascode_n_out":    (middle - vds1) - vdss(n, amp.cascode_n, vgs_cn, middle - vds1, vds1),
        "mirror":           vds1 - vdss(n, amp.mirror_n, vgs_mirror, vds1),
    }
    return {"vref": vref, "unit_a": unit, "half_a": half, "fold_a": fold, "vbt": vbt, "vbnc": vbnc, "vbpc": vbpc,
            "vds_mirror": vds1, "vsd_source": vsd1, "vs_pair": vs_pair, "vfold": vfold,
            "out_low": out_low, "out_high": out_high, "margins": margins,
            "vgs_cn": vgs_cn, "vsg_cp": vsg_cp, "vgs_mirror": vgs_mirror, "vsg_source": vsg1}


def output_resistance(amp, state, vdd, op, out):
    """Gma and Roa of the folded cascode with its output at out."""
    n, p = state.nmos, state.pmos
    fold, half = op["fold_a"], op["half_a"]
    source_p = Mos(amp.unit_p.w, amp.unit_p.ng * amp.source_units, amp.unit_p.l)
    vsd1, vds1 = op["vsd_source"], op["vds_mirror"]

    def g(table, size, quantity, vgs, vds, vsb=0.0):
        return table.total(quantity, size.w, size.ng, size.l, vgs, max(vds, 1e-3), vsb)

    vgs_pair, vds_pair = op["vref"] - op["vs_pair"], op["vfold"] - op["vs_pair"]
    gma = g(n, amp.pair, "gm", vgs_pair, vds_pair, op["vs_pair"])
    ro_pair = 1 / g(n, amp.pair, "gds", vgs_pair, vds_pair, op["vs_pair"])
    ro_source = 1 / g(p, source_p, "gds", op["vsg_source"], vsd1)
    r_fold = ro_pair * ro_source / (ro_pair + ro_source)
    vsd_c = vdd - vsd1 - out
    gm_cp = g(p, amp.cascode_p, "gm", op["vsg_cp"], vsd_c, vsd1) + g(p, amp.cascode_p, "gmb", op["vsg_cp"], vsd_c, vsd1)
    ro_cp = 1 / g(p, amp.cascode_p, "gds", op["vsg_cp"], vsd_c, vsd1)
    r_p = ro_cp + r_fold + gm_cp * ro_cp * r_fold
    vds_c = out - vds1
    gm_cn = g(n, amp.cascode_n, "gm", op["vgs_cn"], vds_c, vds1) + g(n, amp.cascode_n, "gmb", op["vgs_cn"], vds_c, vds1)
    ro_cn = 1 / g(n, amp.cascode_n, "gds", op["vgs_cn"], vds_c, vds1)
    ro_mirror = 1 / g(n, amp.mirror_n, "gds", op["vgs_mirror"], vds1)
    r_n = ro_cn + ro_mirror + gm_cn * ro_cn * ro_mirror
    c_out = sum(table.total(q, size.w, size.ng, size.l, vgs, max(vds, 1e-3), vsb)
                for table, size, vgs, vds, vsb in ((p, amp.cascode_p, op["vsg_cp"], vsd_c, vsd1),
                                                   (n, amp.cascode_n, op["vgs_cn"], vds_c, vds1))
                for q in ("cjd", "cgdol"))
    return gma, r_p * r_n / (r_p + r_n), r_n / (r_p + r_n), c_out


# ---------------------------------------------------------------------------
#  Pass device and its gate window
# ---------------------------------------------------------------------------
# The gate must come down far enough for the heavy load with the current
# margin, and rise far enough for the light load, inside the amplifier's
# output range with every device saturated.

def pass_gate(state, size, current, vdd, vout):
    """Gate voltage at which the pass device carries current, or None when
    no VSG up to VDD does."""
    vsd = vdd - vout
    try:
        return vdd - device(state.pmos, size).vgs_for(current, vsd)
    except bias.BiasError:
        return None


def divider_current(design, state, vout):
    return vout / (design["divider"]["r_total_kohm"] * 1e3 * state.r_factor)


def window(design, states, amp, size):
    """Margins of the pass gate against the amplifier's range, per corner and
    supply end: 'heavy' (gate at 1 mA with the margin above the lowest
    output), 'light' (the least external load) and 'no_load' (the divider
    alone, the lightest load)."""
    supply, load = design["supply"], design["load"]
    vout = design["reference"]["vref_active"] * (1 + design["divider"]["r1_over_r2"])
    margin = design["pass"]["current_margin"]
    rows = []
    for name, state in states.items():
        for vdd in (supply["vdd_min"], supply["vdd_max"]):
            op = amplifier_state(amp, state, vdd, design["reference"]["vref_active"], supply)
            divider = divider_current(design, state, vout)
            heavy = pass_gate(state, size, margin * (load["iload_max"] + divider), vdd, vout)
            light = pass_gate(state, size, load["iload_min"] + divider, vdd, vout)
            idle = pass_gate(state, size, divider, vdd, vout)
            at_low = device(state.pmos, size).id(vdd - op["out_low"], vdd - vout)
            rows.append({
                "corner": name, "vdd": vdd, "out_low": op["out_low"], "out_high": op["out_high"],
                "gate_heavy": heavy, "gate_light": light, "gate_no_load": idle,
                "heavy": -math.inf if heavy is None else heavy - op["out_low"],
                "light": op["out_high"] - light,
                "no_load": op["out_high"] - idle,
                "current_margin": at_low / (load["iload_max"] + divider),
            })
    return rows


def worst_row(rows, key):
    """The row with the least figure under key; ties keep the first."""
    if not rows:
        raise RegulatorError("no window rows to pick a worst from")
    for row in rows:
        if not isinstance(row.get(key), (int, float)) or math.isnan(row[key]):
            raise RegulatorError(f"window row {row.get('corner')} has no figure {key}")
    return min(rows, key=lambda row: row[key])


def choose_pass(design, states, amp):
    """Length and finger count whose worst heavy and light margins are the
    largest; fails when none is positive."""
    choice = design["pass"]
    lengths = [length for length in tables.LENGTHS if choice["l_min_um"] <= length <= choice["l_max_um"]]
    tried = []
    for length in lengths:
        for fingers in range(int(choice["fingers_min"]), int(choice["fingers_max"]) + 1):
            size = Mos(PASS_FINGER_UM, fingers, length)
            rows = window(design, states, amp, size)
            score = min(worst_row(rows, "heavy")["heavy"], worst_row(rows, "light")["light"])
            tried.append((score, size, rows))
    if not tried:
        raise RegulatorError("no pass device length lies inside pass.l_min_um to pass.l_max_um")
    score, size, rows = max(tried, key=lambda entry: entry[0])
    if score < 0:
        heavy, light = worst_row(rows, "heavy"), worst_row(rows, "light")
        raise RegulatorError(
            f"the pass-gate window is empty: the best pass device ({size.ng} x {size.w} um, L {size.l} um) "
            f"misses by {-score * 1e3:.1f} mV (heavy load at {heavy['corner']} {heavy['vdd']} V: "
            f"{heavy['heavy'] * 1e3:+.1f} mV, light load at {light['corner']} {light['vdd']} V: "
            f"{light['light'] * 1e3:+.1f} mV)")
    return size, rows


# ---------------------------------------------------------------------------
#  Divider
# ---------------------------------------------------------------------------

def size_divider(design, run_dir):
    """R1 one unit and R2 two units of equal rppd, about the total asked."""
    total = design["divider"]["r_total_kohm"] * 1e3
    ratio = design["divider"]["r1_over_r2"]
    if abs(ratio - 0.5) > 1e-9:
        raise RegulatorError(f"divider.r1_over_r2 = {ratio} cannot be drawn as one unit over two")
    per_um, heads = bias.rppd_line(RPPD_W_UM, Path(run_dir) / "divider")
    length = bias._snap((total / 3 - heads) / per_um)
    unit = bias.rppd_resistance("tt_27", RPPD_W_UM, length, Path(run_dir) / "divider_unit")
    return {"w_um": RPPD_W_UM, "l_um": length, "unit_kohm": unit / 1e3}


# ---------------------------------------------------------------------------
#  Loop
# ---------------------------------------------------------------------------

CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def cmim_capacitance(w_um, l_um, corner):
    """The kit's MIM capacitance, area and perimeter, at a corner."""
    area, perimeter = 1.5e-15, 40e-18
    return CAP_FACTOR[kit.corner(corner).cap] * area * w_um * l_um + perimeter * 2 * (w_um + l_um)


def loop_case(design, state, amp, size, divider, vdd, vout, iload, cc, cl_units):
    """Small-signal loop elements of one case, from the tables."""
    vref = vout / (1 + design["divider"]["r1_over_r2"])
    op = amplifier_state(amp, state, vdd, vref, design["supply"])
    r_unit = divider["unit_kohm"] * 1e3 * state.r_factor
    current = iload + vout / (3 * r_unit)
    gate = pass_gate(state, size, current, vdd, vout)
    if gate is None:
        raise RegulatorError(f"{state.name} {vdd} V: the pass device cannot carry {current * 1e3:.3g} mA")
    vsg, vsd = vdd - gate, vdd - vout
    p = state.pmos

    def total(quantity, table=p, mos=size, vgs=vsg, vds=vsd, vsb=0.0):
        return abs(table.total(quantity, mos.w, mos.ng, mos.l, vgs, vds, vsb))

    gma, roa, supply_gain, c_out = output_resistance(amp, state, vdd, op, gate)
    pair_cap = sum(total(q, state.nmos, amp.pair, vref - op["vs_pair"], op["vfold"] - op["vs_pair"], op["vs_pair"])
                   for q in ("cgg", "cgsol", "cgdol"))
    cl = cl_units * cmim_capacitance(design["loop"]["cl_unit_um"], design["loop"]["cl_unit_um"], state.name)
    params = loop.LoopParams(
        gma=gma, roa=roa, c1=c_out + WIRE_F, cgs1=total("cgs") + total("cgsol"),
        cgd1=total("cgd") + total("cgdol"), gm1=total("gm"), gds1=total("gds"),
        rl=math.inf if iload == 0 else vout / iload, cl=cl, cc=cc, rz=0.0,
        r1=r_unit, r2=2 * r_unit, ctap=pair_cap + WIRE_F, cff=0.0, amp_supply_gain=supply_gain)
    return params, {"gate": gate, "op": op}


def loop_cases(design, states, amp, size, divider, cc, cl_units):
    """Every corner, supply end, load and mode of the phase-margin row."""
    supply, reference = design["supply"], design["reference"]
    gain = 1 + design["divider"]["r1_over_r2"]
    cases = {}
    for name, state in states.items():
        for vdd in (supply["vdd_min"], supply["vdd_max"]):
            for mode, vref in (("active", reference["vref_active"]), ("retention", reference["vref_retention"])):
                loads = (0.0, design["load"]["iload_min"], design["load"]["iload_max"]) if mode == "active" else (0.0,)
                for iload in loads:
                    key = f"{name} {vdd:.2f} V {mode} {iload * 1e6:g} uA"
                    cases[key] = loop_case(design, state, amp, size, divider, vdd, vref * gain, iload, cc, cl_units)
    return cases
