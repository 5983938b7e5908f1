# ------------------------------------------------------------------------------
# extblock.py           EXTBlock over the rppd resistors of a GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSE  = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSE / layout.dbu))

    # Magic writes rppd without EXTBlock, so the kit's decks would not see a
    # resistor. One box covers every strip of a cell, because EXTB.b forbids
    # the 0.48 um gaps between strips.
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        if region.is_empty():
            sys.exit(f"extblock: {cell.name} holds no poly")
        cell.shapes(block).insert(region.bbox().enlarged(grow, grow))
        count += 1

    if count == 0:
        sys.exit(f"extblock: no rppd cell in {path}")
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
