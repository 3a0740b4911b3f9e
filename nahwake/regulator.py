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

import numpy as np
from scipy.optimize import brentq

from nahwake import bias, kit, loop, spice, tables
from nahwake import design as design_file

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

PASS_FINGER_UM   = 5.0       # pass device finger, inside the tables' axis
PULLUP_W_UM      = 1.0
PULLUP_L_UM      = 0.5
RAIL_LENGTHS     = (1.0, 2.0, 4.0)   # rail-side devices of a cascode bias
RAIL_COUNT_MAX   = 4
WIRE_F           = 20e-15    # wiring on the pass gate and the tap, before layout
RPPD_W_UM        = 0.5
VDS_PROBE        = 0.3       # drain voltage at which a device is first sized
PSRR_FREQUENCIES = (1e4, 1e6)

# Units a side of the amplifier's matched devices, by role. The pair is
# drawn A B B A between dummies, the mirror and the sources interdigitated.
UNITS_A_SIDE = {"pair": 2, "mirror": 2, "source": 4}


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


def stack_gate(table, sizes, current):
    """Gate voltage of devices in series that share one gate, from the rail
    to the diode-connected top one, carrying current."""
    devices = [device(table, size) for size in sizes]

    def surplus(gate):
        # Each lower device takes the drain voltage that carries the current,
        # which stays below its own VGS while the device above conducts.
        source = 0.0
        for unit in devices[:-1]:
            vgs = gate - source
            if vgs <= 0 or unit.id(vgs, vgs, source) <= current:
                return -current
            source += brentq(lambda vds: unit.id(vgs, vds, source) - current, 1e-6, vgs, xtol=1e-7)
        vgs = gate - source
        return devices[-1].id(vgs, vgs, source) - current

    high = min(tables.VOLTAGE_MAX, 1.3)
    if surplus(high) < 0:
        raise RegulatorError(f"a stack of {len(sizes)} devices cannot carry {current * 1e6:.3g} uA below {high} V")
    return brentq(surplus, 0.05, high, xtol=1e-6)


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
    rail_n:      Mos           # NMOS cascode bias, devices in series at VSS
    rail_n_count: int
    replica_n:   Mos           # and the cascode's replica above them
    rail_p:      Mos
    rail_p_count: int
    replica_p:   Mos
    targets:     dict = field(default_factory=dict)

    # The pair and the mirror are drawn as units of narrower fingers, whose
    # current per micrometre differs from the sized finger's (by about 10%
    # in the pair's gm), so every operating point is taken on the drawn units.
    @property
    def pair_drawn(self):
        return drawn(self.pair, "pair")

    @property
    def mirror_drawn(self):
        return drawn(self.mirror_n, "mirror")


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

    # Cascode biases: the cascode's replica at the bias unit's current
    # stands on a narrower rail-side device with the same gate. Both sit in
    # weak inversion, so the rail-side drain voltage is a multiple of the
    # thermal voltage, and it tracks the saturation voltage of the device
    # under the cascode over temperature.
    margin = amp["saturation_margin_v"]
    vdd = design["supply"]["vdd_typ"]
    vgs1 = vgs_for(tt.nmos, mirror_n, fold, 0.2)
    vds1 = vdss(tt.nmos, mirror_n, vgs1, 0.2) + margin
    source_p = Mos(unit_p.w, unit_p.ng * source_units, unit_p.l)
    vsg1 = vgs_for(tt.pmos, source_p, fold + half, 0.2)
    vsd1 = vdss(tt.pmos, source_p, vsg1, 0.2) + margin
    replica_n = scaled(cascode_n, unit_current / fold)
    replica_p = scaled(cascode_p, unit_current / fold)
    rail_n, count_n = size_rail(tt.nmos, cascode_n, replica_n, fold, unit_current, vds1, "NMOS cascode bias")
    rail_p, count_p = size_rail(tt.pmos, cascode_p, replica_p, fold, unit_current, vsd1, "PMOS cascode bias")
    targets = {"vds_mirror_v": vds1, "vsd_source_v": vsd1, "vdd": vdd}
    return Amplifier(unit_p, unit_tail, tail_units, source_units, pair, cascode_p, cascode_n, mirror_n,
                     rail_n, count_n, replica_n, rail_p, count_p, replica_p, targets)


def scaled(size, ratio):
    """A device of the same finger length carrying ratio of the current, as
    one finger of the scaled total width."""
    narrow = 0.5
    w_um = max(bias._snap(size.total_w * ratio), narrow)
    if w_um > tables.MAX_FINGER_W:
        fingers = math.ceil(w_um / tables.MAX_FINGER_W)
        return Mos(bias._snap(w_um / fingers), fingers, size.l)
    return Mos(w_um, 1, size.l)


def cascode_drop(table, cascode, replica, rail, count, fold, unit):
    """Drain voltage of the device under the cascode, set by the bias stack,
    and the stack's gate."""
    gate = stack_gate(table, [rail] * count + [replica], unit)
    top = min(gate - 0.02, float(table.axes["vsb"][-1]))
    return brentq(lambda x: gate - vgs_for(table, cascode, fold, VDS_PROBE, x) - x, 1e-3, top, xtol=1e-6), gate


