#!/usr/bin/env python3
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy as np

from layers import LAYERS

# RULE VALUES (sg13g2_tech_default.json)
LU_B = 20.0  # um
SPACE_RULES = [  # name, layer, space, wider than, run above
    ("M1.e", "metal1_drw", 0.22, 0.3, 1.0),
    ("M1.f", "metal1_drw", 0.6, 10.0, 10.0),
    ("M2.e", "metal2_drw", 0.24, 0.39, 1.0),
    ("M2.f", "metal2_drw", 0.6, 10.0, 10.0),
    ("M3.e", "metal3_drw", 0.24, 0.39, 1.0),
    ("M3.f", "metal3_drw", 0.6, 10.0, 10.0),
    ("M4.e", "metal4_drw", 0.24, 0.39, 1.0),
    ("M4.f", "metal4_drw", 0.6, 10.0, 10.0),
    ("M5.e", "metal5_drw", 0.24, 0.39, 1.0),
    ("M5.f", "metal5_drw", 0.6, 10.0, 10.0),
    ("TM2.bR", "topmetal2_drw", 5.0, 5.0, 50.0),
]

GRID = 1e-4  # um, boolean and offset grid
ARC_ERROR = 1e-5  # um, chord error of round offsets
STEP = 1e-4  # um, end of the distance search


class LayoutError(Exception):
    pass


# READING

def top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise LayoutError(f"unreadable GDS ({error})") from error
    tops = library.top_level()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            raise LayoutError("several top cells: " + ", ".join(sorted(cell.name for cell in tops)))
        tops = named
    return tops[0].flatten()


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return merge(cell.get_polygons(layer=layer, datatype=datatype))


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def subtract(polygons, cut):
    if not polygons or not cut:
        return list(polygons)
    return gdstk.boolean(polygons, cut, "not", precision=GRID)


def intersect(polygons, other):
    if not polygons or not other:
        return []
    return gdstk.boolean(polygons, other, "and", precision=GRID)


# LU.b

def substrate_areas(cell):
    """N+ active and ptap in the well, derived as the deck does."""
    activ = shapes(cell, "activ_drw")
    psd = shapes(cell, "psd_drw")
    outside = merge(shapes(cell, "nwell_drw") + shapes(cell, "pwell_block"))

    # The deck also cuts a 1 nm ring along DigiSub out of the well. It moves no distance, so it is left out.
    nplus = subtract(subtract(activ, merge(psd + shapes(cell, "nsd_block"))), outside)
    ptap = subtract(intersect(activ, psd), outside)
    return nplus, ptap


def grow(polygons, distance, error):
    points = max(8, math.ceil(math.pi / math.acos(1 - min(1.0, error / distance))))
    return gdstk.offset(polygons, distance, join="round", tolerance=points, precision=GRID)


def farthest_from_tie(nplus, ptap):
    """Largest distance from any point of nplus to ptap, with a point left uncovered just below it."""
    corners = np.array([corner for polygon in nplus + ptap for corner in polygon.bounding_box()])
    low, high = 0.0, float(np.hypot(*(corners.max(axis=0) - corners.min(axis=0)))) + 1.0
    witness = nplus

    # Round offsets fall short of the circle by up to the chord error, so a point left over only
    # proves the distance exceeds middle less that error. Coarse arcs keep the early steps quick.
    while high - low > STEP:
        middle = 0.5 * (low + high)
        error = max(ARC_ERROR, 0.01 * (high - low))
        left = subtract(nplus, grow(ptap, middle, error))
        if left:
            low, witness = middle - error, left
        else:
            high = middle
    (x0, y0), (x1, y1) = witness[0].bounding_box()
    return high, (0.5 * (x0 + x1), 0.5 * (y0 + y1))


def latchup_line(cell):
    nplus, ptap = substrate_areas(cell)
    if not nplus:
        return "LU.b worst none (no N+ active outside NWell)", True
    if not ptap:
        return f"LU.b worst none (no ptap for the N+ active outside NWell, max {LU_B:g}) BREACH", False
    distance, (x, y) = farthest_from_tie(nplus, ptap)
    passed = distance <= LU_B
    verdict = "ok" if passed else "BREACH"
    return f"LU.b worst {distance:.3f} um at ({x:.3f}, {y:.3f}) (max {LU_B:g}) {verdict}", passed


# WIDE-LINE SPACES

def opening(polygons, width):
    """Parts of the polygons wider than width, as the deck's size down and up by half of it."""
    core = gdstk.offset(polygons, -0.5 * width, join="miter", precision=GRID, use_union=True)
    return gdstk.offset(core, 0.5 * width, join="miter", precision=GRID, use_union=True) if core else []


