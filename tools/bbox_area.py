#!/usr/bin/env python3
import sys

import klayout.db as db

BOUNDARY = (189, 4)


def boundary_box(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"bbox_area: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"bbox_area: {path} has {len(tops)} top cells, not one")
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        raise SystemExit(f"bbox_area: {path} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) layer")
    region = db.Region(tops[0].begin_shapes_rec(index))
    if region.is_empty():
        raise SystemExit(f"bbox_area: {path} has no prBoundary shape in {tops[0].name}")
    box = region.bbox()
    if layout.dbu != 0.001:
        raise SystemExit(f"bbox_area: {path} has a database unit of {layout.dbu} um, not 0.001")
    return box


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bbox_area.py CELL.gds")
    box = boundary_box(argv[1])
    print(f"{box.left} {box.bottom} {box.right} {box.top}")


if __name__ == "__main__":
    main(sys.argv)
