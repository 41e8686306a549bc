"""Adds the EXTBlock layer over each rppd, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

POLY = (5, 0)
HEAT = (52, 0)
EXTBLOCK = (111, 0)

# grown and closed as Magic's own EXTBLOCK rule would draw it
GROW_UM = 0.18
CLOSE_UM = 0.155


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*HEAT)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    resistors = (poly.interacting(bodies) + bodies).merged()
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    block = resistors.sized(grow + close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    main(sys.argv[1])
