# ===========================================================================
#  bias.py                Constant-gm bias sizing on the gm/ID tables
# ===========================================================================
# The loop of the lecture's slide "Constant transconductance bias circuit":
# M13 diode, M15 with RB in its source and (W/L)15 = ratio (W/L)13, closed by
# the PMOS mirror M11/M12. Node names follow the schematic.

import json
import math
import sys
from pathlib import Path

from scipy.optimize import brentq

from nahwake import design as design_file
from nahwake import kit, spice, tables


class BiasError(ValueError):
    pass


GRID_UM = 0.01
STARTUP_W_UM = 0.15
STARTUP_L_UM = (5.0, 10.0, 15.0, 20.0, 30.0, 40.0)
SWITCH_W_UM = 0.5
SWITCH_L_UM = 0.5


# ---------------------------------------------------------------------------
#  Lecture formula
# ---------------------------------------------------------------------------

def gm13_formula(wl13, wl15, rb):
    """gm13 = 2 [1 - sqrt((W/L)13 / (W/L)15)] / RB, from the square law."""
    if wl13 <= 0 or wl15 <= 0 or rb <= 0:
        raise BiasError("W/L of M13 and M15 and RB must be positive")
    if wl15 < wl13:
        raise BiasError(f"(W/L)15 = {wl15:g} is smaller than (W/L)13 = {wl13:g}, so the loop has no positive solution")
    return 2.0 * (1.0 - math.sqrt(wl13 / wl15)) / rb


def _snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 4)


# ---------------------------------------------------------------------------
#  Device models from the tables
# ---------------------------------------------------------------------------

class Device:
    """One transistor of fingers of width w_um on a table; voltages are magnitudes."""

    def __init__(self, table, w_um, fingers, l_um):
        self.table, self.w_um, self.fingers, self.l_um = table, w_um, fingers, l_um

    def id(self, vgs, vds, vsb=0.0):
        return self.table.total("id", self.w_um, self.fingers, self.l_um, vgs, vds, vsb)

    def gm(self, vgs, vds, vsb=0.0):
        return self.table.total("gm", self.w_um, self.fingers, self.l_um, vgs, vds, vsb)

    def vgs_for(self, current, vds=None, vsb=0.0):
        """VGS that carries current; a diode when vds is None."""
        def error(vgs):
            return self.id(vgs, vgs if vds is None else vds, vsb) - current
        low, high = 0.05, 1.3
        if error(low) > 0 or error(high) < 0:
            raise BiasError(f"no VGS from {low} V to {high} V carries {current * 1e6:.3g} uA in "
                            f"{self.fingers} x W={self.w_um} L={self.l_um}")
        return brentq(error, low, high, xtol=1e-7)


def fingers_for_gm_id(table, l_um, gm_id, current):
    """Finger width and count of a diode that carries current at gm/ID, VSB = 0.

    The fewest fingers no wider than the tables' widest are taken. The
    current per um depends on the finger width, so the width is solved at
    the gm/ID point of that width.
    """
    narrow, wide = float(table.axes["w"][0]), tables.MAX_FINGER_W

    def diode(w_um):
        try:
            vgs = table.vgs_at_gm_id(gm_id, w_um, l_um, None, 0.0)
        except tables.OutsideGrid as error:
            raise BiasError(f"gm/ID = {gm_id} is out of reach at L = {l_um} um: {error}") from None
        return vgs, table.lookup("id", w_um, l_um, vgs, vgs, 0.0)

    if diode(narrow)[1] * narrow > current:
        raise BiasError(f"{current * 1e6:.3g} uA at gm/ID = {gm_id} needs a finger narrower than "
                        f"{narrow} um at L = {l_um} um")
    fingers = 1
    while diode(wide)[1] * wide * fingers < current:
        fingers += 1
    w_um = brentq(lambda w: fingers * w * diode(w)[1] - current, narrow if fingers == 1 else wide / 2, wide,
                  xtol=1e-4)
    w_um = min(max(_snap(w_um), narrow), wide)
    return w_um, fingers, diode(w_um)[0]


