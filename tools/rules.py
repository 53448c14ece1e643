#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of a GDS, measured with KLayout."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers of the kit's layer properties
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_LIMIT = 20.0

# The ties are grown by a polygon inscribed in the circle, which covers
# slightly less than the circle does. With 256 sides the shortfall is 1.5 nm
# at 20 um, so a tie distance may read up to about 3 nm long, never short.
CIRCLE_SIDES = 256

# A passing spacing rule still reports its closest pair, searched up to this
# many times its limit.
SEARCH_FACTOR = 2.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    space: float
    width: float
    run: float
    outside_inductor: bool = False


# Wide-metal rules of the kit's deck, TM2.bR among its recommended ones
SPACING_RULES = [
    SpacingRule("M1.e", METAL1, 0.22, 0.3, 1.0),
    SpacingRule("M1.f", METAL1, 0.6, 10.0, 10.0),
    *[SpacingRule(f"M{number}.{letter}", layer, space, width, run)
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    SpacingRule("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0, outside_inductor=True),
]

ALL_LAYERS = {ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK, DIGISUB} | {rule.layer for rule in SPACING_RULES}


def violation_count(count):
    return f"{count} violation" if count == 1 else f"{count} violations"


def verdict(violations):
    return f"fail, {violation_count(violations)}" if violations else "pass"


class RulesError(Exception):
    pass


@dataclass
class Result:
    line: str
    violations: int


# Reading

def read_layout(path, top_name):
    path = Path(path)
    if not path.exists():
        raise RulesError(f"no such file: {path}")
    if not path.is_file():
        raise RulesError(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RulesError(f"cannot read {path}: {str(err).splitlines()[0]}") from None

    tops = layout.top_cells()
    if top_name is None:
        if not tops:
            raise RulesError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RulesError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"{path} has no cell {top_name}")

    if top.bbox().empty():
        raise RulesError(f"cell {top.name} of {path} is empty")
    return layout, top


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def to_um(self, units):
        return units * self.dbu

    def place(self, box):
        centre = box.center()
        return f"({self.to_um(centre.x):.3f}, {self.to_um(centre.y):.3f})"


# LU.b

def latchup_layers(drawing):
    """N+ active and substrate ties outside the wells, derived as the kit's deck does."""
    activ = drawing.region(ACTIV)
    psd = drawing.region(PSD)
    digisub = drawing.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(drawing.top.bbox()) - drawing.region(PWELL_BLOCK) - drawing.region(NWELL) - digisub_gap

    nactiv = activ - (psd + drawing.region(NSD_BLOCK))
    ties = (activ & psd) & pwell
    return nactiv & pwell, ties


def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def convex_corners(polygon):
    """Vertices where the polygon's own angle is below 180 degrees."""
    # KLayout keeps the inside of hulls and holes alike on the right of each
    # contour, so these are the vertices where a contour turns right.
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        for before, point, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
            if (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x) < 0:
                yield point


def grown(region, radius):
    """The region grown by a circle of the radius."""
    # Region.minkowski_sum gives the same shape but is slow on polygons with
    # holes, such as the tie ring of an npn13G2, so we join a strip along each
    # edge and a circle on each convex corner instead.
    disc = circle(radius)
    result = region + region.edges().extended(0, 0, radius, 0, False)
    for polygon in region.each_merged():
        for corner in convex_corners(polygon):
            result.insert(disc.moved(corner.x, corner.y))
    return result.merged()


def beyond(nplus, ties, radius):
    """The part of N+ farther than radius from every tie."""
    reach = db.Region(nplus.bbox().enlarged(radius, radius))
    return nplus - grown(ties & reach, radius)


def first_place(drawing, region):
    return drawing.place(next(region.each_merged()).bbox())


def check_tie_distance(drawing):
    nplus, ties = latchup_layers(drawing)
    limit = drawing.to_dbu(TIE_LIMIT)
    if nplus.is_empty():
        return Result("LU.b no N+ active outside an n-well: pass", 0)
    if ties.is_empty():
        count = nplus.merged().count()
        return Result(f"LU.b no substrate tie for N+ at {first_place(drawing, nplus)} "
                      f"limit {TIE_LIMIT:g} um: {verdict(count)}", count)

    # The kit's deck grows the ties in 0.5 um octagon steps and flags each N+
    # polygon that no grown tie touches. We grow by a circle and flag the part
    # of N+ beyond it, so an N+ polygon only partly in reach still fails.
    far = beyond(nplus, ties, limit)
    violations = far.merged().count()

    # Bisection on the grow size, doubling it first when N+ is out of reach.
    # Each step looks only at the N+ left over at the lower size.
    low, high, remainder = 0, limit, nplus
    if violations:
        low, high, remainder = limit, 2 * limit, far
        while not (part := beyond(remainder, ties, high)).is_empty():
            low, high, remainder = high, 2 * high, part
    tolerance = max(1, drawing.to_dbu(0.001))
    while high - low > tolerance:
        middle = (low + high) // 2
        part = beyond(remainder, ties, middle)
        if part.is_empty():
            high = middle
        else:
            low, remainder = middle, part

    return Result(f"LU.b worst {drawing.to_um(high):.3f} um at {first_place(drawing, remainder)} "
                  f"limit {TIE_LIMIT:g} um: {verdict(violations)}", violations)


# Wide-metal spacing

def wide_run(pair, wide):
    """The longest part of either edge of the pair that is a side of a wide line."""
    sides = db.Edges([pair.first, pair.second]) & wide
    return max((edge.length() for edge in sides.each()), default=0)


def spacing_pairs(metal, wide, distance, run):
    """Gaps in the metal narrower than distance along a wide line for a run above run."""
    # The deck checks the layer against its own wide part, where the wide
    # part's edges shield each other, so two wide lines facing each other or
    # the wide arms of a notch are never flagged. We take every gap of the
    # layer instead and keep those with a wide line along one side. Projection
    # metrics end each pair where its edges stop facing each other, so the run
    # along the wide line is not lengthened at the ends.
    projection = run + 1
    gaps = metal.space_check(distance, False, db.Region.Projection, None, projection, None)
    return [pair for pair in gaps.each() if wide_run(pair, wide) >= projection]


def check_spacing(drawing, rule):
    metal = drawing.region(rule.layer)
    source = metal - drawing.region(IND) if rule.outside_inductor else metal
    half = drawing.to_dbu(rule.width / 2)
    # Keep the opened shapes inside the metal, since sizing back up can reach
    # past an acute corner.
    wide = source.sized(-half).sized(half) & source
    if wide.is_empty():
        return Result(f"{rule.name} no line wider than {rule.width:g} um: pass", 0)

    limit = drawing.to_dbu(rule.space)
    search = drawing.to_dbu(SEARCH_FACTOR * rule.space)
    pairs = spacing_pairs(metal, wide, search, drawing.to_dbu(rule.run))
    if not pairs:
        return Result(f"{rule.name} worst above {SEARCH_FACTOR * rule.space:g} um "
                      f"limit {rule.space:g} um: pass", 0)

    closest = min(pairs, key=lambda pair: pair.distance())
    violations = sum(1 for pair in pairs if pair.distance() < limit)
    return Result(f"{rule.name} worst {drawing.to_um(closest.distance()):.3f} um at {drawing.place(closest.bbox())} "
                  f"limit {rule.space:g} um: {verdict(violations)}", violations)


# Main

def check(path, top_name=None):
    layout, top = read_layout(path, top_name)
    drawing = Drawing(layout, top)
    if all(drawing.region(layer).is_empty() for layer in ALL_LAYERS):
        raise RulesError(f"cell {top.name} of {path} has no shapes on the layers these rules read")
    return [check_tie_distance(drawing)] + [check_spacing(drawing, rule) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, by default the single top cell of the file")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.top)
    except RulesError as err:
        print(f"rules: error: {err}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line)
    violations = sum(result.violations for result in results)
    print(f"rules: {violation_count(violations)}" if violations else "rules: pass")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
