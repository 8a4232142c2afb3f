import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(sys.argv[1])
PICTURE = Path(sys.argv[2])
CELLS = [Path(name) for name in sys.argv[3:]]
GAP = 10.0  # um between the cells
WIDTH = 1200

# The drawn cells in rows in one top cell, drawn with the kit's layer colours.
layout = db.Layout()
tops = []
for gds in CELLS:
    layout.read(str(gds))
    tops.append(layout.cell(gds.stem))
    if tops[-1] is None:
        raise SystemExit(f"{gds}: no cell named {gds.stem}")

# rows about twice as wide as the cells' total area is square
area = sum(cell.dbbox().width() * cell.dbbox().height() for cell in tops)
row_width = 2.0 * area**0.5
sheet = layout.create_cell("drawn_cells")
x = y = row_height = 0.0
for cell in tops:
    box = cell.dbbox()
    if x > 0 and x + box.width() > row_width:
        x, y, row_height = 0.0, y - row_height - GAP, 0.0
    sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
    x += box.width() + GAP
    row_height = max(row_height, box.height())

bounds = sheet.dbbox()
view = lay.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = sheet
view.load_layer_props(str(LAYERS))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), WIDTH, int(WIDTH * bounds.height() / bounds.width()))