# ---------------------------------------------------------------------------
#  Loop solution
# ---------------------------------------------------------------------------

def branch_state(current, vdd, m11, m12, m13, m15, body_effect=True):
    """Node voltages for current in the M12/M15 branch: (VSG12, I13, VGS13, VS15).

    Without body_effect M15's body is taken at its source, as the lecture does.
    """
    vsg12 = m12.vgs_for(current)
    i13, vgs13 = current, m13.vgs_for(current)
    for _ in range(50):
        i13_next = m11.id(vsg12, vdd - vgs13)
        vgs13 = m13.vgs_for(i13_next)
        if abs(i13_next - i13) < 1e-6 * current:
            break
        i13 = i13_next
    else:
        raise BiasError("the M11/M13 branch did not converge")
    vds15 = lambda vs: vdd - vsg12 - vs

    def error(vs):
        return m15.id(vgs13 - vs, vds15(vs), vs if body_effect else 0.0) - current
    # M15 must keep a positive VGS and VDS, and its source stays on the grid.
    top = min(vgs13, vdd - vsg12, float(m15.table.axes["vsb"][-1])) - 1e-3
    if top <= 0 or error(0.0) < 0:
        raise BiasError(f"M15 cannot carry {current * 1e6:.3g} uA even with RB = 0")
    if error(top) > 0:
        raise BiasError(f"M15 carries more than {current * 1e6:.3g} uA at every source voltage up to {top:.3f} V")
    vs15 = brentq(error, 0.0, top, xtol=1e-8)
    return vsg12, i13, vgs13, vs15


def rb_for_current(current, vdd, devices, body_effect=True):
    """RB that closes the loop at the given branch current."""
    return branch_state(current, vdd, *devices, body_effect=body_effect)[3] / current


def current_for_rb(rb, vdd, devices, guess, body_effect=True):
    """The loop's non-zero solution for a given RB."""
    def error(current):
        return branch_state(current, vdd, *devices, body_effect=body_effect)[3] - current * rb
    # The upper end shrinks until the loop can be solved there on the grid.
    low, high = guess / 8.0, guess * 4.0
    while True:
        try:
            error(high)
            break
        except BiasError:
            high = 0.8 * high
            if high <= guess:
                raise
    if error(low) * error(high) > 0:
        raise BiasError(f"no loop solution for RB = {rb / 1e3:.4g} kOhm between {low * 1e6:.3g} uA and {high * 1e6:.3g} uA")
    return brentq(error, low, high, xtol=guess * 1e-7)


# ---------------------------------------------------------------------------
#  Direct simulations
# ---------------------------------------------------------------------------
# RB's value and the start-up pull-up lie outside what the MOS tables hold,
# so each is one short ngspice operating point.

