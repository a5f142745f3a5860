#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-metal spacing rules on a GDS file."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layer numbers as in the kit's sg13g2.lyp and drc/rule_decks/layers_def.drc.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Figures from the kit's drc/rule_decks/sg13g2_tech_default.json (keys LU_b, M1_e, M1_f,
# Mn_e, Mn_f, TM2_bR with their _w and _cr companions).
LU_B_LIMIT = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
              WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Side counts of the inscribed polygons that stand in for a circle when growing the ties.
# The coarse one brackets the distance cheaply, the fine one settles it within a few nm.
COARSE_SIDES = 32
FINE_SIDES = 128


class CheckError(Exception):
    """The layout cannot be checked."""


@dataclass(frozen=True)
class Result:
    rule: str
    passed: bool
    value: float | None
    line: str


def load(path, cell=None):
    """Read a GDS file and return the layout and its top cell, or raise CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops)
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def shapes(layout, top, name):
    layer, datatype = LAYERS[name]
    region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# Latch-up tie distance

def disc(radius, sides):
    """Polygon inside a circle of the given radius (dbu), so growing by it never overstates.

    The coarse polygon takes every fourth corner of the fine one and so lies inside it.
    """
    points = []
    for index in range(0, FINE_SIDES, FINE_SIDES // sides):
        angle = 2 * math.pi * index / FINE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius, sides):
    return area - ties.minkowski_sum(disc(radius, sides))


def farthest(area, ties):
    """Largest distance (dbu) from a point of area to ties, and the region left just short of it.

    We grow the ties by a polygonal circle and bisect on the radius until area is covered.
    The result is never below the true Euclidean distance and at most a few nm above it.
    """
    box = area.bbox() + ties.bbox()
    reach = math.hypot(box.width(), box.height())
    low, high = 0, int(reach / math.cos(math.pi / COARSE_SIDES)) + 2
    while high - low > max(1, high // 400):
        middle = (low + high) // 2
        if uncovered(area, ties, middle, COARSE_SIDES).is_empty():
            high = middle
        else:
            low = middle

    # The coarse polygon at low holds the circle of radius low * cos(pi / 32) less the
    # rounding of its corners, so the fine one still leaves part of area bare at this radius.
    low = max(0, int(low * math.cos(math.pi / COARSE_SIDES)) - 2)
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, ties, middle, FINE_SIDES).is_empty():
            high = middle
        else:
            low = middle
    left = uncovered(area, ties, low, FINE_SIDES) if low > 0 else area
    return high, left


def check_latchup(layout, top):
    """LU.b, with the kit's derivations from ihp-sg13g2.drc.

    PWell is the layout extent less NWell, PWell.block and a 1 nm rim inside DigiSub.
    N+ area is Activ not covered by pSD or nSD.block, inside PWell (nact_fet), and a
    substrate tie is Activ under pSD inside PWell (ptap). The deck takes neither nSD
    drawing nor Cont into these, so neither do we.
    """
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    digisub = shapes(layout, top, "DigiSub")
    rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = (db.Region(top.bbox()) - shapes(layout, top, "NWell")
             - shapes(layout, top, "PWell.block") - rim)
    nplus = (activ - (psd | shapes(layout, top, "nSD.block"))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        return Result("LU.b", True, None, "LU.b no N+ area outside n-well")
    if ties.is_empty():
        return Result("LU.b", False, None, "LU.b N+ area outside n-well but no substrate tie FAIL")

    # This is stricter than the deck, which only asks that some part of each N+ area
    # lies within reach of a tie. The rule text says any portion, so we measure every point.
    distance, left = farthest(nplus, ties)
    worst = distance * layout.dbu
    passed = distance <= to_dbu(layout, LU_B_LIMIT)
    where = next(left.each()).bbox().center().to_dtype(layout.dbu)
    return Result("LU.b", passed, worst,
                  f"LU.b worst N+ to tie {worst:.2f} um at ({where.x:.2f}, {where.y:.2f}) "
                  f"(limit {LU_B_LIMIT:g} um) {'ok' if passed else 'FAIL'}")


# Wide-metal spacing

def check_wide(layout, top, rule):
    """Closest metal beside a wide part of the layer over a parallel run longer than rule.run.

    As in the deck, the wide parts are what survives shrinking and regrowing the layer by
    half the width limit, and the run is the projection of one facing edge onto the other.
    We search out to twice the limit to report a figure on clean layouts too.
    """
    metal = shapes(layout, top, rule.layer)
    source = metal
    if rule.layer == "TopMetal2":
        # TM2.bR is not checked within IND, so TopMetal2 there is not a wide line
        source = metal - shapes(layout, top, "IND")
    half = to_dbu(layout, rule.width / 2)
    wide = source.sized(-half).sized(half)
    limit = f"(limit {rule.space:g} um)"
    if wide.is_empty():
        return Result(rule.name, True, None, f"{rule.name} no wide line on {rule.layer}")

    search = to_dbu(layout, 2 * rule.space)
    run = int(math.floor(rule.run / layout.dbu + 1e-6)) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, run, None)
    if pairs.is_empty():
        return Result(rule.name, True, None,
                      f"{rule.name} wide space none within {search * layout.dbu:.3f} um {limit} ok")

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    space = closest.distance() * layout.dbu
    passed = closest.distance() >= to_dbu(layout, rule.space)
    where = closest.bbox().center().to_dtype(layout.dbu)
    return Result(rule.name, passed, space,
                  f"{rule.name} wide space worst {space:.3f} um at ({where.x:.2f}, {where.y:.2f}) "
                  f"{limit} {'ok' if passed else 'FAIL'}")


def check(path, cell=None):
    """All rules on one GDS file, as a list of Result. Raises CheckError if it cannot run."""
    layout, top = load(path, cell)
    return [check_latchup(layout, top)] + [check_wide(layout, top, rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except Exception as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        print("kit_rules FAIL")
        return 2
    for result in results:
        print(result.line)
    passed = all(result.passed for result in results)
    print(f"kit_rules {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
