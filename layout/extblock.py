import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock, which must enclose the resistor's poly by 0.18 um.
# Gaps narrower than the EXTBlock spacing between neighbouring segments are filled.
POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
SPACE = 0.31

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(*POLYRES)
gatpoly = layout.layer(*GATPOLY)
extblock = layout.layer(*EXTBLOCK)

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)).interacting(bodies) + bodies
    block = poly.sized(int(round(ENCLOSURE / layout.dbu)))
    close = int(round(SPACE / 2 / layout.dbu)) + 1
    block = block.sized(close).sized(-close)
    cell.shapes(extblock).insert(block.merged())
    added += 1

# A block without rppd (the driver) is left as Magic wrote it
if added:
    layout.write(path)
print(f"EXTBlock added in {added} resistor cells")
