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
}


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
    return design
