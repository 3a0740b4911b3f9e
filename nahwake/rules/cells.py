# ===========================================================================
#  cells.py               LU.b and wide-metal checks on every drawn cell
# ===========================================================================

import sys
import tomllib
from pathlib import Path

from nahwake.rules import ERROR, FAIL, PASS, RuleError, check_layer_map, read_cell
from nahwake.rules import lu_b, wide_metal

USAGE = "usage: python3 -m nahwake.rules.cells SIGNOFF_CONFIG"


# ---------------------------------------------------------------------------
#  Cells of the configuration
# ---------------------------------------------------------------------------
def drawn_cells(config_path):
    """Every cell of a sign-off configuration with its layout path, the
    library's cells first."""
    config_path = Path(config_path)
    if not config_path.is_file():
        raise RuleError(f"configuration {config_path} does not exist")
    try:
        config = tomllib.loads(config_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"configuration {config_path} cannot be read: {error}") from None

    library = config.get("library", {})
    default = library.get("layout")
    # A [[cell]] entry may describe a cell of the library's list again.
    listed = list(library.get("cells", [])) + [cell["name"] for cell in config.get("cell", []) if "name" in cell]
    names = list(dict.fromkeys(listed))
    layouts = {cell["name"]: cell["layout"] for cell in config.get("cell", []) if "layout" in cell}
    if not names:
        raise RuleError(f"configuration {config_path} names no cell")

    cells = []
    for name in names:
        template = layouts.get(name, default)
        if not template:
            raise RuleError(f"configuration {config_path} gives no layout for {name}")
        cells.append((name, Path(template.replace("{cell}", name))))
    return cells


# ---------------------------------------------------------------------------
#  Checks
# ---------------------------------------------------------------------------
def measure(name, path):
    """LU.b distance (um, or None without N+), whether LU.b is decided,
    the wide-metal spaces and the report lines of one cell."""
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    lines = []

    nplus, ties = lu_b.areas(cell)
    if nplus.is_empty():
        distance, decided = None, True
        lines.append(f"{name}: no N+ area outside an NWell")
    elif ties.is_empty():
        raise RuleError(f"{name} has N+ area outside an NWell and no substrate tie")
    else:
        found, place, bound = lu_b.worst(nplus, ties)
        distance = found * dbu
        decided = found > lu_b.LIMIT / dbu or bound <= lu_b.LIMIT / dbu
        lines.append(f"{name}: LU.b {distance:.3f} um at {place.x * dbu:.3f} {place.y * dbu:.3f}")

    spaces = []
    for metal in wide_metal.METALS:
        metal_lines, found = wide_metal.check_metal(cell, metal)
        lines.extend(f"{name}: {line.replace(' = ', ' ', 1)}" for line in metal_lines)
        spaces.extend((space, dbu) for space in found)
    return distance, decided, spaces, lines


def run(config_path):
    """Report lines and figures over every drawn cell."""
    check_layer_map({**lu_b.LAYERS, **wide_metal.LAYERS})
    lines, distances, spaces = [], [], []
    for name, path in drawn_cells(config_path):
        distance, decided, found, cell_lines = measure(name, path)
        if not decided:
            raise RuleError(f"{name}: the LU.b distance lies across the {lu_b.LIMIT:g} um limit, undecided")
        lines.extend(cell_lines)
        if distance is not None:
            distances.append((distance, name))
        spaces.extend((space.margin * dbu, space, dbu, name) for space, dbu in found)
    if not distances:
        raise RuleError("no drawn cell has N+ area outside an NWell")

    violations = [item for item in spaces if item[0] < 0]
    for margin, space, dbu, name in sorted(violations, key=lambda item: (item[0], item[3])):
        lines.append(f"{name}: violation {space.rule.name}, {space.distance * dbu:.3f} um against "
                     f"{space.rule.space:.3f} um at {space.place.x * dbu:.3f} {space.place.y * dbu:.3f}")

    distance, name = max(distances, key=lambda item: (item[0], item[1]))
    lines.append(f"worst LU.b in {name}")
    figures = {"lu_b_um": distance, "wide_metal_violations": len(violations)}
    if spaces:
        margin, space, dbu, name = min(spaces, key=lambda item: (item[0], item[3]))
        lines.append(f"least wide-metal margin in {name} ({space.rule.name})")
        figures["wide_metal_margin_um"] = margin
    return lines, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return ERROR
    try:
        lines, figures = run(argv[0])
    except (RuleError, RuntimeError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return ERROR
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    failed = False
    if figures["lu_b_um"] > lu_b.LIMIT:
        print(f"rules: LU.b fails, {figures['lu_b_um']:.3f} um against {lu_b.LIMIT:g} um")
        failed = True
    if figures["wide_metal_violations"]:
        print(f"rules: wide-metal spacing fails, {figures['wide_metal_violations']} spaces below their rule")
        failed = True
    return FAIL if failed else PASS


if __name__ == "__main__":
    sys.exit(main())
