"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
boundary = layout.layer(189, 4)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        for shape in cell.shapes(boundary).each():
            cell.shapes(extblock).insert(shape.box)
            count += 1
if count == 0:
    sys.exit(f"{path}: no rppd found")
layout.write(path)
print(f"{path}: EXTBlock added to {count} resistors")
