"""Measures the latch-up tie distance (LU.b) and the wide-line spacing rules of SG13G2 on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# WIDE-LINE SPACING: layer, width above which a line is wide (um), parallel run above which it counts (um), space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}" if n > 1 else "Metal1", 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [("TM2.c", "TopMetal2", 5.0, 50.0, 5.0)]

TIE_REACH = 20.0    # LU.b
CIRCLE_POINTS = 64  # an inscribed polygon, so the reach is underestimated by under 0.03 um and no miss is hidden


def load(path):
    if not Path(path).is_file():
        raise SystemExit(f"rules.py: no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"rules.py: {path} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules.py: {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """Returns the N+ areas outside a well that lie farther than TIE_REACH from a substrate tie, and the count checked."""
    activ, psd, nwell, cont = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    n_plus = (activ - psd) - nwell
    p_plus = (activ & psd) - nwell
    ties = p_plus.interacting(cont)
    reach = round(TIE_REACH / layout.dbu)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)])
    covered = db.Region()
    for tie in ties.each():
        covered += db.Region(tie.minkowski_sum(circle, False))
    far = n_plus - covered.merged()
    return far, n_plus.count()


def wide_spacing(layout, top, layer, width, run, space):
    """Returns the edge pairs closer than space where one side is a line wider than width over a run above run."""
    metal = region(layout, top, METALS[layer])
    half = round(width / 2 / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                              round(run / layout.dbu) + 1, None)
    misses = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(wide).is_empty():
            misses.append(pair)
    return misses


def check(path):
    """Prints one line a rule and returns the number of misses."""
    layout, top = load(path)
    misses = 0
    far, checked = tie_distance(layout, top)
    where = ", ".join(f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})" for box in
                      (polygon.bbox() for polygon in far.each()))
    print(f"LU.b: {far.count()} of {checked} N+ areas outside a well lie over {TIE_REACH:g} um from a substrate tie"
          + (f" at {where}" if where else ""))
    misses += far.count()
    for name, layer, width, run, space in WIDE_RULES:
        found = wide_spacing(layout, top, layer, width, run, space)
        closest = min((pair.distance() * layout.dbu for pair in found), default=None)
        print(f"{name}: {len(found)} places on {layer} under {space:g} um beside a line wider than {width:g} um"
              f" over a run above {run:g} um" + (f", closest {closest:.3f} um" if found else ""))
        misses += len(found)
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build/gds/core.gds")
    arguments = parser.parse_args()
    misses = check(arguments.gds)
    print(f"{misses} misses in {arguments.gds.name}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
