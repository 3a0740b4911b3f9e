# ===========================================================================
#  lu_b.py                LU.b distance from N+ Activ to a substrate tie
# ===========================================================================
# N+ Activ and the substrate tie follow the kit's DRC deck. Activ outside
# pSD and nSD:block is N+ and Activ inside pSD is a tie, each counted only
# outside NWell and PWell:block.

import math
import sys

import klayout.db as db

from nahwake.layout.layers import ACTIV, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK
from nahwake.rules import command, place_text, region, um_text

LIMIT = 20.0    # LU.b, um

LAYERS = {
    "Activ.drawing": ACTIV,
    "pSD.drawing":   PSD,
    "nSD.block":     NSD_BLOCK,
    "NWell.drawing": NWELL,
    "PWell.block":   PWELL_BLOCK,
}

# A disc is a polygon around its circle with enough sides to overshoot it
# by half a dbu, up to MOST_SIDES, which overshoots 1 mm by 5 nm.
MOST_SIDES = 1024
TOLERANCE  = 1      # dbu between the bounds at the end of the search


# ---------------------------------------------------------------------------
#  Layers
# ---------------------------------------------------------------------------
def areas(cell):
    """N+ Activ and substrate ties outside NWell, as merged regions."""
    activ = region(cell, ACTIV)
    psd = region(cell, PSD)
    outside = region(cell, NWELL) + region(cell, PWELL_BLOCK)
    nplus = activ - psd - region(cell, NSD_BLOCK) - outside
    ties = (activ & psd) - outside
    return nplus.merged(), ties.merged()


# ---------------------------------------------------------------------------
#  Distances
# ---------------------------------------------------------------------------
def tie_edges(ties):
    """Every edge of the ties as (x1, y1, x2 - x1, y2 - y1) in dbu."""
    return [(edge.p1.x, edge.p1.y, edge.dx(), edge.dy()) for edge in ties.edges().each()]


def distance(point, edges):
    """Distance in dbu from a point outside the ties to the nearest edge,
    which is its distance to the ties."""
    nearest = math.inf
    for x, y, dx, dy in edges:
        share = ((point.x - x) * dx + (point.y - y) * dy) / max(dx * dx + dy * dy, 1)
        share = min(max(share, 0.0), 1.0)
        nearest = min(nearest, math.hypot(point.x - x - share * dx, point.y - y - share * dy))
    return nearest


def vertices(area):
    points = []
    for polygon in area.each():
        points.extend(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend(polygon.each_point_hole(hole))
    return points


def farthest(area, edges):
    """The vertex of area farthest from the ties, as (distance, point).
    Equal distances go to the lowest x, then the lowest y."""
    found = [(distance(point, edges), point) for point in vertices(area)]
    return max(found, key=lambda item: (round(item[0], 6), -item[1].x, -item[1].y))


def sides(radius):
    """Sides of the disc of radius (dbu)."""
    if radius <= 1:
        return 8
    return max(8, min(MOST_SIDES, math.ceil(math.pi / math.acos(1 / (1 + 0.5 / radius)))))


def disc(radius):
    """A polygon that holds the circle of radius (dbu)."""
    count = sides(radius)
    outer = radius / math.cos(math.pi / count) + 1
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * step / count)),
                                round(outer * math.sin(2 * math.pi * step / count)))
                       for step in range(count)])


def reach(radius):
    """Radius (dbu) of a circle that holds the disc of radius, with its
    vertices rounded to the grid."""
    return radius / math.cos(math.pi / sides(radius)) + 2


def worst(nplus, ties):
    """The largest distance (dbu) from any point of nplus to the ties, its
    place, and an upper bound on it.

    A bisection on d grows the ties by a disc of d and asks whether any
    N+ is left outside. Every point left over is a witness whose exact
    distance is taken, so the figure is a real distance and the bound
    closes on it to TOLERANCE plus the disc's overshoot."""
    edges = tie_edges(ties)
    box = nplus.bbox() + ties.bbox()
    best, place = farthest(nplus, edges)
    low, high = best, math.hypot(box.width(), box.height())

    # The farthest vertex is the answer unless the farthest point lies where
    # the nearest tie edge changes, so the first step tries just beyond it.
    step = best + TOLERANCE
    while high - low > TOLERANCE:
        left = nplus - ties.minkowski_sum(disc(step))
        if left.is_empty():
            high = step
        else:
            found, point = farthest(left, edges)
            if found > best:
                best, place = found, point
            low = max(low, step, found)
        step = (low + high) / 2
    return best, place, reach(high)


# ---------------------------------------------------------------------------
#  Check
# ---------------------------------------------------------------------------
def check(cell):
    dbu = cell.layout().dbu
    nplus, ties = areas(cell)
    if nplus.is_empty():
        return ["lu_b_um = none", "lu_b_at = none",
                f"lu_b: no N+ area outside an NWell in {cell.name}"], True
    if ties.is_empty():
        corner = min(vertices(nplus), key=lambda point: (point.x, point.y))
        return ["lu_b_um = inf", f"lu_b_at = {place_text(corner, dbu)}",
                f"lu_b: {cell.name} has N+ area outside an NWell and no substrate tie"], False

    found, place, bound = worst(nplus, ties)
    lines = [f"lu_b_um = {um_text(found, dbu)}", f"lu_b_at = {place_text(place, dbu)}"]
    limit = LIMIT / dbu
    if found > limit:
        lines.append(f"lu_b: N+ at {place_text(place, dbu)} lies {um_text(found, dbu)} um "
                     f"from the nearest substrate tie, above the {LIMIT:g} um of LU.b")
        return lines, False
    if bound > limit:
        lines.append(f"lu_b: undecided, the distance lies between {um_text(found, dbu)} "
                     f"and {um_text(bound, dbu)} um, across the {LIMIT:g} um of LU.b")
        return lines, False
    return lines, True


def main(argv=None):
    return command("nahwake.rules.lu_b", "LU.b: N+ Activ outside NWell within 20 um of a substrate tie.",
                   LAYERS, check, argv)


if __name__ == "__main__":
    sys.exit(main())
