#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-metal spacing rules on an IHP SG13G2 GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer/datatype as named in the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# an empty layer here means a wrong layer map, never a clean layout
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")

TIE_REACH_UM = 20.0

# rule, layer, space below which it fails, width to exceed, run to exceed (um), as in
# SG13G2 Layout Rules, 5.16, 5.17 and 5.25
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# an inscribed 512-gon falls short of the circle by about 1 nm at 20 um
CIRCLE_VERTICES = 512

LISTED = 20


class LayoutError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops)[:10])
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
        cell = tops[0]

    if cell.is_empty() or cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = region.count()
        regions[name] = region.merged()
    return regions, shapes


def um(value, dbu):
    return int(round(value / dbu))


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
        for k in range(CIRCLE_VERTICES)
    ])


def lu_b(regions, dbu):
    activ = regions["Activ"]
    outside_well = activ - regions["NWell"]

    # N+ and ties as in SG13G2 Layout Rules, 4.2, outside NWell. N+ is Activ under the n implant, which
    # covers all but pSD and nSD.block, and drawn nSD. A substrate tie is Activ under pSD that overlaps a
    # Cont covered by Metal1.
    pimplant = regions["pSD"] | regions["nSD.block"]
    nplus = ((outside_well - pimplant) | (outside_well & regions["nSD"])).merged()
    contacts = regions["Cont"] & regions["Metal1"]
    ties = (outside_well & regions["pSD"]).overlapping(contacts).merged()

    # ties sized by 20 um / sqrt(2) stay inside the 20 um circle, so only what is left of N+ needs the
    # exact circle, which is slow as a Minkowski sum over every tie
    reach = um(TIE_REACH_UM, dbu)
    candidates = nplus - ties.sized(int(reach / math.sqrt(2)))
    if not candidates.is_empty():
        nearby = ties.interacting(candidates.sized(reach))
        candidates -= nearby.minkowski_sum(circle(reach)).merged()

    far = candidates.merged()
    counts = {"nplus_areas": nplus.count(), "substrate_ties": ties.count()}
    markers = [(polygon.bbox(), f"N+ beyond {TIE_REACH_UM:g} um of a substrate tie") for polygon in far.each()]
    return counts, markers


def wide_space(regions, dbu):
    markers = []
    for rule, layer, space, width, run in WIDE_SPACE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # opening by half the width keeps only what is wider than it
        half = um(width, dbu) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # shielding is off because a wide line's own edge shields the other wide line from it,
        # so two wide lines would never be checked against each other
        pairs = metal.separation_check(
            wide, um(space, dbu), False, db.Region.Euclidian, None, um(run, dbu) + 1, None, False)

        for marker in pairs.polygons(1).merged().each():
            inside = pairs.interacting(db.Region(marker))
            closest = min(pair.distance() for pair in inside.each()) * dbu
            markers.append((inside.bbox(), f"{rule} {layer} space {closest:.3f} um, below {space:g} um"))
    return markers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, cell = read_top(arguments.gds, arguments.top)
        regions, shapes = read_layers(layout, cell)
        empty = [name for name in REQUIRED if not shapes[name]]
        if empty:
            raise LayoutError(f"{arguments.gds}: cell {cell.name} has no shapes on {', '.join(empty)} "
                              f"({', '.join(f'{LAYERS[name][0]}/{LAYERS[name][1]}' for name in empty)})")
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    tie_counts, tie_markers = lu_b(regions, dbu)
    space_markers = wide_space(regions, dbu)

    # shape counts
    print(f"cell: {cell.name}")
    print(f"shapes_read = {sum(shapes.values())}")
    for name, count in shapes.items():
        print(f"{name.lower().replace('.', '_')}_shapes = {count}")
    for name, count in tie_counts.items():
        print(f"{name} = {count}")

    # rule counts and places
    print(f"lu_b_violations = {len(tie_markers)}")
    print(f"wide_space_violations = {len(space_markers)}")
    for title, markers in (("LU.b", tie_markers), ("wide space", space_markers)):
        for box, text in markers[:LISTED]:
            print(f"  {title}: {text} at {place(box, dbu)}")
        if len(markers) > LISTED:
            print(f"  {title}: {len(markers) - LISTED} more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
