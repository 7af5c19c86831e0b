#!/usr/bin/env python3
"""Kit rules that the sign-off's DRC deck leaves out, held on a built GDS.

The sign-off's drc runs the kit's KLayout deck sky130A_mr.drc and Magic's rules. sky130A_mr.drc
asks npc to enclose a poly contact only inside areaid:core (licon.6, 0.045 um); the kit's rule
licon.15, npc enclosing every poly contact by 0.1 um, stands in the front-end section of the kit's
other KLayout deck, sky130A.lydrc. This script holds licon.15 in the same terms: each licon on poly
lies inside npc, and npc encloses it by 0.1 um, Euclidean.

usage: layout_rules.py GDS
Prints each marker with its place in um, then a count. Exits 1 on any marker, and 2 when the layout
can't be read or holds no poly contact to check.
"""
import sys

import klayout.db as db

ENCLOSURE_UM = 0.1  # licon.15


def layer(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def markers(path):
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{path}: {len(layout.top_cells())} top cells, expected one")
    poly, licon, npc = layer(layout, 66, 20), layer(layout, 66, 44), layer(layout, 95, 20)
    poly_licon = licon & poly
    if poly_licon.is_empty():
        raise ValueError(f"{path}: no licon on poly, so nothing was checked")
    found = []
    for pair in npc.enclosing_check(poly_licon, round(ENCLOSURE_UM / layout.dbu), False, db.Metrics.Euclidian).each():
        box = pair.bbox()
        found.append(("licon.15", f"npc encloses a poly contact by less than {ENCLOSURE_UM} um", box))
    for polygon in (poly_licon - npc).each():
        found.append(("licon.15", "a poly contact lies partly or wholly outside npc", polygon.bbox()))
    return found, poly_licon.count(), layout.dbu


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py GDS", file=sys.stderr)
        return 2
    try:
        found, checked, dbu = markers(argv[1])
    except Exception as error:  # an unreadable layout is a failed check, never a pass
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for rule, text, box in found:
        print(f"{rule}: {text} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    print(f"layout_rules: {len(found)} markers over {checked} poly contacts in {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
