#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# well_area.py    drawn n-well and deep n-well area and perimeter
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

WELLS  = {"nwell": (64, 20), "dnwell": (64, 18)}
BLOCKS = ("clover_core", "clover_load", "clover_buffer", "clover_bias")
DIGITS = 6


class WellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def boundary_length(polygons):
    """Length of the boundary of merged polygons, holes included.

    gdstk joins each hole to its outline by a cut, which runs twice in
    opposite directions, so edges are summed by line with their direction
    and the stretches where they cancel are left out.
    """
    lines = defaultdict(list)
    for polygon in polygons:
        points = polygon.points
        for start, stop in zip(points, list(points[1:]) + [points[0]]):
            dx, dy = stop[0] - start[0], stop[1] - start[1]
            length = math.hypot(dx, dy)
            if length == 0:
                continue
            ux, uy = dx / length, dy / length
            sign = 1
            if ux < 0 or (ux == 0 and uy < 0):
                ux, uy, sign = -ux, -uy, -1
            offset = start[0] * uy - start[1] * ux
            key = (round(ux, DIGITS), round(uy, DIGITS), round(offset, DIGITS))
            along = sorted((start[0] * ux + start[1] * uy, stop[0] * ux + stop[1] * uy))
            lines[key].append((round(along[0], DIGITS), sign))
            lines[key].append((round(along[1], DIGITS), -sign))
    total = 0.0
    for events in lines.values():
        events.sort()
        cover, last = 0, None
        for position, step in events:
            if cover != 0:
                total += position - last
            cover += step
            last = position
    return total


def well_figures(path, block):
    """Merged area (um2) and perimeter (um) of each well layer of a block."""
    if not Path(path).is_file():
        raise WellError(f"no layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise WellError(f"cannot read {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if block not in cells:
        raise WellError(f"{path}: no cell {block}")
    flat = cells[block].copy(f"{block}_flat").flatten()
    scale = library.unit / 1e-6
    figures = {}
    for name, (layer, datatype) in WELLS.items():
        shapes = [polygon for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        merged = gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype) if shapes else []
        area = sum(polygon.area() for polygon in merged) * scale ** 2
        figures[name] = (area, boundary_length(merged) * scale)
    if figures["nwell"][0] <= 0 and figures["dnwell"][0] <= 0:
        raise WellError(f"{path}: {block} has no n-well or deep n-well")
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn n-well and deep n-well area and perimeter.")
    parser.add_argument("gds", help="folder of the blocks' GDS files")
    parser.add_argument("--block", action="append", help="block, its GDS named after it (default: the four drawn)")
    args = parser.parse_args(argv)

    try:
        blocks = {block: well_figures(Path(args.gds) / f"{block}.gds", block)
                  for block in args.block or BLOCKS}
    except WellError as error:
        print(f"well_area: {error}", file=sys.stderr)
        return 1

    totals = {name: [0.0, 0.0] for name in WELLS}
    for block, figures in blocks.items():
        for name, (area, perimeter) in figures.items():
            print(f"{block}_{name}_area_um2 = {area:.2f}")
            print(f"{block}_{name}_perim_um = {perimeter:.2f}")
            totals[name][0] += area
            totals[name][1] += perimeter
    for name, (area, perimeter) in totals.items():
        print(f"{name}_area_um2 = {area:.2f}")
        print(f"{name}_perim_um = {perimeter:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