def size_rail(table, cascode, replica, fold, unit, target, label):
    """Rail-side devices of the cascode bias: the fewest in series, then the
    shortest length and the width, that put the drain under the cascode at
    target."""
    narrow = float(table.axes["w"][0])
    for count in range(1, RAIL_COUNT_MAX + 1):
        for length in RAIL_LENGTHS:
            def error(w_um):
                return cascode_drop(table, cascode, replica, Mos(w_um, 1, length), count, fold, unit)[0] - target
            try:
                low, high = error(tables.MAX_FINGER_W), error(narrow)
            except (ValueError, RegulatorError, tables.OutsideGrid, bias.BiasError):
                continue
            if low <= 0 <= high:
                w_um = brentq(error, narrow, tables.MAX_FINGER_W, xtol=1e-4)
                return Mos(max(bias._snap(w_um), narrow), 1, length), count
    raise RegulatorError(f"{label}: no rail-side stack puts the drain under the cascode at {target:.3f} V")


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
    vsg1 = device(p, source_p).vgs_for(fold + half, 0.2)
    vgs_mirror = vgs_for(n, amp.mirror_drawn, fold, 0.2)
    vds1, vbnc = cascode_drop(n, amp.cascode_n, amp.replica_n, amp.rail_n, amp.rail_n_count, fold, unit)
    vgs_cn = vbnc - vds1
    vsd1, vsg_bias = cascode_drop(p, amp.cascode_p, amp.replica_p, amp.rail_p, amp.rail_p_count, fold, unit)
    vbpc = vdd - vsg_bias
    vsg_cp = vsg_bias - vsd1

    # Input pair and tail, the pair at its own drain voltage
    vfold = vdd - vsd1
    vs_pair = brentq(lambda x: vref - vgs_for(n, amp.pair_drawn, half, vfold - x, x) - x, 1e-3, vref - 0.05)

    out_low = vds1 + vdss(n, amp.cascode_n, vgs_cn, 0.3, vds1)
    out_high = vdd - vsd1 - vdss(p, amp.cascode_p, vsg_cp, 0.3, vsd1)

    # Saturation margin of every device, the output devices at the middle of
    # the range and the diode side at its own drain.
    middle = (out_low + out_high) / 2
    margins = {
        "tail":             vs_pair - vdss(n, tail, vbt, vs_pair),
        "pair":             (vfold - vs_pair) - vdss(n, amp.pair_drawn, vref - vs_pair, vfold - vs_pair, vs_pair),
        "source":           vsd1 - vdss(p, source_p, vsg1, vsd1),
        "cascode_p_diode":  (vdd - vsd1 - vgs_mirror) - vdss(p, amp.cascode_p, vsg_cp, vdd - vsd1 - vgs_mirror, vsd1),
        "cascode_p_out":    (vdd - vsd1 - middle) - vdss(p, amp.cascode_p, vsg_cp, vdd - vsd1 - middle, vsd1),
        "cascode_n_diode":  (vgs_mirror - vds1) - vdss(n, amp.cascode_n, vgs_cn, vgs_mirror - vds1, vds1),
        "cascode_n_out":    (middle - vds1) - vdss(n, amp.cascode_n, vgs_cn, middle - vds1, vds1),
        "mirror":           vds1 - vdss(n, amp.mirror_drawn, vgs_mirror, vds1),
    }
    return {"vref": vref, "unit_a": unit, "half_a": half, "fold_a": fold, "vbt": vbt, "vbnc": vbnc, "vbpc": vbpc,
            "vds_mirror": vds1, "vsd_source": vsd1, "vs_pair": vs_pair, "vfold": vfold,
            "out_low": out_low, "out_high": out_high, "margins": margins,
            "vgs_cn": vgs_cn, "vsg_cp": vsg_cp, "vgs_mirror": vgs_mirror, "vsg_source": vsg1}


def _g(table, size, quantity, vgs, vds, vsb=0.0):
    vsb = min(max(vsb, 0.0), float(table.axes["vsb"][-1]))
    return table.total(quantity, size.w, size.ng, size.l, vgs, max(vds, 1e-3), vsb)


def output_branches(amp, state, vdd, op, out):
    """Fold node and the mirror's drain with the output at out, where each
    cascode carries what the device under it passes. Near a rail the
    cascode leaves saturation, and its source follows the output and takes
    the device under it along. Returns the PMOS cascode's VSG, VSD and VSB
    and the NMOS cascode's VGS, VDS and VSB."""
    n, p = state.nmos, state.pmos
    source_p = Mos(amp.unit_p.w, amp.unit_p.ng * amp.source_units, amp.unit_p.l)
    vbpc, vbnc, vgs_mirror, half = op["vbpc"], op["vbnc"], op["vgs_mirror"], op["half_a"]

    def top(v_fold):
        through = _g(p, source_p, "id", op["vsg_source"], vdd - v_fold) - half
        return _g(p, amp.cascode_p, "id", v_fold - vbpc, v_fold - out, vdd - v_fold) - through

    def bottom(v_drain):
        below = _g(n, amp.mirror_drawn, "id", vgs_mirror, v_drain)
        return _g(n, amp.cascode_n, "id", vbnc - v_drain, out - v_drain, v_drain) - below

    v_fold = _node(top, max(out, vbpc) + 1e-4, vdd - 1e-4, vdd - op["vsd_source"])
    v_drain = _node(bottom, 1e-4, min(out, vbnc) - 1e-4, op["vds_mirror"])
    return (v_fold - vbpc, v_fold - out, vdd - v_fold), (vbnc - v_drain, out - v_drain, v_drain)


def output_resistance(amp, state, vdd, op, out):
    """Gma and Roa of the folded cascode with its output at out."""
    n, p = state.nmos, state.pmos
    source_p = Mos(amp.unit_p.w, amp.unit_p.ng * amp.source_units, amp.unit_p.l)
    g = _g
    (vsg_cp, vsd_c, vsd1), (vgs_cn, vds_c, vds1) = output_branches(amp, state, vdd, op, out)
    vgs_mirror = op["vgs_mirror"]

    vgs_pair, vds_pair = op["vref"] - op["vs_pair"], op["vfold"] - op["vs_pair"]
    gma = g(n, amp.pair_drawn, "gm", vgs_pair, vds_pair, op["vs_pair"])
    ro_pair = 1 / g(n, amp.pair_drawn, "gds", vgs_pair, vds_pair, op["vs_pair"])
    ro_source = 1 / g(p, source_p, "gds", op["vsg_source"], vsd1)
    r_fold = ro_pair * ro_source / (ro_pair + ro_source)
    gm_cp = g(p, amp.cascode_p, "gm", vsg_cp, vsd_c, vsd1) + g(p, amp.cascode_p, "gmb", vsg_cp, vsd_c, vsd1)
    ro_cp = 1 / g(p, amp.cascode_p, "gds", vsg_cp, vsd_c, vsd1)
    r_p = ro_cp + r_fold + gm_cp * ro_cp * r_fold
    gm_cn = g(n, amp.cascode_n, "gm", vgs_cn, vds_c, vds1) + g(n, amp.cascode_n, "gmb", vgs_cn, vds_c, vds1)
    ro_cn = 1 / g(n, amp.cascode_n, "gds", vgs_cn, vds_c, vds1)
    ro_mirror = 1 / g(n, amp.mirror_drawn, "gds", vgs_mirror, vds1)
    r_n = ro_cn + ro_mirror + gm_cn * ro_cn * ro_mirror
    c_out = sum(abs(g(table, size, q, vgs, vds, vsb))
                for table, size, vgs, vds, vsb in ((p, amp.cascode_p, vsg_cp, vsd_c, vsd1),
                                                   (n, amp.cascode_n, vgs_cn, vds_c, vds1))
                for q in ("cjd", "cgdol"))
    return gma, r_p * r_n / (r_p + r_n), r_n / (r_p + r_n), c_out


def _node(error, low, high, nominal):
    """The root of error between low and high; where the bracket holds no
    sign change the node stays at nominal, its value with every device
    saturated."""
    if high <= low:
        return nominal
    at_low, at_high = error(low), error(high)
    if at_low * at_high > 0:
        return nominal
    return brentq(error, low, high, xtol=1e-7)


