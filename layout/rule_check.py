#!/usr/bin/env python3
# ==============================================================================
# rule_check.py  Latch-up reach and wide-metal spacing on IHP layouts
# ==============================================================================

import argparse
import math
import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

# GDS layer and datatype of the drawing layers, from the kit's layer map
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

LU_B_REACH_UM = 20.0

# rule, layer, wide above (um), run above (um), space (um), layer left out of the wide part
WIDE_RULES = [
    ("M1.e",   METAL1,    0.30,  1.0, 0.22, None),
    ("M1.f",   METAL1,   10.00, 10.0, 0.60, None),
    ("M2.e",   METAL2,    0.39,  1.0, 0.24, None),
    ("M2.f",   METAL2,   10.00, 10.0, 0.60, None),
    ("M3.e",   METAL3,    0.39,  1.0, 0.24, None),
    ("M3.f",   METAL3,   10.00, 10.0, 0.60, None),
    ("M4.e",   METAL4,    0.39,  1.0, 0.24, None),
    ("M4.f",   METAL4,   10.00, 10.0, 0.60, None),
    ("M5.e",   METAL5,    0.39,  1.0, 0.24, None),
    ("M5.f",   METAL5,   10.00, 10.0, 0.60, None),
    ("TM2.bR", TOPMETAL2,  5.00, 50.0, 5.00, IND),
]

