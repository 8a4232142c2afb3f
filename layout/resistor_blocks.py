import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, which the kit's deck needs.
PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*PSD))).merged()
        if region.is_empty():
            raise SystemExit(f"{cell.name}: no pSD to cover")
        cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(region)
layout.write(sys.argv[1])
