# ===========================================================================
#  kit.py                 IHP SG13G2 kit paths and locked corners
# ===========================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

PROJECT_ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE  = PROJECT_ROOT / "signoff" / "ldo.limits.toml"

CORNER_NAMES = ("tt_27", "ss_0", "ss_85", "ff_0", "ff_85")

PROCESS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
RES_SECTIONS     = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
CAP_SECTIONS     = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    res:     str
    cap:     str


# ---------------------------------------------------------------------------
#  Kit location
# ---------------------------------------------------------------------------

def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r} is installed")
    return name


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set in the environment")
    root = Path(value)
    if not (root / KIT).is_dir():
        raise KitError(f"kit folder {root / KIT} does not exist (PDK_ROOT={value})")
    return root


def kit_root():
    return pdk_root() / KIT


def ngspice_folder():
    return kit_root() / "libs.tech" / "ngspice"


def spiceinit():
    path = ngspice_folder() / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit .spiceinit not found at {path}")
    return path


def model_file(name):
    path = ngspice_folder() / "models" / name
    if not path.is_file():
        raise KitError(f"kit model file not found at {path}")
    return path


# ---------------------------------------------------------------------------
#  Corners
# ---------------------------------------------------------------------------

def _read_corner(entry, source):
    try:
        name    = entry["name"]
        process = entry["process"]
        temp    = float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{source}: corner entry {entry!r} lacks name, process or temp") from error

    # A corner without res and cap keys runs the passives at typical.
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")

    if process not in PROCESS_SECTIONS:
        raise KitError(f"{source}: corner {name} has unknown process {process!r}")
    if res not in RES_SECTIONS:
        raise KitError(f"{source}: corner {name} has unknown res corner {res!r}")
    if cap not in CAP_SECTIONS:
        raise KitError(f"{source}: corner {name} has unknown cap corner {cap!r}")
    return Corner(name, process, temp, res, cap)


def corners(path=None):
    path = Path(path) if path is not None else LIMITS_FILE
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise KitError(f"limits file {path} does not exist") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {path} is not valid TOML: {error}") from error

    check_kit(data.get("kit"))
    entries = data.get("corner")
    if not isinstance(entries, list):
        raise KitError(f"{path}: no [[corner]] tables")

    found = {}
    for entry in entries:
        corner = _read_corner(entry, path)
        if corner.name in found:
            raise KitError(f"{path}: corner {corner.name} is listed twice")
        found[corner.name] = corner

    if set(found) != set(CORNER_NAMES):
        raise KitError(f"{path}: corners {tuple(found)} differ from the locked set {CORNER_NAMES}")
    return {name: found[name] for name in CORNER_NAMES}


def corner(name, path=None):
    table = corners(path)
    if name not in table:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(table)}")
    return table[name]


def model_lines(which):
    if isinstance(which, str):
        which = corner(which)
    return [
        f".lib {model_file('cornerMOSlv.lib')} {PROCESS_SECTIONS[which.process]}",
        f".lib {model_file('cornerRES.lib')} {RES_SECTIONS[which.res]}",
        f".lib {model_file('cornerCAP.lib')} {CAP_SECTIONS[which.cap]}",
    ]
