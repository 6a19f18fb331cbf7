#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mark_rhigh.py    Adds nSD and EXTBlock to Magic's rhigh cells
# ----------------------------------------------------------------------------
"""Copies each rhigh cell's pSD onto nSD (7/0) and EXTBlock (111/0).

Magic writes rhigh without these two layers, which the kit's rhigh cell
draws over the same area as its pSD. Usage: mark_rhigh.py FILE.gds
"""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    marks = [layout.layer(7, 0), layout.layer(111, 0)]
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    if not cells:
        sys.exit(f"{path}: no rhigh cell")
    for cell in cells:
        region = db.Region(cell.shapes(psd))
        for layer in marks:
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(region)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