def _deck(title, corner, body, values):
    """An operating-point deck that prints each of values, {name: expression}."""
    lines = [f"* {title}", *kit.model_lines(corner), f".temp {kit.corner(corner).temp:g}", *body,
             ".control", "op", *[f"let {name} = {expression}" for name, expression in values.items()],
             *[f"print {name}" for name in values], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rppd_resistance(corner, w_um, l_um, folder):
    """Resistance of one rppd unit at a corner, from a 1 uA operating point."""
    deck = _deck("rppd unit resistance", corner,
                 ["I1 0 top 1u", f"XR1 top 0 0 rppd w={w_um}u l={l_um}u m=1 b=0"], {"r_ohm": "v(top)/1e-6"})
    return spice.run(deck, folder, ["r_ohm"], steps=200)["r_ohm"]


def rppd_line(w_um, folder):
    """Resistance per um of length and of the two heads of an rppd unit at
    tt_27, from a short and a long unit."""
    folder = Path(folder)
    short = rppd_resistance("tt_27", w_um, 2.0, folder / "short")
    long = rppd_resistance("tt_27", w_um, 12.0, folder / "long")
    per_um = (long - short) / 10.0
    return per_um, short - 2.0 * per_um


def pullup_current(corner, vdd, l_um, folder):
    """Saturation current of the start-up pull-up, gate at VSS and drain near VSS."""
    deck = _deck("start-up pull-up current", corner,
                 [f"VDD vdd 0 {vdd}", "VD drain 0 0.05",
                  f"XMSP drain 0 vdd vdd sg13_lv_pmos w={STARTUP_W_UM}u l={l_um}u ng=1 m=1"], {"i_a": "i(vd)"})
    return spice.run(deck, folder, ["i_a"], steps=200)["i_a"]


# ---------------------------------------------------------------------------
#  Sizing
# ---------------------------------------------------------------------------

def size(design, tables_dir, run_dir):
    """Sizes document and report of cgm_bias; nothing is written here."""
    bias, supply = design["bias"], design["supply"]
    ratio = bias["ratio"]
    if abs(ratio - round(ratio)) > 1e-9:
        raise BiasError(f"bias.ratio = {ratio} must be a whole number, because M15 is drawn as units of M13")
    ratio = int(round(ratio))
    current = bias["branch_ua"] * 1e-6
    vdd = supply["vdd_typ"]
    run_dir = Path(run_dir)
    nmos = tables.load("sg13_lv_nmos", "tt_27", tables_dir)
    pmos = tables.load("sg13_lv_pmos", "tt_27", tables_dir)

    # M13 and M15 units
    l13 = bias["l_13_um"]
    w13, ng13, vgs13_target = fingers_for_gm_id(nmos, l13, bias["gm_id_13"], current)

    # PMOS mirror in equal units, which the regulator copies for its own
    # currents
    lp = bias["l_mirror_um"]
    units_per_side = int(bias["mirror_units"])
    wp_unit, ngp, _ = fingers_for_gm_id(pmos, lp, bias["gm_id_mirror"], current / units_per_side)

    def devices(n_table, p_table):
        return (Device(p_table, wp_unit, units_per_side * ngp, lp), Device(p_table, wp_unit, units_per_side * ngp, lp),
                Device(n_table, w13, ng13, l13), Device(n_table, w13, ratio * ng13, l13))

    tt = devices(nmos, pmos)

    # RB from the loop with M15's body effect, and the formula's seed
    rb = rb_for_current(current, vdd, tt)
    vgs13 = branch_state(current, vdd, *tt)[2]
    gm13_table = tt[2].gm(vgs13, vgs13)
    gm13_lecture = gm13_formula(w13 / l13, ratio * w13 / l13, rb)
    rb_seed = 1.0 / gm13_table
    current_seed = current_for_rb(rb_seed, vdd, tt, current)

    # RB as equal rppd units
    w_rb = bias["rb_w_um"]
    per_um, heads = rppd_line(w_rb, run_dir / "rb")
    total_l = (rb - heads) / per_um
    units = max(1, math.ceil(total_l / bias["rb_unit_max_um"]))
    l_rb = _snap((rb / units - heads) / per_um)
    rb_drawn = units * rppd_resistance("tt_27", w_rb, l_rb, run_dir / "rb_unit")
    current_drawn = current_for_rb(rb_drawn, vdd, tt, current)
    vgs13_drawn = branch_state(current_drawn, vdd, *tt)[2]

    # Start-up pull-up: the shortest L whose residual meets the budget
    residual = bias["startup_residual_ua"] * 1e-6
    for l_startup in STARTUP_L_UM:
        typical = pullup_current("tt_27", vdd, l_startup, run_dir / f"pullup_tt_{l_startup:g}")
        worst = pullup_current("ff_85", supply["vdd_max"], l_startup, run_dir / f"pullup_ff_{l_startup:g}")
        if typical <= residual and worst <= 1.5 * residual:
            break
    else:
        raise BiasError(f"no start-up pull-up length up to {STARTUP_L_UM[-1]} um meets {residual * 1e6:.2g} uA")

    # Every corner at both supply ends
    corners = []
    for name in design["corners"]:
        row = {"corner": name, "rb_kohm": units * rppd_resistance(name, w_rb, l_rb, run_dir / f"rb_{name}") / 1e3}
        by_corner = devices(tables.load("sg13_lv_nmos", name, tables_dir), tables.load("sg13_lv_pmos", name, tables_dir))
        for label, supply_v in (("min", supply["vdd_min"]), ("max", supply["vdd_max"])):
            solved = current_for_rb(row["rb_kohm"] * 1e3, supply_v, by_corner, current)
            vgs13 = branch_state(solved, supply_v, *by_corner)[2]
            row[f"i_ua_{label}"] = solved * 1e6
            row[f"gm13_us_{label}"] = by_corner[2].gm(vgs13, vgs13) * 1e6
        corners.append(row)

    sizes = _devices(w13, ng13, l13, ratio, wp_unit, ngp, lp, units_per_side, units, w_rb, l_rb, l_startup)
    report = {
        "branch_ua": current * 1e6, "vdd": vdd,
        "w13_um": w13, "l13_um": l13, "ng13": ng13, "vgs13_v": vgs13_target, "ratio": ratio,
        "w_mirror_unit_um": wp_unit, "ng_mirror_unit": ngp, "l_mirror_um": lp,
        "mirror_units": units_per_side, "mirror_unit_ua": current / units_per_side * 1e6,
        "branch_drawn_ua": current_drawn * 1e6, "vgs13_drawn_v": vgs13_drawn,
        "rb_kohm": rb / 1e3, "rb_drawn_kohm": rb_drawn / 1e3, "rb_units": units, "rb_unit_l_um": l_rb, "rb_w_um": w_rb,
        "gm13_table_us": gm13_table * 1e6, "gm13_lecture_us": gm13_lecture * 1e6,
        "rb_seed_kohm": rb_seed / 1e3, "branch_seed_ua": current_seed * 1e6,
        "startup_l_um": l_startup, "startup_residual_tt_ua": typical * 1e6, "startup_residual_ff85_ua": worst * 1e6,
        "corners": corners,
    }
    return sizes, report


def _devices(w13, ng13, l13, ratio, wp, ngp, lp, units_per_side, units, w_rb, l_rb, l_startup):
    """Device list of cgm_bias; w13 and wp are finger widths, w is written as the total."""
    devices = []

    def mos(name, kind, d, g, s, b, w, l, ng, role):
        devices.append({"name": name, "kind": kind, "pins": {"d": d, "g": g, "s": s, "b": b},
                        "w": round(w * ng, 4), "l": l, "ng": ng, "role": role})

    def res(name, one, two, role):
        devices.append({"name": name, "kind": "rppd", "pins": {"1": one, "2": two, "bn": "VSS"},
                        "w": w_rb, "l": l_rb, "role": role})

    # Loop core
    for index in range(units_per_side):
        unit = chr(ord("A") + index)
        mos(f"M11{unit}", "pmos", "NBIAS", "PBIAS", "VDD", "VDD", wp, lp, ngp, "mirror")
        mos(f"M12{unit}", "pmos", "PBIAS", "PBIAS", "VDD", "VDD", wp, lp, ngp, "mirror")
    mos("M13", "nmos", "NBIAS", "NBIAS", "VSS", "VSS", w13, l13, ng13, "core")
    for index in range(ratio):
        mos(f"M15{chr(ord('A') + index)}", "nmos", "PBIAS", "NBIAS", "nrb", "VSS", w13, l13, ng13, "core")
    nets = ["nrb"] + [f"rb{index}" for index in range(1, units)] + ["VSS"]
    for index in range(units):
        res(f"RB{index + 1}", nets[index], nets[index + 1], "rb")

    # EN gating: EN low holds PBIAS at VDD and NBIAS and su at VSS
    mos("MEN1", "pmos", "PBIAS", "EN", "VDD", "VDD", SWITCH_W_UM, SWITCH_L_UM, 1, "enable")
    mos("MEN2", "nmos", "NBIAS", "enb", "VSS", "VSS", SWITCH_W_UM, SWITCH_L_UM, 1, "enable")
    mos("MINP", "pmos", "enb", "EN", "VDD", "VDD", 2 * SWITCH_W_UM, SWITCH_L_UM, 1, "enable")
    mos("MINN", "nmos", "enb", "EN", "VSS", "VSS", SWITCH_W_UM, SWITCH_L_UM, 1, "enable")

    # Start-up: su high while NBIAS is low, MS1 injects into the M13 node
    mos("MSP", "pmos", "su", "enb", "VDD", "VDD", STARTUP_W_UM, l_startup, 1, "startup")
    mos("MSN", "nmos", "su", "NBIAS", "VSS", "VSS", w13, l13, ng13, "startup")
    mos("MSE", "nmos", "su", "enb", "VSS", "VSS", SWITCH_W_UM, SWITCH_L_UM, 1, "startup")
    mos("MS1", "nmos", "VDD", "su", "NBIAS", "VSS", SWITCH_W_UM, 1.0, 1, "startup")

    # Dummies
    for name in ("MD1", "MD2"):
        mos(name, "nmos", "VSS", "VSS", "VSS", "VSS", w13, l13, ng13, "dummy")
    for name in ("MD3", "MD4"):
        mos(name, "pmos", "VDD", "VDD", "VDD", "VDD", wp, lp, ngp, "dummy")
    for name in ("RD1", "RD2"):
        res(name, "VSS", "VSS", "dummy")
    return {"cell": "cgm_bias", "ports": ["VDD", "VSS", "EN", "NBIAS", "PBIAS"], "devices": devices}


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def report_text(report):
    lines = ["cgm_bias sizing at tt_27",
             f"  branch current          {report['branch_ua']:8.3f} uA at {report['vdd']} V",
             f"  M13                     {report['ng13']} x W {report['w13_um']} um  L {report['l13_um']} um",
             f"  M15                     {report['ratio']} units of M13",
             f"  M11, M12                {report['mirror_units']} units of {report['ng_mirror_unit']} x W {report['w_mirror_unit_um']} um  L {report['l_mirror_um']} um, {report['mirror_unit_ua']:.3f} uA each",
             f"  VGS13 at gm/ID target   {report['vgs13_v']:8.4f} V",
             f"  with RB as drawn        {report['branch_drawn_ua']:8.3f} uA, VGS13 {report['vgs13_drawn_v']:.4f} V",
             f"  RB from the loop        {report['rb_kohm']:8.3f} kOhm  ({report['rb_units']} x rppd w {report['rb_w_um']} um l {report['rb_unit_l_um']} um, {report['rb_drawn_kohm']:.3f} kOhm drawn)",
             f"  gm13 from the tables    {report['gm13_table_us']:8.3f} uS",
             f"  gm13 from the lecture   {report['gm13_lecture_us']:8.3f} uS  (1/RB)",
             f"  seed RB = 1/gm13        {report['rb_seed_kohm']:8.3f} kOhm gives {report['branch_seed_ua']:.3f} uA",
             f"  start-up pull-up        L {report['startup_l_um']} um, residual {report['startup_residual_tt_ua']:.3f} uA (tt_27), {report['startup_residual_ff85_ua']:.3f} uA (ff_85, vdd max)",
             "",
             "corner   RB kOhm   I uA (vdd min, max)   gm13 uS (vdd min, max)"]
    for row in report["corners"]:
        lines.append(f"{row['corner']:<8} {row['rb_kohm']:8.3f}   {row['i_ua_min']:7.3f} {row['i_ua_max']:7.3f}       "
                     f"{row['gm13_us_min']:7.3f} {row['gm13_us_max']:7.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m nahwake.bias DESIGN.toml TABLES_DIR OUT_DIR")
    design_path, tables_dir, out_dir = argv
    out_dir = Path(out_dir)
    try:
        design = design_file.read(design_path)
        sizes, report = size(design, tables_dir, out_dir / "runs")
    except (ValueError, spice.SpiceError, OSError) as error:
        raise SystemExit(f"bias: {error}")
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "cgm_bias.json").write_text(json.dumps(sizes, indent=1) + "\n")
    (out_dir / "cgm_bias_report.json").write_text(json.dumps(report, indent=1) + "\n")
    text = report_text(report)
    (out_dir / "cgm_bias_report.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
