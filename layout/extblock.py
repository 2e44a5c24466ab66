"""Adds EXTBlock (111/0) over every rppd in a GDS that Magic wrote, in place."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
extblock = layout.layer(111, 0)
poly = layout.layer(5, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(poly))
    if region.is_empty():
        sys.exit(f"{cell.name} has no poly")
    # the kit's rppd cell covers its poly, heads included, by Rppd_b = 0.18 um
    cell.shapes(extblock).insert(region.bbox().enlarged(layout.dbu and round(0.18 / layout.dbu)))
    count += 1
if count == 0:
    sys.exit("no rppd cell found")
layout.write(sys.argv[1])
print(f"EXTBlock on {count} rppd cells")