def amplifier_poles(amp, state, vdd, op, out):
    """Poles of the fold node, where the PMOS cascode's source takes the
    pair's current, and of the mirror's diode, which half of the signal
    crosses, in Hz."""
    n, p = state.nmos, state.pmos
    source_p = Mos(amp.unit_p.w, amp.unit_p.ng * amp.source_units, amp.unit_p.l)
    vsd1, vds1 = op["vsd_source"], op["vds_mirror"]
    vgs_pair, vds_pair = op["vref"] - op["vs_pair"], op["vfold"] - op["vs_pair"]
    (vsg_c, vsd_c, vsb_c), _ = output_branches(amp, state, vdd, op, out)
    vsd_diode = vdd - vsd1 - op["vgs_mirror"]

    def total(table, size, quantities, vgs, vds, vsb=0.0):
        return sum(abs(_g(table, size, q, vgs, vds, vsb)) for q in quantities)

    # Fold node, with the output cascode's own operating point
    g_fold = total(p, amp.cascode_p, ("gm", "gmb", "gds"), vsg_c, vsd_c, vsb_c)
    c_fold = (total(n, amp.pair_drawn, ("cjd", "cgdol"), vgs_pair, vds_pair, op["vs_pair"])
              + total(p, source_p, ("cjd", "cgdol"), op["vsg_source"], vsb_c)
              + total(p, amp.cascode_p, ("cgs", "cgsol", "cjs"), vsg_c, vsd_c, vsb_c))

    # Mirror diode, with both mirror gates on it
    g_diode = total(n, amp.mirror_drawn, ("gm",), op["vgs_mirror"], vds1)
    c_diode = (2 * total(n, amp.mirror_drawn, ("cgg", "cgsol", "cgdol"), op["vgs_mirror"], vds1)
               + total(p, amp.cascode_p, ("cjd", "cgdol"), op["vsg_cp"], vsd_diode, vsd1)
               + total(n, amp.cascode_n, ("cjd", "cgdol"), op["vgs_cn"], op["vgs_mirror"] - vds1, vds1))
    return g_fold / (2 * math.pi * c_fold), g_diode / (2 * math.pi * c_diode)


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


def usable_range(amp, state, vdd, op, floor):
    """Lowest and highest output at which Gma Roa is still floor. Near the
    rails the output devices leave saturation and the gain falls, but the
    loop holds VOUT while the gain stays above the floor."""
    def excess(out):
        gma, roa, _, _ = output_resistance(amp, state, vdd, op, out)
        return math.log(gma * roa / floor)

    middle = (op["out_low"] + op["out_high"]) / 2
    if excess(middle) < 0:
        raise RegulatorError(f"{state.name} {vdd} V: Gma Roa is below {floor:g} even at {middle:.3f} V")
    low_end, high_end = op["vds_mirror"] + 0.005, vdd - op["vsd_source"] - 0.005
    low = low_end if excess(low_end) >= 0 else brentq(excess, low_end, middle, xtol=1e-5)
    high = high_end if excess(high_end) >= 0 else brentq(excess, middle, high_end, xtol=1e-5)
    return low, high


def amplifier_ranges(design, states, amp):
    """Output ranges of the amplifier per corner and supply end, in active
    mode and in retention; they do not depend on the pass device."""
    supply, reference = design["supply"], design["reference"]
    floor = design["amplifier"]["gain_floor"]
    ranges = {}
    for name, state in states.items():
        for vdd in (supply["vdd_min"], supply["vdd_max"]):
            op = amplifier_state(amp, state, vdd, reference["vref_active"], supply)
            retention = amplifier_state(amp, state, vdd, reference["vref_retention"], supply)
            ranges[(name, vdd)] = {"op": op, "retention": retention,
                                   "usable": usable_range(amp, state, vdd, op, floor),
                                   "usable_retention": usable_range(amp, state, vdd, retention, floor)}
    return ranges


def window(design, states, ranges, size):
    """Margins of the pass gate per corner and supply end: 'heavy' (the gate
    at the heaviest load with the current margin, above the amplifier's
    lowest output), 'light' (the least external load), 'no_load' (the
    divider alone, the lightest load) and 'retention' (the divider alone at
    the retention voltage), each against the range where Gma Roa stays above
    the gain floor and, under 'strict_' keys, the range with every device
    saturated."""
    load, reference = design["load"], design["reference"]
    gain = 1 + design["divider"]["r1_over_r2"]
    vout, vout_retention = reference["vref_active"] * gain, reference["vref_retention"] * gain
    margin = design["pass"]["current_margin"]
    rows = []
    for (name, vdd), entry in ranges.items():
        state, op, retention = states[name], entry["op"], entry["retention"]
        low, high = entry["usable"]
        high_retention = entry["usable_retention"][1]
        divider = divider_current(design, state, vout)
        gates = {
            "heavy":     pass_gate(state, size, margin * (load["iload_max"] + divider), vdd, vout),
            "light":     pass_gate(state, size, load["iload_min"] + divider, vdd, vout),
            "no_load":   pass_gate(state, size, divider, vdd, vout),
            "retention": pass_gate(state, size, divider_current(design, state, vout_retention), vdd, vout_retention),
        }
        row = {"corner": name, "vdd": vdd, "out_low": op["out_low"], "out_high": op["out_high"],
               "usable_low": low, "usable_high": high, "usable_high_retention": high_retention,
               **{f"gate_{key}": value for key, value in gates.items()}}
        heavy = gates["heavy"]
        row["heavy"] = -math.inf if heavy is None else heavy - low
        row["strict_heavy"] = -math.inf if heavy is None else heavy - op["out_low"]
        for key, top, strict_top in (("light", high, op["out_high"]), ("no_load", high, op["out_high"]),
                                     ("retention", high_retention, retention["out_high"])):
            row[key] = top - gates[key]
            row[f"strict_{key}"] = strict_top - gates[key]
        row["current_margin"] = (device(state.pmos, size).id(vdd - low, vdd - vout)
                                 / (load["iload_max"] + divider))
        rows.append(row)
    return rows


# The window that sizes the pass device; retention is printed beside it,
# because no vreg row holds VOUT in retention.
WINDOW_KEYS = ("heavy", "light", "no_load")


def worst_row(rows, key):
    """The row with the least figure under key; ties keep the first."""
    if not rows:
        raise RegulatorError("no window rows to pick a worst from")
    for row in rows:
        if not isinstance(row.get(key), (int, float)) or math.isnan(row[key]):
            raise RegulatorError(f"window row {row.get('corner')} has no figure {key}")
    return min(rows, key=lambda row: row[key])


def window_score(rows):
    """The least margin of a window, with the key and row that set it."""
    worst = [(worst_row(rows, key)[key], key, worst_row(rows, key)) for key in WINDOW_KEYS]
    return min(worst, key=lambda entry: entry[0])


def choose_pass(design, states, amp):
    """Length and finger count whose least window margin is the largest;
    fails when even that margin is negative."""
    choice = design["pass"]
    lengths = [length for length in tables.LENGTHS if choice["l_min_um"] <= length <= choice["l_max_um"]]
    if not lengths:
        raise RegulatorError("no pass device length lies inside pass.l_min_um to pass.l_max_um")
    ranges = amplifier_ranges(design, states, amp)
    tried = []
    for length in lengths:
        for fingers in range(int(choice["fingers_min"]), int(choice["fingers_max"]) + 1):
            size = Mos(PASS_FINGER_UM, fingers, length)
            rows = window(design, states, ranges, size)
            tried.append((window_score(rows)[0], size, rows))
    score, size, rows = max(tried, key=lambda entry: entry[0])
    if score < 0:
        _, key, row = window_score(rows)
        raise RegulatorError(
            f"the pass-gate window is empty: the best pass device ({size.ng} x {size.w} um, L {size.l} um) "
            f"misses by {-score * 1e3:.1f} mV, at the {key.replace('_', ' ')} gate of {row['corner']} "
            f"{row['vdd']} V")
    return size, rows, ranges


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


