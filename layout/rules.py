#!/usr/bin/env python3
"""Two of the kit's rules measured on drawn GDS: latch-up tie distance (LU.b) and wide-line spacing."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
TIE_REACH = 20.0

# (layer name, GDS layer, wider than, parallel run above, minimum space), all in um
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[(name, layer, width, run, space)
      for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    """The flattened top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise Unreadable(f"{path}: the top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def circle(radius, points=64):
    """A polygon inside the circle of this radius, so a reach measured with it is never too generous."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * n / points)),
                                round(radius * math.sin(2 * math.pi * n / points))) for n in range(points)])


def tie_distance(layout, cell):
    """LU.b: every part of N+ Activ outside NWell lies within 20 um of a contacted P+ substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return []
    far = nplus - ties.minkowski_sum(circle(um(layout, TIE_REACH))) if not ties.is_empty() else nplus
    found = []
    for polygon in far.each():
        box = polygon.bbox()
        found.append(f"LU.b: N+ Activ at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f}) "
                     f"over {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um "
                     f"lies more than {TIE_REACH:g} um from a substrate tie")
    return found


def wide_spacing(layout, cell, name, layer, width, run, space):
    """Spaces under SPACE beside a part wider than WIDTH, where the facing edges run more than RUN."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    grow = um(layout, width) // 2 + 1
    wide = metal.sized(-grow).sized(grow) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None, um(layout, run) + 1, None)
    found = []
    for pair in pairs.each():
        if all((db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            continue
        box = pair.bbox()
        found.append(f"{name}: {pair.distance() * layout.dbu:.3f} um at ({box.center().x * layout.dbu:.2f}, "
                     f"{box.center().y * layout.dbu:.2f}) beside a line wider than {width:g} um, "
                     f"run above {run:g} um needs {space:g} um")
    return found


def check(path):
    layout, cell = load(path)
    found = tie_distance(layout, cell)
    for rule in WIDE_SPACING:
        found += wide_spacing(layout, cell, *rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            found = check(path)
        except Unreadable as error:
            print(f"FAIL {error}")
            status = 2
            continue
        for line in found:
            print(f"{path}: {line}")
        print(f"{'FAIL' if found else 'PASS'} {path}: {len(found)} violations of LU.b and wide-line spacing")
        status = max(status, 1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
