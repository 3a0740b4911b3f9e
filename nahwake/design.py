# ===========================================================================
#  design.py              Design file reading and checks
# ===========================================================================

import math
import tomllib
from pathlib import Path

from nahwake import kit


class DesignError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Keys and their ranges
# ---------------------------------------------------------------------------
# Each number must lie inside its range. The ranges bound what the tables and
# the kit's thin-oxide devices can serve, not the specification.

RANGES = {
    ("supply", "vdd_min"):               (0.9, 1.5),
    ("supply", "vdd_max"):               (0.9, 1.5),
    ("supply", "vdd_typ"):               (0.9, 1.5),
    ("reference", "vref_active"):        (0.3, 0.9),
    ("reference", "vref_retention"):     (0.3, 0.9),
    ("divider", "r1_over_r2"):           (0.1, 2.0),
    ("divider", "r_total_kohm"):         (10.0, 1000.0),
    ("load", "iload_min"):               (1e-7, 1e-2),
    ("load", "iload_max"):               (1e-7, 1e-2),
    ("bias", "ratio"):                   (1.5, 16.0),
    ("bias", "branch_ua"):               (0.2, 20.0),
    ("bias", "gm_id_13"):                (3.0, 25.0),
    ("bias", "l_13_um"):                 (0.13, 4.0),
    ("bias", "gm_id_mirror"):            (3.0, 25.0),
    ("bias", "l_mirror_um"):             (0.13, 4.0),
    ("bias", "mirror_units"):            (1.0, 8.0),
    ("bias", "rb_w_um"):                 (0.5, 5.0),
    ("bias", "rb_unit_max_um"):          (2.0, 100.0),
    ("bias", "startup_residual_ua"):     (0.01, 1.0),
    ("amplifier", "tail_units"):         (1.0, 32.0),
    ("amplifier", "source_units"):       (1.0, 32.0),
    ("amplifier", "gm_id_input"):        (5.0, 28.0),
    ("amplifier", "l_input_um"):         (0.13, 4.0),
    ("amplifier", "gm_id_tail"):         (5.0, 28.0),
    ("amplifier", "l_tail_um"):          (0.13, 4.0),
    ("amplifier", "gm_id_cascode"):      (5.0, 28.0),
    ("amplifier", "l_cascode_um"):       (0.13, 4.0),
    ("amplifier", "gm_id_mirror"):       (5.0, 28.0),
    ("amplifier", "l_mirror_um"):        (0.13, 4.0),
    ("amplifier", "saturation_margin_v"): (0.0, 0.2),
    ("amplifier", "gain_floor"):         (10.0, 10000.0),
    ("pass", "current_margin"):          (1.0, 3.0),
    ("pass", "l_min_um"):                (0.13, 4.0),
    ("pass", "l_max_um"):                (0.13, 4.0),
    ("pass", "fingers_min"):             (1.0, 200.0),
    ("pass", "fingers_max"):             (1.0, 200.0),
    ("loop", "cl_unit_um"):              (5.0, 100.0),
    ("loop", "cl_units"):                (1.0, 100.0),
    ("loop", "cc_unit_um"):              (5.0, 100.0),
    ("loop", "cc_units_min"):            (1.0, 200.0),
    ("loop", "cc_units_max"):            (1.0, 200.0),
    ("loop", "pm_target_deg"):           (45.0, 90.0),
    ("loop", "rz_kohm"):                 (1.0, 100.0),
    ("boost", "cdet_units"):             (1.0, 40.0),
    ("boost", "mirror_ratio"):           (1.0, 8.0),
    ("boost", "sink_units"):             (1.0, 32.0),
    ("boost", "limit_units"):            (1.0, 80.0),
    ("boost", "arm_ratio"):              (1.0, 4.0),
    ("boost", "couple_um"):              (2.0, 20.0),
    ("boost", "replica_ratio"):          (1.0, 64.0),
    ("boost", "rs_kohm"):                (1.0, 100.0),
    ("loop", "psrr_margin_db"):          (0.0, 20.0),
}

# Keys that count devices, fingers or units must be whole numbers.
WHOLE = {key for key in RANGES if key[1].endswith(("_units", "_min", "_max", "_ratio"))
         and key[0] in ("amplifier", "pass", "loop", "boost")}
WHOLE |= {("bias", "mirror_units"), ("pass", "fingers_min"), ("pass", "fingers_max")}


def _number(data, section, key, source):
    if section not in data or not isinstance(data[section], dict):
        raise DesignError(f"{source}: missing section [{section}]")
    if key not in data[section]:
        raise DesignError(f"{source}: missing key {section}.{key}")
    value = data[section][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{source}: {section}.{key} must be a number, not {value!r}")
    low, high = RANGES[(section, key)]
    if not low <= value <= high:
        raise DesignError(f"{source}: {section}.{key} = {value} lies outside {low} to {high}")
    if (section, key) in WHOLE and value != int(value):
        raise DesignError(f"{source}: {section}.{key} = {value} must be a whole number")
    return float(value)


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def read(path):
    """The checked design as {section: {key: value}}, with 'kit' and 'corners'."""
    path = Path(path)
    source = path.name
    if not path.is_file():
        raise DesignError(f"{source}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not valid TOML ({error})") from None

    if "kit" not in data:
        raise DesignError(f"{source}: missing key kit")
    try:
        kit.check_kit(data["kit"])
    except ValueError as error:
        raise DesignError(f"{source}: {error}") from None

    if "corners" not in data:
        raise DesignError(f"{source}: missing key corners")
    locked = kit.corners()
    corners = data["corners"]
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"{source}: corners must be a list of corner names")
    for name in corners:
        if name not in locked:
            raise DesignError(f"{source}: corner {name!r} is not one of the locked corners {', '.join(locked)}")

    design = {"kit": data["kit"], "corners": list(corners)}
    for section, key in RANGES:
        design.setdefault(section, {})[key] = _number(data, section, key, source)

    supply = design["supply"]
    if supply["vdd_min"] >= supply["vdd_max"]:
        raise DesignError(f"{source}: supply range is reversed or empty ({supply['vdd_min']} V to {supply['vdd_max']} V)")
    if not supply["vdd_min"] <= supply["vdd_typ"] <= supply["vdd_max"]:
        raise DesignError(f"{source}: supply.vdd_typ = {supply['vdd_typ']} V lies outside the supply range")
    load = design["load"]
    if load["iload_min"] >= load["iload_max"]:
        raise DesignError(f"{source}: load range is reversed or empty ({load['iload_min']} A to {load['iload_max']} A)")
    reference = design["reference"]
    if reference["vref_retention"] >= reference["vref_active"]:
        raise DesignError(f"{source}: reference.vref_retention must lie below reference.vref_active")
    for section, low, high in (("pass", "l_min_um", "l_max_um"), ("pass", "fingers_min", "fingers_max"),
                               ("loop", "cc_units_min", "cc_units_max")):
        if design[section][low] > design[section][high]:
            raise DesignError(f"{source}: {section}.{low} to {section}.{high} is a reversed range")
    return design
