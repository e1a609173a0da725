"""EXTBlock for rppd in Magic's GDS"""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd, polyres, extblock = (layout.layer(*pair) for pair in (PSD, POLYRES, EXTBLOCK))

# Cover each resistor's pSD, which encloses its poly by 0.18 um as EXTBlock must
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty() or not cell.shapes(extblock).is_empty():
        continue
    cover = db.Region(cell.shapes(psd)).merged().interacting(bodies)
    cell.shapes(extblock).insert(cover)
    added += 1

layout.write(path)
print(f"extblock: covered the resistors of {added} cell(s) in {path}")
