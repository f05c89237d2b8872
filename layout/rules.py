#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys

import klayout.db as db

# Kit layers as (GDS layer, datatype), after the SG13G2 DRC deck's layer definitions
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Wide-line rules: name, layer, space, width above, parallel run above (um)
SPACING_RULES = [("M1.e", METAL1, 0.22, 0.3, 1.0), ("M1.f", METAL1, 0.6, 10.0, 10.0)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [(f"M{number}.e", layer, 0.24, 0.39, 1.0), (f"M{number}.f", layer, 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0))

# Sides of the polygon that stands for a circle in the tie growth
CIRCLE_SIDES = 256


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = list(layout.each_top_cell())
    if not tops:
        raise RuleError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise RuleError(f"{path} has several top cells ({names}); name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    # Inscribe the polygon, so a grown tie never reaches further than the true distance
    points = [(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
               round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]

    # Keep the convex hull, because rounding to the grid leaves repeated points and small dents
    # that the edge merge can't take
    return convex_hull(points)


def convex_hull(points):
    """Counter-clockwise hull of integer points, without repeated or collinear ones."""
    points = sorted(set(points))

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) > 1 and ((chain[-1][0] - chain[-2][0]) * (point[1] - chain[-2][1])
                                      - (chain[-1][1] - chain[-2][1]) * (point[0] - chain[-2][0])) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]
    return half(points) + half(reversed(points))


def lowest_first(points):
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons given counter-clockwise, by merging their edges."""
    first, second = lowest_first(first), lowest_first(second)
    first, second = first + first[:2], second + second[:2]
    i = j = 0
    points = []
    while i < len(first) - 2 or j < len(second) - 2:
        points.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        cross = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                 - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(points)


def convex_pieces(ties):
    # Split the ties into convex pieces, so rings keep their holes when grown
    pieces = []
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            points = [(point.x, point.y) for point in piece.each_point()]
            area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
            pieces.append((piece.bbox(), points if area > 0 else points[::-1]))
    return pieces


def grown(pieces, radius):
    disk = circle(radius)
    return db.Region([convex_sum(points, disk) for _, points in pieces]).merged()


def tie_distance(layout, top):
    """Largest distance from a point of N+ active outside NWell to the nearest substrate tie, in um."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    # Derive the p-well, N+ active and ptap as the kit's deck does
    chip = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - digisub_gap
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    print(f"rules: LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        print("rules: LU.b: no N+ area outside NWell")
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ area outside NWell but no substrate tie in the layout")
    pieces = convex_pieces(ties)

    # Bisect on the growth that just covers the N+ area. What a smaller growth leaves
    # uncovered is all that a larger one must still cover, and only ties within reach of
    # it can do so, so both sets shrink as the search goes on.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    uncovered = nplus
    if not (uncovered - grown(pieces, high)).is_empty():
        raise RuleError("the ties grown over the whole layout do not cover the N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered - grown(pieces, middle)
        if left.is_empty():
            high = middle
            continue
        low, uncovered = middle, left
        reach = uncovered.bbox().enlarged(high, high)
        pieces = [piece for piece in pieces if piece[0].touches(reach)]
    worst = max(uncovered.each(), key=lambda polygon: polygon.area()).bbox().center()
    print(f"rules: LU.b: farthest N+ point near ({worst.x * layout.dbu:.3f}, {worst.y * layout.dbu:.3f}) um")
    return high * layout.dbu


def spacing_violations(layout, top):
    """Edge pairs closer than a wide-line rule allows, each counted once."""
    total = 0
    layers = {}
    for name, layer, space, width, run in SPACING_RULES:
        if layer not in layers:
            layers[layer] = region(layout, top, layer)
            if layer == TOPMETAL2:
                layers[layer] -= region(layout, top, IND)
        metal = layers[layer]
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half)

        # Check every line against the wide ones, over a run longer than the rule's. Shielding
        # stays off, because each wide edge lies on its own line's edge and would hide every
        # pair of wide lines. Without it a pair can also be counted through a line in its gap,
        # which only overstates the count.
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
                                       to_dbu(layout, run) + 1, None, False)

        # Count a pair once, whichever of its two lines was the wide one
        found = set()
        for pair in pairs.each():
            ends = [tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))) for edge in (pair.first, pair.second)]
            found.add(tuple(sorted(ends)))
        print(f"rules: {name}: {len(found)} violations (space {space} um beside lines wider than {width} um, "
              f"run above {run} um)")
        total += len(found)
    return total


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file holds more than one")
    arguments = parser.parse_args()

    print(f"rules: reading {arguments.gds}")
    layout, top = load(arguments.gds, arguments.top)
    print(f"rules: top cell {top.name}, database unit {layout.dbu} um")
    violations = spacing_violations(layout, top)
    distance = tie_distance(layout, top)
    print(f"tie_distance_um = {distance:.3f}")
    print(f"spacing_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
