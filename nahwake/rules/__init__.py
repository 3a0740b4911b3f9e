# ===========================================================================
#  __init__.py            Layout reading and kit layer checks for rules
# ===========================================================================

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from nahwake import kit
from nahwake.layout.layers import layer

LYP_VARIABLE = "NAHWAKE_LYP"
LYP_IN_KIT   = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"

PASS, FAIL, ERROR = 0, 1, 2


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Kit layer map
# ---------------------------------------------------------------------------
def lyp_path(option=None):
    """The layer properties file named by option, by NAHWAKE_LYP or by the kit."""
    if option:
        return Path(option)
    if os.environ.get(LYP_VARIABLE):
        return Path(os.environ[LYP_VARIABLE])
    try:
        return kit.kit_root() / LYP_IN_KIT
    except kit.KitError as error:
        raise RuleError(str(error)) from None


def lyp_layers(path):
    """Every layer name of a layer properties file with its (layer, datatype) pairs."""
    if not path.is_file():
        raise RuleError(f"layer properties file {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise RuleError(f"layer properties file {path} cannot be read: {error}") from None
    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.search(r"(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            found.setdefault(name, set()).add((int(source[1]), int(source[2])))
    if not found:
        raise RuleError(f"layer properties file {path} names no layer")
    return found


def check_layer_map(names, option=None):
    """Refuse unless every name of names lies in the kit's layer file on
    its own (layer, datatype) pair."""
    path = lyp_path(option)
    found = lyp_layers(path)
    wrong = []
    for name, pair in names.items():
        if name not in found:
            wrong.append(f"{name} is missing")
        elif pair not in found[name]:
            listed = ", ".join(f"{number}/{datatype}" for number, datatype in sorted(found[name]))
            wrong.append(f"{name} is {listed}, not {pair[0]}/{pair[1]}")
    if wrong:
        raise RuleError(f"layer map does not match {path}: " + "; ".join(wrong))


# ---------------------------------------------------------------------------
#  Layout
# ---------------------------------------------------------------------------
def read_cell(path, name):
    """The layout of the GDS at path and its cell name, refused if the
    file, the cell or its shapes are missing. The layout owns the cell, so
    it must be held while the cell is used."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"layout {path} cannot be read: {error}") from None
    if layout.cells() == 0:
        raise RuleError(f"layout {path} holds no cell")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells()))
        raise RuleError(f"layout {path} has no cell {name} (top cells: {tops})")
    if cell.bbox().empty():
        raise RuleError(f"cell {name} of {path} is empty")
    return layout, cell


def region(cell, pair):
    """Shapes of pair in cell and below it, flat and merged."""
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def um_text(value, dbu):
    return f"{value * dbu:.3f}"


def place_text(point, dbu):
    return f"{point.x * dbu:.3f} {point.y * dbu:.3f}"


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------
def command(program, description, names, check, argv=None):
    """Run check(cell) on the cell of the command line and print its lines.
    check returns the lines and whether the cell passes."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    parser.add_argument("gds", help="layout file")
    parser.add_argument("top", help="cell to check, with everything below it")
    parser.add_argument("--lyp", help=f"kit layer properties file (default ${LYP_VARIABLE}, then the kit's)")
    arguments = parser.parse_args(argv)
    try:
        check_layer_map(names, arguments.lyp)
        layout, cell = read_cell(arguments.gds, arguments.top)
        lines, passed = check(cell)
    except (RuleError, RuntimeError) as error:
        print(f"{program.rsplit('.', 1)[-1]}: {error}", file=sys.stderr)
        return ERROR
    print("\n".join(lines))
    return PASS if passed else FAIL
