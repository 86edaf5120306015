#!/usr/bin/env python3
"""SG13G2 latch-up tie distance (LU.b) and wide-metal spacing on a drawn GDS."""

import argparse
import math
import os
import sys

import klayout.db as kdb

# GDS layers as the kit's KLayout DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_DISTANCE = 20.0

# rule, layer, width above, parallel run above, min space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"
DISC_POINTS = 64


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path}: need exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def netlist_cell(path):
    """Name of the one subcircuit a netlist defines: the block whose layout is measured."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, errors="replace") as stream:
        names = [line.split()[1] for line in stream if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(names) != 1:
        raise RuleError(f"{path}: need exactly one subcircuit, found {len(names)}")
    return names[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def disc(radius):
    # Vertices on the circle, so the grown region never reaches past the radius and a
    # distance is overstated by at most radius * (1 - cos(pi / 64)), 0.024 um at 20 um.
    # More points cost time as the square of their number.
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                        for k in range(DISC_POINTS)])


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)) if radius > 0 else ties.dup()


def farthest(area, ties, low, high=None):
    """Largest distance (dbu) from a point of area to the nearest tie, found by bisection."""
    # No point of the area is farther from a tie vertex than the farthest corner of the
    # area's box, which bounds the search, and ties beyond that bound can be left out.
    box = area.bbox()
    corners = [box.p1, box.p2, kdb.Point(box.left, box.top), kdb.Point(box.right, box.bottom)]
    bound = min(max(corner.distance(tie.point_hull(0)) for corner in corners) for tie in ties.each())
    high = min(math.ceil(bound) + 1, high or math.inf)
    ties = ties & kdb.Region(box.enlarged(high, high))

    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name}: no Activ ({ACTIV[0]}/{ACTIV[1]}), nothing to measure")

    # Derivations of the kit deck
    # The deck also cuts a 1 nm ring along DigiSub edges out of the p-well, which is left out here.
    pwell = kdb.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nact_fet = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # The deck flags a whole N+ shape only when no part of it comes within 20 um of a
    # tie, grown in 0.5 um octagon steps. We flag every part beyond 20 um, as the rule
    # text reads, and grow the ties by a true disc to measure the distance.
    limit = round(LUB_DISTANCE / dbu)
    if ptap.is_empty():
        pieces = list(nact_fet.merged().each())
        return [(piece, math.inf) for piece in pieces], (math.inf if pieces else 0.0)
    pieces = list((nact_fet - reach(ptap, limit)).merged().each())
    found = [(piece, farthest(kdb.Region(piece), ptap, limit) * dbu) for piece in pieces]
    if found:
        worst = max(distance for _, distance in found)
    elif nact_fet.is_empty():
        worst = 0.0
    else:
        worst = farthest(nact_fet, ptap, 0, limit) * dbu
    return found, worst


def wide_spacing(layout, cell, layer_name, width, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer_name])
    half = round(width / 2 / dbu)

    # The deck excludes IND areas from the wide TopMetal2 lines (TM2.bR)
    wide = metal - region(layout, cell, IND) if layer_name == "TopMetal2" else metal
    wide = wide.sized(-half).sized(half)

    # The deck's check is shielded, and there a wide line's own edge hides it, so the
    # gap between two wide lines is never flagged. We check unshielded. The deck also
    # uses Euclidean metrics, which with the same projection limit only lengthens markers.
    pairs = metal.separation_check(wide, round(space / dbu), False, kdb.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)

    # A gap between two wide lines comes back twice, once from each side
    found = []
    for marker in pairs.polygons().merged().each():
        box = marker.bbox()
        nearest = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
        found.append((marker, nearest * dbu))
    return found


def place(shape, dbu):
    center = shape.bbox().center()
    return f"{center.x * dbu:.3f} {center.y * dbu:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--cell", help="top cell (default: the single top cell)")
    choice.add_argument("--netlist", help="measure the cell of the one subcircuit this netlist defines")
    arguments = parser.parse_args(argv)

    try:
        cell_name = netlist_cell(arguments.netlist) if arguments.netlist else arguments.cell
        layout, cell = load(arguments.gds, cell_name)
        lub, lub_worst = latchup(layout, cell)
        spacing = [(rule, layer_name, wide_spacing(layout, cell, layer_name, width, run, space))
                   for rule, layer_name, width, run, space in WIDE_RULES]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    for piece, distance in lub:
        print(f"violation LU.b Activ at {place(piece, dbu)} um: distance {distance:.3f} um")
    for rule, layer_name, found in spacing:
        for marker, gap in found:
            print(f"violation {rule} {layer_name} at {place(marker, dbu)} um: space {gap:.3f} um")

    print(f"lub_violations = {len(lub)}")
    print(f"lub_worst_um = {lub_worst:.3f}")
    for rule, _, found in spacing:
        print(f"{rule.lower().replace('.', '_')}_violations = {len(found)}")
    print(f"wide_metal_violations = {sum(len(found) for _, _, found in spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
