# ----------------------------------------------------------------------
# rules.py    latch-up tie reach and wide-metal spacing
# ----------------------------------------------------------------------
"""Measures two of the kit's rules on a drawn cell, apart from the kit's DRC deck.

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie.
Wide-line spacing: beside a line wider than a threshold, over a parallel run above a length,
metal keeps a larger space (Metal1, Metal2 to Metal5, TopMetal2).
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ======================================================================
# Layers and rules
# ======================================================================

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


SPACINGS = [
    Spacing("M1.e",  "Metal1",    0.30,  1.0, 0.22),
    Spacing("M1.f",  "Metal1",    10.0, 10.0, 0.60),
    *[Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    Spacing("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]


class RuleError(ValueError):
    """A layout that can't be measured."""


# ======================================================================
# Measurements
# ======================================================================

def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, points=CIRCLE_POINTS):
    """Polygon inscribed in a circle of the radius (dbu), so a reach built from it is never too generous."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layout, cell, reach_um=TIE_REACH_UM):
    """Parts of N+ active outside NWell that lie farther than reach_um from every contacted substrate tie."""
    activ, psd, nwell = (region(layout, cell, name) for name in ("Activ", "pSD", "NWell"))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, "Cont"))
    if nplus.is_empty():
        return db.Region()
    reach = db.Region()
    disc = circle(reach_um / layout.dbu)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disc, False))
    return nplus - reach.merged()


def wide_spacing(layout, cell, rule):
    """Edge pairs closer than the rule's space between any metal and a part of it wider than the threshold."""
    metal = region(layout, cell, rule.layer)
    half = round(rule.width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    run = round(rule.run_um / layout.dbu) + 1
    # unshielded, because every edge of the wide part lies on an edge of the metal itself
    pairs = metal.separation_check(wide, round(rule.space_um / layout.dbu), False, db.Region.Projection, None, run,
                                   None, False)
    # a pair of wide lines is found from each side, once
    unique = {}
    for pair in pairs.each():
        unique.setdefault(str(pair.bbox()), pair)
    return list(unique.values())


def distance_um(pair, dbu):
    return pair.distance() * dbu


def measure(layout, cell):
    """Report of every rule (rule, violations, figure, unit of the figure) and the failing places."""
    rows, places = [], []
    outside = latchup(layout, cell)
    for polygon in outside.each():
        box = polygon.bbox()
        places.append(("LU.b", f"N+ out of tie reach at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})"
                               f" to ({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f}) um"))
    rows.append(("LU.b", outside.count(), outside.area() * layout.dbu ** 2, "um2 out of reach"))
    for rule in SPACINGS:
        pairs = wide_spacing(layout, cell, rule)
        worst = min((distance_um(pair, layout.dbu) for pair in pairs), default=rule.space_um)
        for pair in pairs:
            box = pair.bbox()
            places.append((rule.rule, f"{distance_um(pair, layout.dbu):.3f} um against {rule.space_um} um at"
                                      f" ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um"))
        rows.append((rule.rule, len(pairs), worst, "um closest"))
    return rows, places


def load(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    if name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell {name}")
    return layout, cell


# ======================================================================
# Command
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    rows, places = measure(layout, cell)
    for rule, count, figure, unit in rows:
        print(f"{rule:8s} {count:4d} violations   {figure:.3f} {unit}")
    for rule, text in places:
        print(f"{rule:8s} {text}")
    failed = sum(row[1] for row in rows)
    print(f"rules {cell.name}: {'FAIL' if failed else 'PASS'}, {failed} violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
