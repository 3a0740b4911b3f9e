# ===========================================================================
#  wide_metal.py          Metal space beside wide lines over a parallel run
# ===========================================================================
# A wide line is the part of a layer that survives shrinking by half the
# width and growing back, and the run is the projection of a neighbour's
# edge onto the wide line's edge, as in the kit's DRC deck. TopMetal2 in
# IND is not wide, because TM2.bR is not checked within inductors.

import sys
from typing import NamedTuple

import klayout.db as db

from nahwake.layout.layers import (IND, METAL1, METAL2, METAL3, METAL4,
                                   METAL5, TOPMETAL2)
from nahwake.rules import command, place_text, region, um_text


class Rule(NamedTuple):
    name:  str
    width: float    # line wider than this, um
    run:   float    # parallel run longer than this, um
    space: float    # least space, um


class Metal(NamedTuple):
    name:   str
    pair:   tuple
    rules:  tuple
    window: float   # widest space reported, um


# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
def lower_metal(level, pair):
    if level == 1:
        rules = (Rule("M1.e", 0.30, 1.0, 0.22), Rule("M1.f", 10.0, 10.0, 0.60))
    else:
        rules = (Rule(f"M{level}.e", 0.39, 1.0, 0.24), Rule(f"M{level}.f", 10.0, 10.0, 0.60))
    return Metal(f"Metal{level}", pair, rules, 2.4)


METALS = (
    lower_metal(1, METAL1),
    lower_metal(2, METAL2),
    lower_metal(3, METAL3),
    lower_metal(4, METAL4),
    lower_metal(5, METAL5),
    Metal("TopMetal2", TOPMETAL2, (Rule("TM2.bR", 5.0, 50.0, 5.0),), 20.0),
)

LAYERS = {f"{metal.name}.drawing": metal.pair for metal in METALS}
LAYERS["IND.drawing"] = IND


class Space(NamedTuple):
    rule:     Rule
    distance: int         # dbu
    margin:   int         # dbu, distance less the rule's space
    place:    db.Point
    edges:    tuple


# ---------------------------------------------------------------------------
#  Spaces
# ---------------------------------------------------------------------------
def wide_part(source, width):
    """Parts of source wider than width (dbu)."""
    half = width // 2
    return source.sized(-half).sized(half) & source


def edge_key(edge):
    ends = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
    return tuple(ends)


def spaces(metal, wide, rule, window, dbu):
    """Spaces up to window (dbu) between metal and its wide part over a run
    above the rule's, one for each pair of facing edges."""
    run = round(rule.run / dbu) + 1

    # Shielding is off, because with it klayout.db can drop the pair between
    # two lines that are wide over their whole width.
    pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None, run, None, False)
    found = {}
    for pair in pairs.each():
        # Two wide lines face each other twice, once from each side.
        edges = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        distance = pair.distance()
        box = pair.bbox()
        place = db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        found[edges] = Space(rule, distance, distance - round(rule.space / dbu), place, edges)
    return list(found.values())


def ranking(space):
    return (space.margin, space.distance, space.place.x, space.place.y, space.rule.name)


def check_metal(cell, metal):
    """Lines of one layer and its measured spaces, least margin first."""
    dbu = cell.layout().dbu
    label = f"wide_metal_space_um.{metal.name}"
    shapes = region(cell, metal.pair)
    if shapes.is_empty():
        return [f"{label} = none (no {metal.name} shape)"], []
    source = shapes - region(cell, IND) if metal.pair == TOPMETAL2 else shapes

    window = round(metal.window / dbu)
    found, any_wide = [], False
    for rule in metal.rules:
        wide = wide_part(source, round(rule.width / dbu))
        if wide.is_empty():
            continue
        any_wide = True
        found.extend(spaces(shapes, wide, rule, window, dbu))
    narrowest = min(rule.width for rule in metal.rules)
    if not any_wide:
        return [f"{label} = none (no line wider than {narrowest:g} um)"], []
    if not found:
        return [f"{label} = none (no neighbour within {metal.window:g} um of a line wider than "
                f"{narrowest:g} um over a run above its rule's)"], []

    found.sort(key=ranking)
    least = found[0]
    lines = [f"{label} = {um_text(least.distance, dbu)} rule {least.rule.name} {least.rule.space:.3f} "
             f"margin {um_text(least.margin, dbu)} at {place_text(least.place, dbu)}"]
    return lines, found


# ---------------------------------------------------------------------------
#  Check
# ---------------------------------------------------------------------------
def check(cell):
    dbu = cell.layout().dbu
    lines, violations = [], []
    for metal in METALS:
        metal_lines, found = check_metal(cell, metal)
        lines.extend(metal_lines)
        violations.extend(space for space in found if space.margin < 0)
    for space in violations:
        lines.append(f"wide_metal_violation = {space.rule.name} {um_text(space.distance, dbu)} "
                     f"below {space.rule.space:.3f} at {place_text(space.place, dbu)}")
    lines.append(f"wide_metal_violations = {len(violations)}")
    return lines, not violations


def main(argv=None):
    return command("nahwake.rules.wide_metal", "Metal space beside wide lines over a parallel run.",
                   LAYERS, check, argv)


if __name__ == "__main__":
    sys.exit(main())
