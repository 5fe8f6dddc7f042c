#!/usr/bin/env python3
# usage: tests/licon9.py GDS...
import sys
from pathlib import Path

import klayout.db as kdb

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)
LIMIT_UM = 0.110


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    return "({:.3f}, {:.3f})-({:.3f}, {:.3f})".format(
        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def check(path):
    name = Path(path).stem
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return False, [f"licon9 {name}: cannot read {path}: {error}"]

    tops = layout.top_cells()
    if len(tops) != 1:
        cells = ", ".join(cell.name for cell in tops) or "none"
        return False, [f"licon9 {name}: {len(tops)} top cells ({cells}), expected one"]
    top = tops[0]
    dbu = layout.dbu
    limit = round(LIMIT_UM / dbu)

    # a licon that overlaps poly is a poly licon, even where diffusion lies under it too
    licon = layer_region(layout, top, LICON)
    poly = layer_region(layout, top, POLY)
    poly_licons = licon.overlapping(poly)
    psdm = layer_region(layout, top, PSDM)

    # a missing layer reads as an empty region, so a cell whose devices lack one cannot be judged
    diffusion = layer_region(layout, top, DIFF)
    gates = poly & diffusion
    nwell = layer_region(layout, top, NWELL)
    p_diffusion = diffusion & nwell
    blind = []
    if not diffusion.is_empty() and nwell.is_empty():
        blind.append("diffusion without n-well")
    if not p_diffusion.is_empty() and p_diffusion.overlapping(psdm).is_empty():
        blind.append("p-diffusion without PSDM")
    if not diffusion.is_empty() and poly.is_empty():
        blind.append("diffusion without poly")
    if not gates.is_empty() and poly_licons.is_empty():
        blind.append(f"{gates.count()} gates without a poly licon")
    if blind:
        return False, [f"licon9 {name}: cannot be judged: {', '.join(blind)}"]

    # euclidean metric, so a licon corner is measured diagonally to a PSDM corner
    # touching or overlapping PSDM gives no edge pair, so interacting catches it
    findings = []
    for polygon in poly_licons.each():
        single = kdb.Region(polygon)
        box = polygon.bbox()
        if not single.interacting(psdm).is_empty():
            findings.append(f"licon {place(box, dbu)} touches or overlaps PSDM")
            continue
        pairs = single.separation_check(psdm, limit, metrics=kdb.Metrics.Euclidian, shielded=False)
        if not pairs.is_empty():
            distance = min(pair.distance() for pair in pairs.each()) * dbu
            findings.append(f"licon {place(box, dbu)} is {distance:.3f} um from PSDM")

    lines = [f"licon9 {name}: {poly_licons.count()} poly licons, {len(findings)} within {LIMIT_UM:g} um of PSDM"]
    lines += [f"licon9 {name}:   {finding}" for finding in findings]
    return not findings, lines


def main(paths):
    if not paths:
        print("usage: tests/licon9.py GDS...", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        try:
            passed, lines = check(path)
        except Exception as error:
            passed, lines = False, [f"licon9 {Path(path).stem}: {type(error).__name__}: {error}"]
        print("\n".join(lines))
        failed = failed or not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