def rppd_unit(target, run_dir, name, label):
    """One rppd unit of the target resistance at tt_27."""
    per_um, heads = bias.rppd_line(RPPD_W_UM, Path(run_dir) / name)
    length = bias._snap((target - heads) / per_um)
    if length < 2 * RPPD_W_UM:
        raise RegulatorError(f"{label} of {target / 1e3:g} kOhm is shorter than two squares of rppd")
    value = bias.rppd_resistance("tt_27", RPPD_W_UM, length, Path(run_dir) / f"{name}_unit")
    return {"w_um": RPPD_W_UM, "l_um": length, "ohm": value}


def size_rz(design, run_dir):
    """Rz in series with Cc as one rppd unit."""
    return rppd_unit(design["loop"]["rz_kohm"] * 1e3, run_dir, "rz", "Rz")


# ---------------------------------------------------------------------------
#  Loop
# ---------------------------------------------------------------------------

CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def cmim_capacitance(w_um, l_um, corner):
    """The kit's MIM capacitance, area and perimeter, at a corner."""
    area, perimeter = 1.5e-15, 40e-18
    return CAP_FACTOR[kit.corner(corner).cap] * area * w_um * l_um + perimeter * 2 * (w_um + l_um)


def loop_case(design, state, amp, size, divider, vdd, vout, iload, cc, cl_units, rz_ohm, array=None):
    """Small-signal loop elements of one case, from the tables. array holds
    the SRAM's rail capacitance and standby current at vout, or None."""
    vref = vout / (1 + design["divider"]["r1_over_r2"])
    op = amplifier_state(amp, state, vdd, vref, design["supply"])
    r_unit = divider["unit_kohm"] * 1e3 * state.r_factor
    array_c, array_i = (0.0, 0.0) if array is None else array
    load = iload + array_i
    current = load + vout / (3 * r_unit)
    gate = pass_gate(state, size, current, vdd, vout)
    if gate is None:
        raise RegulatorError(f"{state.name} {vdd} V: the pass device cannot carry {current * 1e3:.3g} mA")
    vsg, vsd = vdd - gate, vdd - vout
    p = state.pmos

    def total(quantity, table=p, mos=size, vgs=vsg, vds=vsd, vsb=0.0):
        return abs(table.total(quantity, mos.w, mos.ng, mos.l, vgs, vds, vsb))

    gma, roa, supply_gain, c_out = output_resistance(amp, state, vdd, op, gate)
    fold_pole, mirror_pole = amplifier_poles(amp, state, vdd, op, gate)
    pair_cap = sum(total(q, state.nmos, amp.pair_drawn, vref - op["vs_pair"], op["vfold"] - op["vs_pair"], op["vs_pair"])
                   for q in ("cgg", "cgsol", "cgdol"))
    # The boost's Cdet is taken whole on VOUT, although the detector diode
    # behind it (1/gm near 90 kOhm) takes it off VOUT above a few MHz.
    side = design["loop"]["cc_unit_um"]
    detector = design["boost"]["cdet_units"] * cmim_capacitance(side, side, state.name)
    cl = cl_units * cmim_capacitance(design["loop"]["cl_unit_um"], design["loop"]["cl_unit_um"], state.name)
    cl += array_c + detector

    # The load is a current sink, as the benches' ILOAD and the SRAM's
    # standby current are, so it adds no conductance to VOUT. Taking it as
    # vout / load put L(0) 3 dB low at 10 uA and 1 mA.
    params = loop.LoopParams(
        gma=gma, roa=roa, c1=c_out + WIRE_F, cgs1=total("cgs") + total("cgsol"),
        cgd1=total("cgd") + total("cgdol"), gm1=total("gm"), gds1=total("gds"),
        rl=math.inf, cl=cl, cc=cc, rz=rz_ohm * state.r_factor,
        r1=r_unit, r2=2 * r_unit, ctap=pair_cap + WIRE_F, cff=0.0, amp_supply_gain=supply_gain,
        fold_pole_hz=fold_pole, mirror_pole_hz=mirror_pole)
    return params, {"gate": gate, "op": op}


def array_load(sram, corner, mode):
    """Rail capacitance and standby current of the idle SRAM at a corner."""
    if sram is None:
        return None
    try:
        figures = sram["figures"][corner]
        key = "istandby_0p9_a" if mode == "active" else "istandby_0p675_a"
        capacitance, current = float(figures["crail_f"]), float(figures[key])
    except (KeyError, TypeError, ValueError) as error:
        raise RegulatorError(f"the SRAM rail report has no figure for {corner} {mode}: {error}") from None
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(current) and current >= 0):
        raise RegulatorError(f"the SRAM rail report's figures for {corner} {mode} are not usable")
    return capacitance, current


def loop_cases(design, states, amp, size, divider, cc, cl_units, rz_ohm, sram=None):
    """Every corner, supply end, load and mode of the phase-margin rows; with
    the SRAM rail report, also each mode with the idle array on VOUT."""
    supply, reference = design["supply"], design["reference"]
    gain = 1 + design["divider"]["r1_over_r2"]
    cases = {}
    for name, state in states.items():
        for vdd in (supply["vdd_min"], supply["vdd_max"]):
            for mode, vref in (("active", reference["vref_active"]), ("retention", reference["vref_retention"])):
                loads = (0.0, design["load"]["iload_min"], design["load"]["iload_max"]) if mode == "active" else (0.0,)
                for iload in loads:
                    key = f"{name} {vdd:.2f} V {mode} {iload * 1e6:g} uA"
                    cases[key] = loop_case(design, state, amp, size, divider, vdd, vref * gain, iload, cc, cl_units,
                                           rz_ohm)
                if sram is not None:
                    key = f"{name} {vdd:.2f} V {mode} array"
                    cases[key] = loop_case(design, state, amp, size, divider, vdd, vref * gain, 0.0, cc, cl_units,
                                           rz_ohm, array_load(sram, name, mode))
    return cases


def loop_figures(params, cc):
    """Phase margin with Cc and with Cc/2, and PSRR, of one case."""
    from dataclasses import replace
    full = loop.margins(replace(params, cc=cc))
    try:
        half = loop.margins(replace(params, cc=cc / 2)).pm_deg
    except loop.LoopError:
        half = math.nan
    rejection = [loop.psrr_db(replace(params, cc=cc), frequency) for frequency in PSRR_FREQUENCIES]
    return {"l0_db": full.l0_db, "ugf_hz": full.ugf_hz, "pm_deg": full.pm_deg, "pm_half_deg": half,
            "psrr_10k_db": rejection[0], "psrr_1m_db": rejection[1],
            "lecture_poles_hz": loop.lecture_poles(replace(params, cc=cc)),
            "two_node_poles_hz": loop.two_node(replace(params, cc=cc)).poles_hz,
            "poles_hz": full.poles_hz}


