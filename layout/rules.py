#!/usr/bin/env python3
"""Check LU.b and the wide-metal spacing rules of SG13G2 on a drawn GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL = (1, 0), (7, 21), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TIE_REACH = 20.0

# (rule, layers, wider than, parallel run above, space), in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def read(path, name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    if name:
        if not layout.has_cell(name):
            raise Unreadable(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latch_up(layout, cell):
    """N+ active outside NWell must lie within 20 um of a p+ substrate tie."""
    active, well = region(layout, cell, ACTIV), region(layout, cell, NWELL)
    n_plus = (active - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) - well
    ties = (active & region(layout, cell, PSD)) - well
    reach = db.Polygon.ellipse(db.DBox(-TIE_REACH, -TIE_REACH, TIE_REACH, TIE_REACH).to_itype(layout.dbu), 64)
    # the 64-gon lies inside the circle, so a part at just under 20 um can be flagged but none beyond is missed
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(reach, False))
    outside = n_plus - covered.merged()
    return n_plus.count(), ties.count(), [polygon.bbox() for polygon in outside.each()]


def wide_spacing(layout, cell, layer, width, run, space):
    """Edges closer than space to a line wider than width, over a projection above run."""
    metal = region(layout, cell, METALS[layer])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, []
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                   round(run / layout.dbu) + 1, None)
    return wide.count(), [pair.bbox() for pair in pairs.each()]


def where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args()
    try:
        layout, cell = read(options.gds, options.cell)
    except Unreadable as error:
        print(f"error: {error}")
        return 2

    failed = False
    n_plus, ties, found = latch_up(layout, cell)
    if n_plus:
        print(f"LU.b: {n_plus} N+ areas outside NWell, {ties} substrate ties, {len(found)} violations")
    else:
        print(f"LU.b: no shapes (no N+ active outside NWell), {ties} substrate ties")
    for box in found[:10]:
        print(f"  N+ beyond {TIE_REACH:g} um of a tie at {where(box, layout.dbu)}")
    failed |= bool(found)

    for rule, layers, width, run, space in WIDE_RULES:
        for layer in layers:
            name = rule.replace("Mn", f"M{layer[-1]}") if rule.startswith("Mn") else rule
            count, found = wide_spacing(layout, cell, layer, width, run, space)
            if count:
                print(f"{name}: {count} {layer} shapes wider than {width:g} um, {len(found)} violations of {space:g} um")
            else:
                print(f"{name}: no shapes ({layer} wider than {width:g} um)")
            for box in found[:10]:
                print(f"  space under {space:g} um at {where(box, layout.dbu)}")
            failed |= bool(found)

    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