def boundary(polygons):
    """Edges of merged polygons as (angle, offset, start, end, sense), inside on the left.

    gdstk returns a polygon with holes as one outline with a keyhole cut, which splits its
    edges and adds a pair of opposed edges along the cut. Collinear pieces are summed per
    line with their sense, so the cut cancels and the split edges join again.
    """
    lines = defaultdict(list)
    for polygon in polygons:
        points = polygon.points
        x, y = points[:, 0], points[:, 1]
        if np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y) < 0:
            points = points[::-1]
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            step = end - start
            length = math.hypot(*step)
            if length < GRID:
                continue
            direction = step / length
            sense = 1
            if direction[1] < -1e-12 or (abs(direction[1]) <= 1e-12 and direction[0] < 0):
                direction, sense = -direction, -1
            angle = round(math.atan2(direction[1], direction[0]), 9)
            offset = round(float(direction[0] * start[1] - direction[1] * start[0]), 6)
            along = sorted((float(np.dot(direction, start)), float(np.dot(direction, end))))
            lines[(angle, offset)].append((along[0], along[1], sense))

    edges = []
    for (angle, offset), pieces in lines.items():
        cuts = sorted({round(value, 6) for piece in pieces for value in piece[:2]})
        run = None
        for low, high in zip(cuts, cuts[1:]):
            middle = 0.5 * (low + high)
            sense = sum(piece[2] for piece in pieces if piece[0] < middle < piece[1])
            if run and run[3] == low and run[4] == sense:
                run[3] = high
            else:
                if run and run[4]:
                    edges.append(tuple(run))
                run = [angle, offset, low, high, sense]
        if run and run[4]:
            edges.append(tuple(run))
    return edges


def closest_beside(wide, metal, run):
    """Smallest space between a wide edge and a facing metal edge over a parallel run above run."""
    lines = defaultdict(list)
    for angle, offset, start, end, sense in metal:
        lines[angle, sense].append((offset, start, end))
    lines = {key: np.array(value) for key, value in lines.items()}

    best = None
    for angle, offset, start, end, sense in wide:
        facing = lines.get((angle, -sense))
        if facing is None:
            continue

        # Outside of a wide edge is on its right, so the facing edge sits there
        space = (facing[:, 0] - offset) * -sense
        overlap = np.minimum(end, facing[:, 2]) - np.maximum(start, facing[:, 1])
        mask = (space > 0.5 * GRID) & (overlap > run + 1e-6)
        if not mask.any():
            continue
        index = np.flatnonzero(mask)[np.argmin(space[mask])]
        if best is None or space[index] < best[0]:
            along = 0.5 * (max(start, facing[index, 1]) + min(end, facing[index, 2]))
            across = offset - 0.5 * space[index] * sense
            cosine, sine = math.cos(angle), math.sin(angle)
            best = (float(space[index]), (along * cosine - across * sine, along * sine + across * cosine))
    return best


def space_lines(cell):
    lines, passed = [], True
    cache = {}
    for rule, layer, minimum, width, run in SPACE_RULES:
        if layer not in cache:
            metal = shapes(cell, layer)
            cache[layer] = (metal, boundary(metal))
        metal, metal_edges = cache[layer]
        source = subtract(metal, shapes(cell, "ind_drw")) if rule == "TM2.bR" else metal
        wide = opening(source, width) if source else []
        found = closest_beside(boundary(wide), metal_edges, run) if wide else None
        rule_text = f"{rule} space beside width > {width:g} um, run > {run:g} um"
        if found is None:
            lines.append(f"{rule_text}: none (min {minimum:g})")
            continue
        space, (x, y) = found
        ok = space >= minimum - 1e-6
        passed &= ok
        verdict = "ok" if ok else "BREACH"
        lines.append(f"{rule_text}: {space:.3f} um at ({x:.3f}, {y:.3f}) (min {minimum:g}) {verdict}")
    return lines, passed


# MAIN

def check(path):
    name = Path(path).name
    try:
        cell = top_cell(path)
    except LayoutError as error:
        print(f"{name} unreadable: {error}")
        return False
    latchup, passed = latchup_line(cell)
    print(f"{name} {latchup}")
    spaces, spaces_passed = space_lines(cell)
    for line in spaces:
        print(f"{name} {line}")
    return passed and spaces_passed


def main(paths):
    if not paths:
        print("no GDS given")
        print("RULES FAIL")
        return 1
    results = [check(path) for path in paths]
    print("RULES PASS" if all(results) else "RULES FAIL")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