# ---------------------------------------------------------------------------
#  Current budget
# ---------------------------------------------------------------------------

def boost_mirror_current(design, state, unit, vdd):
    """Current of the boost's detector mirror at rest, with its drain near
    VSS, so that its channel-length modulation counts."""
    vsg = vgs_for(state.pmos, BOOST_FAST, unit, None)
    mirror = Mos(BOOST_FAST.w, int(design["boost"]["mirror_ratio"]), BOOST_FAST.l)
    return device(state.pmos, mirror).id(vsg, min(vdd, tables.VOLTAGE_MAX))


def replica_current(state, amp, unit, vdd):
    """Current of the boost replica's PBIAS copy, with its drain near the
    replica's VGS. Its 8 um length lies beyond the tables, so it is taken as
    half the current of a 4 um device."""
    vsg = vgs_for(state.pmos, amp.unit_p, unit, None)
    longest = max(tables.LENGTHS)
    halves = BOOST_REFERENCE.l / longest
    reference = Mos(BOOST_REFERENCE.w, BOOST_REFERENCE.ng, min(BOOST_REFERENCE.l, longest))
    return device(state.pmos, reference).id(vsg, min(vdd, tables.VOLTAGE_MAX) - 0.2) / halves


def current_budget(design, states, amp, bias_report, divider):
    """Supply current less the load, per corner and supply end, by branch."""
    supply = design["supply"]
    vout = design["reference"]["vref_active"] * (1 + design["divider"]["r1_over_r2"])
    rows = []
    for name, state in states.items():
        for vdd in (supply["vdd_min"], supply["vdd_max"]):
            unit = state.unit(vdd, supply)
            residual = bias_report["startup_residual_tt_ua" if name == "tt_27" else "startup_residual_ff85_ua"] * 1e-6
            branches = {
                "bias_core":        2 * unit * bias_report["mirror_units"],
                "startup_residual": residual,
                "amplifier":        (2 * amp.source_units) * unit,
                "bias_lines":       3 * unit,
                "boost":            3 * unit + boost_mirror_current(design, state, unit, vdd)
                                    + replica_current(state, amp, unit, vdd),
                "divider":          vout / (3 * divider["unit_kohm"] * 1e3 * state.r_factor),
            }
            rows.append({"corner": name, "vdd": vdd, **{key: value * 1e6 for key, value in branches.items()},
                         "total": sum(branches.values()) * 1e6, "unit_ua": unit * 1e6})
    return rows


# ---------------------------------------------------------------------------
#  Sizing
# ---------------------------------------------------------------------------

def size(design, tables_dir, bias_report, run_dir, sram=None):
    """Sizes of every regulator cell and the report; nothing is written.
    sram is the SRAM rail report, whose idle array joins the loop cases."""
    states = corner_states(design, tables_dir, bias_report)
    amp = size_amplifier(design, states["tt_27"], bias_report)
    pass_size, rows, ranges = choose_pass(design, states, amp)
    divider = size_divider(design, run_dir)
    zero = size_rz(design, run_dir)
    degeneration = size_degeneration(design, run_dir)

    # Loop elements of every case, and the smallest Cc of whole units that
    # keeps the worst case at the target margin
    looping = design["loop"]
    cl_units = int(looping["cl_units"])
    cc_unit = cmim_capacitance(looping["cc_unit_um"], looping["cc_unit_um"], "tt_27")
    cases = loop_cases(design, states, amp, pass_size, divider, cc_unit, cl_units, zero["ohm"], sram)
    params = {key: value[0] for key, value in cases.items()}
    counts = list(range(int(looping["cc_units_min"]), int(looping["cc_units_max"]) + 1))
    by_corner = {}
    for key, value in params.items():
        factor = CAP_FACTOR[kit.corner(key.split()[0]).cap]
        by_corner[key] = (value, factor)
    choice = None
    misses = []
    for count in counts:
        try:
            figures = {key: loop_figures(value, count * cc_unit * factor) for key, (value, factor) in by_corner.items()}
        except loop.LoopError as error:
            misses.append(f"{count} units: {error}")
            continue
        worst_case, worst_pm = loop.worst({key: entry["pm_deg"] for key, entry in figures.items()}, lambda value: value)
        if worst_pm >= looping["pm_target_deg"]:
            choice = (count, figures, worst_case, worst_pm)
            break
        misses.append(f"{count} units: {worst_pm:.1f} degrees at {worst_case}")
    if choice is None:
        raise RegulatorError(f"no Cc of {counts[0]} to {counts[-1]} units gives {looping['pm_target_deg']:g} degrees "
                             f"at every case; last: {misses[-1] if misses else 'none'}")
    cc_units, figures, worst_case, worst_pm = choice

    budget = current_budget(design, states, amp, bias_report, divider)
    sizes = cells(design, amp, pass_size, divider, cc_units, cl_units, zero, degeneration)
    report = {
        "amplifier": {key: (value.__dict__ if isinstance(value, Mos) else value) for key, value in amp.__dict__.items()},
        "pass": pass_size.__dict__, "window": rows,
        "ranges": [{"corner": name, "vdd": vdd, "out_low": entry["op"]["out_low"], "out_high": entry["op"]["out_high"],
                    "usable_low": entry["usable"][0], "usable_high": entry["usable"][1],
                    "margins": entry["op"]["margins"], "retention_margins": entry["retention"]["margins"],
                    "gma_roa": gain_at_middle(amp, states[name], vdd, entry["op"])}
                   for (name, vdd), entry in ranges.items()],
        "divider": divider, "rz": zero, "boost_rs": degeneration, "cc_units": cc_units, "cc_unit_f": cc_unit, "cl_units": cl_units,
        "cl_f": cl_units * cmim_capacitance(looping["cl_unit_um"], looping["cl_unit_um"], "tt_27"),
        "loop": figures, "loop_worst_case": worst_case, "loop_worst_pm_deg": worst_pm,
        "budget": budget,
        "loop_params": {key: value.__dict__ for key, value in params.items()},
    }
    return sizes, report


def gain_at_middle(amp, state, vdd, op):
    gma, roa, _, _ = output_resistance(amp, state, vdd, op, (op["out_low"] + op["out_high"]) / 2)
    return gma * roa


# ---------------------------------------------------------------------------
#  Cells
# ---------------------------------------------------------------------------

