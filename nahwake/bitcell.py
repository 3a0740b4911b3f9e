# ===========================================================================
#  bitcell.py             8T bitcell and 16x16 array sizes files
# ===========================================================================

import json
import sys
from pathlib import Path

CELL  = "bitcell8t"
ARRAY = "sram8t_array"
ROWS  = 16
COLUMNS = 16

CELL_PORTS  = ["VDDC", "VSS", "WWL", "WBL", "WBLB", "RWL", "RBL"]
CELL_DIRECTIONS = {"WWL": "in", "RWL": "in"}

# Minimum sg13_lv sizes of the ordinary design rules
MIN_W_UM = 0.15
MIN_L_UM = 0.13

# Every device of the cell is narrower than the tables' narrowest finger
# (0.5 um), so none is table-sized. The widths are rule-based: cell ratio
# PD/AX = 1.5 for a stable half-selected row, and PU/AX = 0.75 with the PMOS
# mobility about a third of the NMOS one, so an access device overpowers the
# pull-up on a write.
PULL_DOWN_W_UM   = 0.30
ACCESS_W_UM      = 0.20
PULL_UP_W_UM     = MIN_W_UM
READ_DRIVER_W_UM = 0.30
READ_ACCESS_W_UM = 0.30


def _mos(name, kind, drain, gate, source, body, width, role):
    return {"name": name, "kind": kind, "pins": {"d": drain, "g": gate, "s": source, "b": body},
            "w": width, "l": MIN_L_UM, "ng": 1, "role": role}


def cell_sizes():
    """Sizes document of the 8T bitcell, the read driver gated by QB."""
    devices = [
        _mos("MPUL", "pmos", "Q",    "QB",  "VDDC", "VDDC", PULL_UP_W_UM,     "core"),
        _mos("MPDL", "nmos", "Q",    "QB",  "VSS",  "VSS",  PULL_DOWN_W_UM,   "core"),
        _mos("MPUR", "pmos", "QB",   "Q",   "VDDC", "VDDC", PULL_UP_W_UM,     "core"),
        _mos("MPDR", "nmos", "QB",   "Q",   "VSS",  "VSS",  PULL_DOWN_W_UM,   "core"),
        _mos("MAXL", "nmos", "WBL",  "WWL", "Q",    "VSS",  ACCESS_W_UM,      "write"),
        _mos("MAXR", "nmos", "WBLB", "WWL", "QB",   "VSS",  ACCESS_W_UM,      "write"),
        _mos("MRD",  "nmos", "rmid", "QB",  "VSS",  "VSS",  READ_DRIVER_W_UM, "read"),
        _mos("MRA",  "nmos", "RBL",  "RWL", "rmid", "VSS",  READ_ACCESS_W_UM, "read"),
    ]
    return {"cell": CELL, "ports": CELL_PORTS, "ports_dir": CELL_DIRECTIONS, "devices": devices}


# ---------------------------------------------------------------------------
#  Array
# ---------------------------------------------------------------------------

def instance_name(row, column):
    return f"XR{row}C{column}"


def array_ports():
    return (["VDDC", "VSS"] + [f"WWL{row}" for row in range(ROWS)] + [f"RWL{row}" for row in range(ROWS)]
            + [f"WBL{column}" for column in range(COLUMNS)] + [f"WBLB{column}" for column in range(COLUMNS)]
            + [f"RBL{column}" for column in range(COLUMNS)])


def array_sizes():
    """Sizes document of the array, one cell instance per bit with no m=."""
    devices = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            pins = {"VDDC": "VDDC", "VSS": "VSS", "WWL": f"WWL{row}", "RWL": f"RWL{row}",
                    "WBL": f"WBL{column}", "WBLB": f"WBLB{column}", "RBL": f"RBL{column}"}
            devices.append({"name": instance_name(row, column), "kind": "cell", "cell": CELL,
                            "role": f"column{column}", "pins": pins})
    directions = {port: "in" for port in array_ports() if port.startswith(("WWL", "RWL"))}
    return {"cell": ARRAY, "ports": array_ports(), "ports_dir": directions, "devices": devices}


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m nahwake.bitcell OUT_DIR")
    out_dir = Path(argv[0])
    out_dir.mkdir(parents=True, exist_ok=True)
    for sizes in (cell_sizes(), array_sizes()):
        path = out_dir / f"{sizes['cell']}.json"
        path.write_text(json.dumps(sizes, indent=1) + "\n")
        print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
