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
    # EXTBlock over the poly, heads included, by Rppd_b (0.18 um) as in the kit's own PCell
    cell.shapes(extblock).insert(region.bbox().enlarged(round(0.18 / layout.dbu)))
    count += 1
if count == 0:
    sys.exit("no rppd cell found")
layout.write(sys.argv[1])
print(f"EXTBlock on {count} rppd cells")
