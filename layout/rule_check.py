#!/usr/bin/env python3
# Latch-up tie distance and wide-metal spacing
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402

TIE_DISTANCE = 20.0
RESOLUTION = 0.005
CIRCLE_POINTS = 64

# Layer, wider than, parallel run above, least space, all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(f"Metal{number}", 0.39, 1.0, 0.24) for number in range(2, 6)]
WIDE_RULES += [(f"Metal{number}", 10.0, 10.0, 0.6) for number in range(2, 6)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class Unreadable(Exception):
    """The layout or the layer map can't be read."""


def read(path, top=None):
    """The layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path} can't be read: {str(error).splitlines()[0]}") from error
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise Unreadable(f"{path} has no cell {top}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, layers, name):
    """Merged shapes of a kit layer, flattened."""
    if name not in layers:
        raise Unreadable(f"the layer map has no {name}")
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()


def circle(radius):
    """Polygon inside a circle of the radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, cell, layers):
    """Largest distance in um from any part of N+ Activ outside NWell to a pSD-PWell tie."""
    activ = shapes(layout, cell, layers, "Activ.drawing")
    psd = shapes(layout, cell, layers, "pSD.drawing")
    outside = shapes(layout, cell, layers, "NWell.drawing") + shapes(layout, cell, layers, "PWell.block")
    nplus = (activ - psd - outside).merged()
    ties = (activ & psd) - outside
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # Bisect on the radius that grows the ties over every N+ area
    dbu = layout.dbu
    low, high = 0, round((nplus.bbox() + ties.bbox()).perimeter() / 2) + 1
    step = max(1, round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_spacing(layout, cell, layers):
    """[(rule text, violations)] for each wide-metal rule; a violation is one gap that is too narrow."""
    dbu, found = layout.dbu, []
    for layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, layers, f"{layer}.drawing")
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
        gaps = pairs.polygons().merged()
        text = f"{layer} space beside lines wider than {width:g} um over a run above {run:g} um, at least {space:g} um"
        found.append((text, gaps.count(), [box.to_dtype(dbu).center() for box in (gap.bbox() for gap in gaps.each())]))
    return found


def check(path, layers, top=None):
    """Print the figures of one layout; returns whether it passes."""
    layout, cell = read(path, top)
    name = cell.name
    distance = tie_distance(layout, cell, layers)
    passed = distance <= TIE_DISTANCE
    verdict = "pass" if passed else "FAIL"
    print(f"{name}: LU.b worst distance from N+ Activ to a substrate tie {distance:.3f} um, at most {TIE_DISTANCE:g} um: {verdict}")
    total = 0
    for text, count, places in wide_spacing(layout, cell, layers):
        total += count
        where = "" if not count else " at " + ", ".join(f"({place.x:.3f}, {place.y:.3f})" for place in places[:5])
        print(f"{name}: {text}: {count} violations{where}")
    print(f"{name}: {total} wide-metal spacing violations")
    return passed and total == 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacings of drawn layouts.")
    parser.add_argument("layouts", nargs="+", help="GDS or OASIS files")
    parser.add_argument("--top", help="top cell, where a file holds more than one")
    parser.add_argument("--layer-map", default=str(draw.LAYER_MAP), help="the kit's KLayout layer properties")
    options = parser.parse_args(arguments)
    try:
        layers = draw.layer_map(options.layer_map)
    except (OSError, ValueError, SyntaxError) as error:
        print(f"rule check: the layer map can't be read: {error}", file=sys.stderr)
        return 2
    status = 0
    for path in options.layouts:
        try:
            if not check(path, layers, options.top):
                status = max(status, 1)
        except Unreadable as error:
            print(f"rule check: {error}", file=sys.stderr)
            status = 2
    print("rule check: " + {0: "clean", 1: "violations found", 2: "an input could not be read"}[status])
    return status


if __name__ == "__main__":
    sys.exit(main())
