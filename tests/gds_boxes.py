"""Writes a small GDS from a typed list of boxes, for the tests of layout/rules.py.

    $PYTHON_EXE tests/gds_boxes.py OUT.gds TOP < boxes.json

boxes.json is a list of boxes [layer, datatype, x1, y1, x2, y2] in um, all in
cell TOP, or an object {"boxes": [...], "cells": {"NAME": {"boxes": [...],
"at": [[x, y], ...]}}} where each named cell holds its own boxes and is placed
in TOP at each origin listed. The database unit is 1 nm, as in the kit.
"""

import json
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        print("usage: gds_boxes.py OUT.gds TOP < boxes.json", file=sys.stderr)
        return 2
    spec = json.load(sys.stdin)
    if isinstance(spec, list):
        spec = {"boxes": spec}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(argv[2])

    def fill(cell, boxes):
        for lay, dt, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(lay, dt)).insert(db.DBox(x1, y1, x2, y2))

    fill(top, spec.get("boxes", []))
    for name, sub in spec.get("cells", {}).items():
        cell = layout.create_cell(name)
        fill(cell, sub["boxes"])
        for x, y in sub["at"]:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