class _Cell:
    def __init__(self, name, ports, directions):
        self.sizes = {"cell": name, "ports": list(ports), "ports_dir": dict(zip(ports, directions)), "devices": []}

    def mos(self, name, kind, d, g, s, b, size, role, fingers=None, **matching):
        fingers = size.ng if fingers is None else fingers
        self.sizes["devices"].append({"name": name, "kind": kind, "pins": {"d": d, "g": g, "s": s, "b": b},
                                      "w": round(size.w * fingers, 4), "l": size.l, "ng": fingers, "role": role,
                                      **matching})

    def units(self, name, kind, d, g, s, b, size, role, group, pattern, fingers=None):
        """One device as equal units of a matched group, named name1,
        name2 and so on, with the device as their side. Returns the unit."""
        unit = split(size, size.ng if fingers is None else fingers, UNITS_A_SIDE[role])
        for index in range(UNITS_A_SIDE[role]):
            self.mos(f"{name}{index + 1}", kind, d, g, s, b, unit, role, group=group, side=name, pattern=pattern)
        return unit

    def stack(self, prefix, kind, gate, rail, size, count, replica):
        """count devices in series from the rail, under a diode-connected
        replica, every gate on one net."""
        source = rail
        for index in range(count):
            drain = f"{prefix.lower()}{index + 1}"
            self.mos(f"M{prefix}{index + 1}", kind, drain, gate, source, rail, size, "bias")
            source = drain
        self.mos(f"M{prefix}R", kind, gate, gate, source, rail, replica, "bias")

    def res(self, name, one, two, body, w, l, role):
        self.sizes["devices"].append({"name": name, "kind": "rppd", "pins": {"1": one, "2": two, "bn": body},
                                      "w": w, "l": l, "role": role})

    def cap(self, name, plus, minus, side, role):
        self.sizes["devices"].append({"name": name, "kind": "cap_cmim", "pins": {"plus": plus, "minus": minus},
                                      "w": side, "l": side, "role": role})

    def cell(self, name, child, pins, role):
        self.sizes["devices"].append({"name": name, "kind": "cell", "cell": child, "pins": dict(pins), "role": role})


