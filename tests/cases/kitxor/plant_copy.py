"""Plant a renamed, moved and mirrored kit cell into a copy of our library (test time only).

  python3 plant_copy.py OUR.gds KIT.gds KIT_CELL NEW_NAME ORIENT DX_NM DY_NM OUT.gds [keep|strip_poly]

ORIENT is R0, MX, MY or R180.  The kit cell is flattened, transformed and written under
NEW_NAME next to all our cells.  `strip_poly` removes the kit cell's poly (a real change,
which must not count as a copy).  The output goes to a temporary folder, never the repo.
"""
import sys

import klayout.db as db

ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def main(ours, kit, kit_cell, new, orient, dx, dy, out, mode="keep"):
    ly = db.Layout()
    ly.read(ours)
    kly = db.Layout()
    kly.read(kit)
    src = kly.cell(kit_cell)
    if src is None:
        sys.exit(f"{kit}: no cell {kit_cell}")
    src.flatten(True)
    dst = ly.create_cell(new)
    dst.copy_shapes(src)
    dst.transform(db.Trans(ORIENT[orient], int(dx), int(dy)))
    if mode == "strip_poly":
        li = ly.find_layer(66, 20)
        if li is not None:
            dst.shapes(li).clear()
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
