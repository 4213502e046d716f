# ==============================================================================
# extblock.py    Adds EXTBlock over the rppd resistors of a GDS
# ==============================================================================
"""Magic's GDS output leaves EXTBlock (111/0) off rppd, so every cell that holds
a PolyRes body (128/0) gets EXTBlock over the body and its poly heads, grown
by 0.18 um."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
        cell.shapes(extblock).insert(body.sized(grow).merged())
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd body (128/0) found")
    layout.write(path)
    print(f"{path}: EXTBlock over {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    add_extblock(sys.argv[1])
