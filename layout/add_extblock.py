"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
poly = layout.layer(5, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        # Body and heads only: the guard ring's contacts must stay outside EXTBlock (Rppd.c)
        body = cell.bbox_per_layer(poly).enlarged(int(round(0.2 / layout.dbu)))
        cell.shapes(extblock).insert(body)
        count += 1
if count == 0:
    sys.exit(f"{path}: no rppd found")
layout.write(path)
print(f"{path}: EXTBlock added to {count} resistors")