def split(size, fingers, count):
    """The unit of count equal parallel units of a device of fingers
    fingers: whole fingers where they divide, else narrower fingers."""
    if fingers % count == 0:
        return Mos(size.w, fingers // count, size.l)
    width = size.w / count
    if abs(width / 0.005 - round(width / 0.005)) > 1e-6:
        raise RegulatorError(f"a {size.w} um finger does not split into {count} units on the 5 nm grid")
    return Mos(round(width, 4), fingers, size.l)


def drawn(size, role):
    """A device as drawn by _Cell.units: its units of one side, taken as
    one device of all their fingers."""
    count = UNITS_A_SIDE[role]
    unit = split(size, size.ng, count)
    return Mos(unit.w, unit.ng * count, size.l)


def cells(design, amp, pass_size, divider, cc_units, cl_units, zero, degeneration):
    """Sizes documents of the regulator's cells, children first."""
    n, p = "nmos", "pmos"

    # Error amplifier
    amp_cell = _Cell("error_amp", ("VDD", "VSS", "PBIAS", "TAP", "VREF", "OUT"),
                     ("inout", "inout", "in", "in", "in", "out"))
    a = amp_cell
    a.mos("MPT", p, "vbt", "PBIAS", "VDD", "VDD", amp.unit_p, "bias")
    a.mos("MTD", n, "vbt", "vbt", "VSS", "VSS", amp.unit_tail, "tail")
    a.mos("MT", n, "nt", "vbt", "VSS", "VSS", amp.unit_tail, "tail", amp.unit_tail.ng * amp.tail_units)
    a.units("M2A", n, "fa", "TAP", "nt", "VSS", amp.pair, "pair", "M2", "centroid")
    pair_unit = a.units("M2B", n, "fb", "VREF", "nt", "VSS", amp.pair, "pair", "M2", "centroid")
    for name in ("MD1", "MD2"):
        a.mos(name, n, "VSS", "VSS", "VSS", "VSS", pair_unit, "dummy", group="M2")
    for side, drain in (("A", "fa"), ("B", "fb")):
        a.units(f"MP1{side}", p, drain, "PBIAS", "VDD", "VDD", amp.unit_p, "source", "MP1", "interdigitated",
                amp.unit_p.ng * amp.source_units)
    a.mos("MP2A", p, "da", "vbpc", "fa", "VDD", amp.cascode_p, "cascode")
    a.mos("MP2B", p, "OUT", "vbpc", "fb", "VDD", amp.cascode_p, "cascode")
    a.mos("MN2A", n, "da", "vbnc", "sa", "VSS", amp.cascode_n, "cascode")
    a.mos("MN2B", n, "OUT", "vbnc", "sb", "VSS", amp.cascode_n, "cascode")
    a.units("MN1A", n, "sa", "da", "VSS", "VSS", amp.mirror_n, "mirror", "MN1", "interdigitated")
    a.units("MN1B", n, "sb", "da", "VSS", "VSS", amp.mirror_n, "mirror", "MN1", "interdigitated")

    # Cascode biases: rail-side devices in series under the cascode replica
    a.mos("MPX", p, "vbnc", "PBIAS", "VDD", "VDD", amp.unit_p, "bias")
    a.stack("BN", n, "vbnc", "VSS", amp.rail_n, amp.rail_n_count, amp.replica_n)
    a.mos("MTX", n, "vbpc", "vbt", "VSS", "VSS", amp.unit_tail, "bias")
    a.stack("BP", p, "vbpc", "VDD", amp.rail_p, amp.rail_p_count, amp.replica_p)

    # Pass device and its gate pull-up for EN low
    pass_cell = _Cell("pass_device", ("VDD", "GATE", "VOUT", "EN"), ("inout", "in", "out", "in"))
    pass_cell.mos("M1", p, "VOUT", "GATE", "VDD", "VDD", pass_size, "pass")
    pass_cell.mos("MPU", p, "GATE", "EN", "VDD", "VDD", Mos(PULLUP_W_UM, 1, PULLUP_L_UM), "pullup")

    # Divider: R1 one unit, R2 two units, with a dummy at each end
    div = _Cell("divider", ("VSENSE", "TAP", "VSS"), ("in", "out", "inout"))
    w_r, l_r = divider["w_um"], divider["l_um"]
    div.res("RDA", "VSS", "VSS", "VSS", w_r, l_r, "dummy")
    div.res("R1", "VSENSE", "TAP", "VSS", w_r, l_r, "divider")
    div.res("R2A", "TAP", "mid", "VSS", w_r, l_r, "divider")
    div.res("R2B", "mid", "VSS", "VSS", w_r, l_r, "divider")
    div.res("RDB", "VSS", "VSS", "VSS", w_r, l_r, "dummy")

    # Cc as cap_cmim units in series with Rz, whose end at the plates'
    # junction carries the bottom plates
    ccomp = _Cell("ccomp", ("PLUS", "MINUS", "VSS"), ("inout", "inout", "inout"))
    for index in range(cc_units):
        ccomp.cap(f"C{index + 1}", "PLUS", "cz", design["loop"]["cc_unit_um"], "cc")
    ccomp.res("RZ", "cz", "MINUS", "VSS", zero["w_um"], zero["l_um"], "rz")
    cload = _Cell("cload", ("PLUS", "MINUS"), ("inout", "inout"))
    for index in range(cl_units):
        cload.cap(f"C{index + 1}", "PLUS", "MINUS", design["loop"]["cl_unit_um"], "cl")

    boost = boost_cell(design, amp, degeneration)

    # The block; the MIM top plates face the pass gate and VOUT, so that
    # the bottom plates' substrate capacitance sits on VOUT and VSS
    top = _Cell("ldo", ("VDD", "VSS", "EN", "VREF", "VOUT", "VSENSE"), ("inout", "inout", "in", "in", "out", "in"))
    top.cell("XBIAS", "cgm_bias", {"VDD": "VDD", "VSS": "VSS", "EN": "EN", "NBIAS": "nbias", "PBIAS": "pbias"}, "bias")
    top.cell("XAMP", "error_amp", {"VDD": "VDD", "VSS": "VSS", "PBIAS": "pbias", "TAP": "tap", "VREF": "VREF",
                                   "OUT": "gate"}, "amplifier")
    top.cell("XPASS", "pass_device", {"VDD": "VDD", "GATE": "gate", "VOUT": "VOUT", "EN": "EN"}, "pass")
    top.cell("XDIV", "divider", {"VSENSE": "VSENSE", "TAP": "tap", "VSS": "VSS"}, "divider")
    top.cell("XCC", "ccomp", {"PLUS": "gate", "MINUS": "VOUT", "VSS": "VSS"}, "cc")
    top.cell("XCL", "cload", {"PLUS": "VOUT", "MINUS": "VSS"}, "cl")
    top.cell("XBST", "gate_boost", {"VDD": "VDD", "VSS": "VSS", "VOUT": "VOUT", "TAP": "tap", "VREF": "VREF",
                                    "GATE": "gate", "PBIAS": "pbias"}, "boost")
    return [amp_cell.sizes, pass_cell.sizes, div.sizes, ccomp.sizes, cload.sizes, boost.sizes, top.sizes]


# ---------------------------------------------------------------------------
#  Gate boost
# ---------------------------------------------------------------------------
# A fall of VOUT draws Cdet dV/dt out of the detector diode, whose mirror
# then outruns a standing sink and charges node m. Node m reaches the
# switch's gate g2 through the coupling MIM, and g2 rests at vr, the
# voltage of a diode replica of the switch at a few nA, so the switch's DC
# current is set by the replica and not by where node m settles: m rests
# anywhere from 0.05 V to 0.55 V over the samples. The sink is 1.5 times
# the mirror's rest current, which fires the boost about 17 mV into a fall
# at 85 C. The arm comparator opens the path only while TAP is below VREF
# plus its built-in offset, so it is open at DC and the fall of VOUT after
# a load release does not fire it.
#
# A 15 kOhm degeneration under the switch halves the gain of the local
# loop VOUT, detector, node m, switch, pass gate, pass device, VOUT, which
# crosses near 100 MHz where Rz isolates Cc from the pass gate. Without it
# the pull-down rings with VOUT during the load edge (see
# doc/design_review.rst, R19). The rows layout reaches a resistor chain's
# two ends only on its left, so the degeneration is an even number of
# units in series, whose serpentine returns there.

BOOST_FAST = Mos(3.0, 1, 0.75)       # detector diode and mirror
BOOST_SINK = Mos(1.54, 1, 2.0)       # the bias unit of the sinks, four times unit_tail's area
BOOST_SWITCH = Mos(1.0, 1, 0.13)     # the switch that g2 drives
BOOST_ARM = Mos(4.0, 1, 0.2)         # the arm switch in series with it
BOOST_PAIR = Mos(2.0, 1, 1.0)        # arm comparator pair
BOOST_REST = Mos(0.15, 1, 1.0)       # high-ohmic restore of g2 to vr
BOOST_REFERENCE = Mos(0.5, 1, 8.0)   # the replica's current from PBIAS
BOOST_REPLICA_FINGER_UM = 4.0        # finger of the replica diode
DEGENERATION_UNITS = 4               # rppd units of the switch's degeneration


def size_degeneration(design, run_dir):
    """One of the equal rppd units of the switch's degeneration."""
    target = design["boost"]["rs_kohm"] * 1e3 / DEGENERATION_UNITS
    return rppd_unit(target, run_dir, "rs", "a degeneration unit")


def limit_size(design, amp):
    """The current limit, limit_units of unit_tail's width in fingers twice
    as wide, which keeps the row short."""
    fingers = max(1, round(design["boost"]["limit_units"] / 2))
    return Mos(round(2 * amp.unit_tail.w * amp.unit_tail.ng, 4), fingers, amp.unit_tail.l)


def replica_size(design):
    """The replica diode, replica_ratio times the switch's width."""
    width = BOOST_SWITCH.w * BOOST_SWITCH.ng * design["boost"]["replica_ratio"]
    fingers = max(1, math.ceil(width / BOOST_REPLICA_FINGER_UM - 1e-9))
    return Mos(round(width / fingers, 4), fingers, BOOST_SWITCH.l)


def boost_cell(design, amp, degeneration):
    """Sizes document of gate_boost, in the bias units of the amplifier."""
    boost = design["boost"]
    n, p = "nmos", "pmos"
    cell = _Cell("gate_boost", ("VDD", "VSS", "VOUT", "TAP", "VREF", "GATE", "PBIAS"),
                 ("inout", "inout", "in", "in", "in", "out", "in"))
    unit_n = amp.unit_tail

    # The rows place devices in this order from the left, so the mirror,
    # the sink and the switch stand at the left end under the coupling MIM,
    # which keeps node m and the switch's gate short.

    # Node m, the switch's gate and the pull-down path
    cell.mos("MPM", p, "m", "det", "VDD", "VDD", BOOST_FAST, "detector", int(boost["mirror_ratio"]))
    cell.mos("MNSUB", n, "m", "vbb", "VSS", "VSS", BOOST_SINK, "detector", int(boost["sink_units"]))
    cell.cap("CS", "g2", "m", boost["couple_um"], "coupling")
    cell.mos("MNP", n, "g2", "vbb", "vr", "VSS", BOOST_REST, "coupling")
    cell.mos("MNO", n, "pa", "g2", "ps", "VSS", BOOST_SWITCH, "switch")
    cell.mos("MSA", n, "GATE", "arm", "pa", "VSS", BOOST_ARM, "switch")
    w_r, l_r = degeneration["w_um"], degeneration["l_um"]
    ends = ["ps"] + [f"rs{index}" for index in range(1, DEGENERATION_UNITS)] + ["pb"]
    for index in range(DEGENERATION_UNITS):
        cell.res(f"RS{index + 1}", ends[index], ends[index + 1], "VSS", w_r, l_r, "degeneration")

    # Detector diode and the bias line
    cell.mos("MPD", p, "det", "det", "VDD", "VDD", BOOST_FAST, "detector")
    cell.mos("MNS", n, "det", "vbb", "VSS", "VSS", BOOST_SINK, "detector")
    for index in range(int(boost["cdet_units"])):
        cell.cap(f"CD{index + 1}", "det", "VOUT", design["loop"]["cc_unit_um"], "detector")
    cell.mos("MPB", p, "vbb", "PBIAS", "VDD", "VDD", amp.unit_p, "bias")
    cell.mos("MNB", n, "vbb", "vbb", "VSS", "VSS", BOOST_SINK, "bias")

    # Replica of the switch, whose voltage the switch's gate rests at
    cell.mos("MPR", p, "vr", "PBIAS", "VDD", "VDD", BOOST_REFERENCE, "replica")
    cell.mos("MNR", n, "vr", "vr", "VSS", "VSS", replica_size(design), "replica")

    # Current limit and arm comparator, its VREF side wider by arm_ratio
    cell.mos("MCL", n, "pb", "vbb", "VSS", "VSS", limit_size(design, amp), "limit")
    cell.mos("MAT", n, "ct", "vbb", "VSS", "VSS", BOOST_SINK, "arm")
    cell.mos("MA1", n, "arm", "TAP", "ct", "VSS", BOOST_PAIR, "arm")
    cell.mos("MA2", n, "ad", "VREF", "ct", "VSS", BOOST_PAIR, "arm", int(boost["arm_ratio"]))
    cell.mos("MAL1", p, "ad", "ad", "VDD", "VDD", amp.unit_p, "arm")
    cell.mos("MAL2", p, "arm", "ad", "VDD", "VDD", amp.unit_p, "arm")
    return cell


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def report_text(report):
    amp, window_rows = report["amplifier"], report["window"]
    pass_size = report["pass"]
    lines = ["ldo sizing", "",
             f"pass device      {pass_size['ng']} x W {pass_size['w']} um  L {pass_size['l']} um",
             f"divider unit     rppd w {report['divider']['w_um']} um l {report['divider']['l_um']} um, "
             f"{report['divider']['unit_kohm']:.3f} kOhm (R1 one unit, R2 two)",
             f"Rz               rppd w {report['rz']['w_um']} um l {report['rz']['l_um']} um, {report['rz']['ohm'] / 1e3:.3f} kOhm",
             f"boost Rs         {DEGENERATION_UNITS} x rppd w {report['boost_rs']['w_um']} um l {report['boost_rs']['l_um']} um, "
             f"{DEGENERATION_UNITS * report['boost_rs']['ohm'] / 1e3:.3f} kOhm",
             f"Cc               {report['cc_units']} units, {report['cc_units'] * report['cc_unit_f'] * 1e12:.3f} pF at tt_27",
             f"CL               {report['cl_units']} units, {report['cl_f'] * 1e12:.3f} pF at tt_27", ""]
    for key in ("pair", "unit_tail", "cascode_p", "cascode_n", "mirror_n", "unit_p", "rail_n", "replica_n",
                "rail_p", "replica_p"):
        size = amp[key]
        lines.append(f"{key:<16} {size['ng']} x W {size['w']} um  L {size['l']} um")
    lines += [f"tail             {amp['tail_units']} units, sources {amp['source_units']} units a side",
              f"bias stacks      {amp['rail_n_count']} NMOS and {amp['rail_p_count']} PMOS rail-side devices", ""]

    lines.append("Amplifier range (V): strict with every device saturated, usable down to the gain floor")
    lines.append("corner    vdd   strict low  strict high  usable low  usable high  Gma Roa")
    for row in report["ranges"]:
        lines.append(f"{row['corner']:<8} {row['vdd']:.2f}   {row['out_low']:9.3f}  {row['out_high']:11.3f}  "
                     f"{row['usable_low']:10.3f}  {row['usable_high']:11.3f}  {row['gma_roa']:7.0f}")
    lines += ["", "Saturation margins at the middle of the range (mV), active and in retention"]
    names = list(report["ranges"][0]["margins"])
    lines.append("corner    vdd   " + " ".join(f"{name:>16}" for name in names))
    for row in report["ranges"]:
        lines.append(f"{row['corner']:<8} {row['vdd']:.2f}   " + " ".join(f"{row['margins'][name] * 1e3:16.0f}" for name in names))
        lines.append(f"{'':8} ret.   " + " ".join(f"{row['retention_margins'][name] * 1e3:16.0f}" for name in names))

    lines += ["", "Pass-gate window margins (mV), usable range and strict range in parentheses"]
    lines.append("corner    vdd   heavy          light          no load        retention      I at low / 1 mA")
    for row in window_rows:
        cells_text = "  ".join(f"{row[key] * 1e3:+6.0f} ({row['strict_' + key] * 1e3:+5.0f})" for key in
                               ("heavy", "light", "no_load", "retention"))
        lines.append(f"{row['corner']:<8} {row['vdd']:.2f}   {cells_text}   {row['current_margin']:.2f}")

    lines += ["", f"Loop (lecture's two poles and the node solution), worst margin {report['loop_worst_pm_deg']:.1f} deg "
              f"at {report['loop_worst_case']}"]
    lines.append("case                              L(0) dB  fpa Hz     fpL Hz     p1 Hz      p2 Hz      UGF Hz     PM   PM Cc/2  PSRR 10k  1M")
    for key, entry in report["loop"].items():
        lecture = entry["lecture_poles_hz"]
        poles = [abs(value) for value in entry["two_node_poles_hz"]]
        lines.append(f"{key:<33} {entry['l0_db']:7.1f}  {lecture[0]:9.3g}  {lecture[1]:9.3g}  {poles[0]:9.3g}  "
                     f"{poles[1]:9.3g}  {entry['ugf_hz']:9.3g}  {entry['pm_deg']:5.1f}  {entry['pm_half_deg']:6.1f}  "
                     f"{entry['psrr_10k_db']:8.1f}  {entry['psrr_1m_db']:4.1f}")

    lines += ["", "Quiescent current (uA), supply less load"]
    lines.append("corner    vdd   bias core  start-up  amplifier  bias lines  boost  divider  total")
    for row in report["budget"]:
        lines.append(f"{row['corner']:<8} {row['vdd']:.2f}   {row['bias_core']:9.2f}  {row['startup_residual']:8.2f}  "
                     f"{row['amplifier']:9.2f}  {row['bias_lines']:10.2f}  {row['boost']:5.2f}  {row['divider']:7.2f}  "
                     f"{row['total']:5.2f}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: python3 -m nahwake.regulator DESIGN.toml TABLES_DIR BIAS_REPORT.json "
                         "SRAM_RAIL_REPORT.json OUT_DIR")
    design_path, tables_dir, bias_path, sram_path, out_dir = argv
    out_dir = Path(out_dir)
    try:
        design = design_file.read(design_path)
        bias_report = json.loads(Path(bias_path).read_text())
        sram = json.loads(Path(sram_path).read_text())
        sizes, report = size(design, tables_dir, bias_report, out_dir / "runs", sram)
    except (ValueError, KeyError, spice.SpiceError, OSError, loop.LoopError) as error:
        raise SystemExit(f"regulator: {error}")
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in sizes:
        (out_dir / f"{cell['cell']}.json").write_text(json.dumps(cell, indent=1) + "\n")
    (out_dir / "ldo_report.json").write_text(json.dumps(report, indent=1, default=_plain) + "\n")
    text = report_text(report)
    (out_dir / "ldo_report.txt").write_text(text)
    print(text, end="")


def _plain(value):
    if isinstance(value, complex):
        return {"re": value.real, "im": value.imag}
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    main(sys.argv[1:])
