import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_REACH_UM = 20.0

# WIDE-LINE SPACING
# (layer, wider than, run above, least space), all in um
WIDE_RULES = (
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *((metal, 0.39, 1.0, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 10.0, 10.0, 0.6) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 50.0, 5.0),
)

# Steps of the circle that grows the ties, a multiple of four so that a flat side faces each axis.
CIRCLE_SIDES = 256


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    worst: str


class Layout:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable layout ({error})") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.path = path

    def units(self, microns):
        return int(round(microns / self.dbu))

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            raise RuleError(f"{self.path}: layer {name} ({layer}/{datatype}) is missing")
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region


# LU.B

def circle(radius):
    """Polygon whose sides touch a circle of the radius from outside, rounded outwards to the grid."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (step + 0.5) / CIRCLE_SIDES
        x, y = outer * math.cos(angle), outer * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius))


def tie_reach(layout, reach_um=TIE_REACH_UM):
    active = layout.region("Activ")
    implant = layout.region("pSD")
    well = layout.region("NWell")
    contacts = layout.region("Cont")

    nplus = active - implant - well
    ties = (active & implant - well).interacting(contacts)
    if nplus.is_empty():
        raise RuleError(f"{layout.path}: no N+ area outside a well, so LU.b has nothing to judge")
    if ties.is_empty():
        return Result("LU.b", False, "no substrate tie at all")

    reach = layout.units(reach_um)
    misses = uncovered(nplus, ties, reach)
    passed = misses.is_empty()

    # Bisection on the grid for the worst distance from N+ to a tie
    low, high = 0, reach
    if not passed:
        box = nplus.bbox() + ties.bbox()
        high = box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = f"farthest N+ lies {high * layout.dbu:.3f} um from a substrate tie (at most {reach_um:g})"
    if not passed:
        box = misses.bbox()
        worst += f", beyond it at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
    return Result("LU.b", passed, worst)


# WIDE-LINE SPACING

def wide_space(layout, name, wider_um, run_um, space_um):
    metal = layout.region(name)
    rule = f"{name} space beside lines wider than {wider_um:g} um over a run above {run_um:g} um"

    # An opening by half of one grid step past the width keeps only the parts strictly wider.
    half = layout.units(wider_um) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule, True, f"no line wider than {wider_um:g} um")

    # The wide part lies inside the metal, so shielding would hide every neighbour.
    search = layout.units(2 * space_um)
    pairs = wide.separation_check(metal, search, False, db.Metrics.Euclidian, None, layout.units(run_um) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    if not distances:
        return Result(rule, True, f"no neighbour within {2 * space_um:g} um (at least {space_um:g})")
    closest = min(distances)
    passed = closest >= layout.units(space_um)
    return Result(rule, passed, f"closest {closest * layout.dbu:.3f} um (at least {space_um:g})")


# MAIN

def check(path, undrawn=()):
    """Every rule, but the spacing rules of the metals named as undrawn, which must then hold no shape."""
    layout = Layout(path)
    results = [tie_reach(layout)]
    for name, wider, run, space in WIDE_RULES:
        if name in undrawn:
            layer, datatype = LAYERS[name]
            if layout.layout.find_layer(layer, datatype) is not None and not layout.region(name).is_empty():
                raise RuleError(f"{path}: {name} is named as undrawn but holds shapes")
            results.append(Result(f"{name} space beside lines wider than {wider:g} um", True, "not drawn in this layout"))
            continue
        results.append(wide_space(layout, name, wider, run, space))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie reach and wide-line spacing of an SG13G2 layout.")
    parser.add_argument("gds")
    parser.add_argument("--undrawn", action="append", default=[], choices=sorted({rule[0] for rule in WIDE_RULES}),
                        help="a metal that the layout leaves out, whose layer may then be missing (repeated)")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.gds, arguments.undrawn)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{'pass' if result.passed else 'FAIL'}  {result.rule}: {result.worst}")
    failed = sum(not result.passed for result in results)
    print(f"layout_rules: {len(results) - failed} of {len(results)} rules met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
