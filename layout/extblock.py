"""Adds EXTBlock (111/0) over every poly resistor body (PolyRes, 128/0) of a GDS.

Magic writes the kit's rppd without EXTBlock, and the kit's rule decks need
it to recognise the resistor. Usage: $PYTHON_EXE layout/extblock.py FILE.gds
(rewrites the file in place).
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    added = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(polyres).each():
            cell.shapes(extblock).insert(shape)
            added += 1
    layout.write(path)
    print(f"extblock: {added} resistor bodies in {path}")
    if added == 0:
        sys.exit("extblock: no PolyRes shape found")


if __name__ == "__main__":
    main(sys.argv[1])