GRID_UM = 0.001
SLIVER_UM2 = 1e-4


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    """Flattened polygons of one cell, keyed by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from None

    cells = {cell.name: cell for cell in library.cells}
    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    elif cell_name in cells:
        cell = cells[cell_name]
    else:
        raise LayoutError(f"{path}: no cell named {cell_name}")

    cell.flatten(apply_repetitions=True)
    layers = defaultdict(list)
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True, depth=0):
        layers[(polygon.layer, polygon.datatype)].append(polygon)
    if not layers:
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layers


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# N+ active, PWell and substrate tie as the kit's derivations for LU.b define them.
# N+ active is Activ without pSD or nSD block, PWell is everything outside NWell and
# PWell block, and a substrate tie is Activ under pSD inside PWell. The kit's deck
# flags only N+ shapes wholly out of reach, so every part is measured here instead.
def lu_b(layers):
    wells = layers[NWELL] + layers[PWELL_BLOCK]
    activ = layers[ACTIV]
    n_active = gdstk.boolean(activ, layers[PSD] + layers[NSD_BLOCK] + wells, "not", precision=1e-4)
    p_active = gdstk.boolean(activ, layers[PSD], "and", precision=1e-4)
    ties = gdstk.boolean(p_active, wells, "not", precision=1e-4)

    # Round joins keep the reach Euclidean, where the kit's deck grows octagons
    reach = gdstk.offset(ties, LU_B_REACH_UM, join="round", tolerance=1e-4, precision=1e-4)
    beyond = gdstk.boolean(n_active, reach, "not", precision=1e-4)

    # Pieces under 1e-4 um2 are slivers between the arc's chords and the true circle
    violations = []
    for piece in beyond:
        if piece.area() < SLIVER_UM2:
            continue
        (x0, y0), (x1, y1) = piece.bounding_box()
        violations.append({"rule": "LU.b", "box": (x0, y0, x1, y1), "area": piece.area()})
    return sorted(violations, key=lambda item: item["box"])


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def boundary(polygons):
    """Boundary segments of merged polygons, grouped by direction and line.

    Coordinates are integers on the 1 nm grid. Each segment keeps the side of its
    material, so the zero-width cuts that gdstk uses for holes cancel out.
    """
    coverage = defaultdict(lambda: defaultdict(int))
    for polygon in polygons:
        points = [(round(x / GRID_UM), round(y / GRID_UM)) for x, y in polygon.points]
        twice_area = sum(xa * yb - xb * ya for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]))
        if twice_area < 0:
            points.reverse()
        for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]):
            dx, dy = xb - xa, yb - ya
            if dx == 0 and dy == 0:
                continue
            step = math.gcd(dx, dy)
            ux, uy = dx // step, dy // step
            sign = 1
            if ux < 0 or (ux == 0 and uy < 0):
                ux, uy, sign = -ux, -uy, -1
            offset = uy * xa - ux * ya
            start, end = ux * xa + uy * ya, ux * xb + uy * yb
            changes = coverage[(ux, uy, offset)]
            changes[min(start, end)] += sign
            changes[max(start, end)] -= sign

    # Net direction along each line, with material to the left of travel
    segments = defaultdict(list)
    for (ux, uy, offset), changes in coverage.items():
        total, start = 0, None
        for position in sorted(changes):
            before = (total > 0) - (total < 0)
            total += changes[position]
            after = (total > 0) - (total < 0)
            if after != before:
                if before:
                    segments[(ux, uy)].append((offset, start, position, before))
                start = position
    for lines in segments.values():
        lines.sort()
    return segments


def to_um(ux, uy, along, across):
    norm = ux * ux + uy * uy
    return ((along * ux + across * uy) / norm * GRID_UM, (along * uy - across * ux) / norm * GRID_UM)


# The rules are M1.e, M1.f, Mn.e, Mn.f and TM2.bR, with the wide part found by the
# kit's own opening by half the width. Every facing pair is measured, including two
# wide lines side by side and notches, which the kit's shielded check can miss.
def wide_spacing(layers):
    violations = {}
    merged, edges = {}, {}
    for rule, layer, width, run, space, excluded in WIDE_RULES:
        if layer not in merged:
            merged[layer] = gdstk.boolean(layers[layer], [], "or")
            edges[layer] = boundary(merged[layer])
        metal, metal_edges = merged[layer], edges[layer]
        if not metal:
            continue
        core = gdstk.boolean(metal, layers[excluded], "not") if excluded else metal
        opened = gdstk.offset(gdstk.offset(core, -width / 2, join="miter"), width / 2, join="miter")
        wide = gdstk.boolean(opened, metal, "and")
        if not wide:
            continue

        space_nm, run_nm = round(space / GRID_UM), round(run / GRID_UM)
        for direction, wide_segments in boundary(wide).items():
            ux, uy = direction
            norm = math.hypot(ux, uy)
            others = metal_edges.get(direction, [])
            offsets = [other[0] for other in others]
            reach = math.ceil(space_nm * norm)
            for offset, start, end, sign in wide_segments:
                # Facing edges: the other lies on this edge's outer side, with its material beyond
                if sign > 0:
                    nearby = others[bisect_right(offsets, offset):bisect_left(offsets, offset + reach)]
                else:
                    nearby = others[bisect_right(offsets, offset - reach):bisect_left(offsets, offset)]
                for other_offset, other_start, other_end, other_sign in nearby:
                    if other_sign != -sign:
                        continue
                    distance_nm = abs(other_offset - offset) / norm
                    low, high = max(start, other_start), min(end, other_end)
                    run_found_nm = (high - low) / norm
                    if distance_nm >= space_nm - 1e-6 or run_found_nm <= run_nm + 1e-6:
                        continue
                    corners = [to_um(ux, uy, along, across)
                               for along in (low, high) for across in (offset, other_offset)]
                    xs, ys = [x for x, _ in corners], [y for _, y in corners]
                    box = tuple(round(value, 4) for value in (min(xs), min(ys), max(xs), max(ys)))
                    violations[(rule, box)] = {"rule": rule, "box": box,
                                               "space": distance_nm * GRID_UM, "run": run_found_nm * GRID_UM}
    return sorted(violations.values(), key=lambda item: (item["rule"], item["box"]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(path, cell_name=None):
    layers = load(path, cell_name)
    return lu_b(layers), wide_spacing(layers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        latchup, spacing = check(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    for item in latchup:
        x0, y0, x1, y1 = item["box"]
        print(f"{item['rule']:<7} {x0:10.3f} {y0:10.3f} {x1:10.3f} {y1:10.3f} um  area {item['area']:.3f} um2")
    for item in spacing:
        x0, y0, x1, y1 = item["box"]
        print(f"{item['rule']:<7} {x0:10.3f} {y0:10.3f} {x1:10.3f} {y1:10.3f} um"
              f"  space {item['space']:.3f} um  run {item['run']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
