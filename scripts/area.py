# ------------------------------------------------------------------------------
# area.py               Bounding-box area of the top cell of a GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"area: {path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"area: {path} is empty")
    print(f"width_um = {box.width():.3f}")
    print(f"height_um = {box.height():.3f}")
    print(f"area_um2 = {box.width() * box.height():.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
