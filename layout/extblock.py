"""Add EXTBlock (111/0) over every rppd, which Magic's GDS output leaves out."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
block = layout.layer(111, 0)
margin = int(round(0.2 / layout.dbu))

# one block over the whole strip array, since blocks over single strips leave notches
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region()
        for layer in (layout.layer(5, 0), layout.layer(52, 0)):
            region += db.Region(cell.begin_shapes_rec(layer))
        cell.shapes(block).insert(region.bbox().enlarged(margin, margin))
layout.write(target)
