#!/usr/bin/env python3
"""Smallest margins of LU.b and of the wide-metal spacing on a GDS, in um."""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
LU_B_UM = 20.0
# The search for the farthest point: its first radius, its tolerance (the disc's sides
# also lie within one database unit of its circle), the sides of its first, coarse
# polygon, and the count of pieces up to which the ties near each piece are picked.
LU_B_START_UM = 1.0
LU_B_TOLERANCE_UM = 0.002
COARSE = 8
NEAR_COUNT = 100

# name, layer, width above (um), run above (um), space (um)
WIDE_RULES = [
    # The wording gives Metal1's 0.22 um without a run, but the run above 1 um is said
    # once for Metal1 and Metal2 to 5 together, so it is read for both (the kit's deck,
    # M1.e, has the same run).
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    # The 0.6 um case is kept on Metal1 as well: the kit's deck has it (M1.f).
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    # TopMetal1 (126/0) is not named by the rule
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]
REACH_UM = 2.0


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"{path}: not a readable GDS ({err})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise RuleError(f"{path}: several top cells ({names}); name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, sides=None):
    """A polygon inside the circle of this radius (database units), with vertices on the
    axes and, unless sides is given, its sides within one unit of the circle."""
    if sides is None:
        sides = 8 if radius <= 8 else 8 * math.ceil(math.pi / math.acos(1 - 1 / radius) / 8)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def farthest(area, targets, start, tolerance):
    """Largest distance from a point of area to the nearest of targets (database units),
    found within tolerance above it (or a database unit below, from rounding)."""

    def uncovered(part, radius, sides=None):
        # the targets within reach of the part: of each of its polygons while they are
        # few (many large boxes are slow to merge), else of its bounding box
        reach = math.ceil(radius) + 1
        if part.count() <= NEAR_COUNT:
            near = targets.interacting(part.extents(reach))
        else:
            near = targets.interacting(db.Region(part.bbox().enlarged(reach)))
        return part - near.minkowski_sum(disc(radius, sides))

    # First with a coarse polygon of COARSE sides, whose sum with the targets is quicker
    # to merge: the radius at which it covers the area lies between the distance d and
    # d / cos(pi / COARSE). The radius doubles from a small start (large radii are slow,
    # as the grown targets overlap), and the bisection keeps only the part that the
    # polygon leaves at the lower radius, which holds the point setting that radius.
    low, high, rest = 0.0, float(start), area
    leftovers = [(low, rest)]
    while True:
        left = uncovered(rest, high, COARSE)
        if left.is_empty():
            break
        low, high, rest = high, high * 2, left
        leftovers.append((low, rest))
    while high - low > high * (1 - math.cos(math.pi / COARSE)):
        middle = (low + high) / 2
        left = uncovered(rest, middle, COARSE)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
            leftovers.append((low, rest))
    # d lies between low * cos(pi / COARSE) and high, and only the points farther than
    # that from every target can set it: they lie in any part left at a smaller radius
    low *= math.cos(math.pi / COARSE)
    radius, rest = [(r, part) for r, part in leftovers if r <= low][-1]
    if low > radius:
        rest = uncovered(rest, low, COARSE)
    while high - low > tolerance:
        middle = (low + high) / 2
        left = uncovered(rest, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high


def lu_b_margin(layout, cell):
    # N+ is Activ without pSD, outside NWell and nBuLay; a tie is P+ Activ outside NWell.
    # The farthest point may lie inside an edge, so the whole area is covered, not its
    # vertices.
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    nplus = activ - psd - nwell - flat(layout, cell, NBULAY)
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ area outside a well")
    if ties.is_empty():
        raise RuleError("LU.b: N+ area outside a well but no substrate tie")
    dbu = layout.dbu
    distance = farthest(nplus, ties, LU_B_START_UM / dbu, LU_B_TOLERANCE_UM / dbu) * dbu
    return LU_B_UM - distance


def nearest_pairs(checks, reach, with_run):
    """Smallest space less the rule's space over the pairs within reach of their rule,
    or None. checks: (space, run, metal edges, wide edges), database units."""
    margins = []
    for space, run, metal_edges, wide_edges in checks:
        pairs = wide_edges.separation_check(
            metal_edges, space + math.ceil(reach), False, db.Metrics.Euclidian, None,
            run + 1 if with_run else None, None)
        margins.extend(pair.distance() - space for pair in pairs.each())
    return min(margins) if margins else None


def wide_space_margin(layout, cell):
    # The wide part of a layer is its metal opened by the width threshold. A pair is a
    # stretch of the wide part's own outline and a metal edge facing it across a gap,
    # over a run of their overlap. Should no pair have the run, the nearest neighbour
    # at any run sets the figure.
    dbu = layout.dbu
    checks = []
    extent = 0.0
    metals = {}
    for name, layer, width, run, space in WIDE_RULES:
        if layer not in metals:
            metals[layer] = flat(layout, cell, layer)
        metal = metals[layer]
        # width above the threshold: a line of exactly the threshold opens to nothing
        half = round(width / dbu) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # the wide part's outline where it is the metal's own edge; where it joins a
        # narrow continuation the outline lies inside the metal and faces no gap
        metal_edges = metal.edges()
        wide_edges = metal_edges & wide.edges()
        checks.append((round(space / dbu), round(run / dbu), metal_edges, wide_edges))
        box = metal.bbox()
        extent = max(extent, math.hypot(box.width(), box.height()))
    if not checks:
        raise RuleError("wide spacing: no wide line")
    for with_run in (True, False):
        reach = REACH_UM / dbu
        while True:
            margin = nearest_pairs(checks, reach, with_run)
            if margin is not None:
                return margin * dbu
            if reach > extent:
                break
            reach *= 4
    raise RuleError("wide spacing: no metal beside any wide line")


def check_cell(netlist, cell):
    """The GDS must be of a cell that the extracted netlist holds."""
    try:
        with open(netlist) as handle:
            names = {line.split()[1] for line in handle if line.lower().startswith(".subckt ")}
    except OSError as err:
        raise RuleError(f"{netlist}: {err}") from None
    if cell.name not in names:
        raise RuleError(f"{netlist}: no subcircuit {cell.name}, so the GDS is of another cell")


def figure(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def main(argv):
    parser = argparse.ArgumentParser(description="Margins of LU.b and the wide-metal spacing.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="extracted netlist that must hold the cell")
    args = parser.parse_args(argv[1:])
    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            check_cell(args.netlist, cell)
        lu_b = lu_b_margin(layout, cell)
        wide_space = wide_space_margin(layout, cell)
    except RuleError as err:
        sys.exit(f"kit_rules: {err}")
    print(f"lu_b_margin_um = {figure(lu_b)}")
    print(f"wide_space_margin_um = {figure(wide_space)}")


if __name__ == "__main__":
    main(sys.argv)
