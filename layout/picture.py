import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(sys.argv[1])
PICTURE = Path(sys.argv[2])
CELLS = [Path(name) for name in sys.argv[3:]]
GAP = 10.0  # um between the cores
WIDTH = 1200

# The cores side by side in one top cell, drawn with the kit's layer colours.
layout = db.Layout()
tops = []
for gds in CELLS:
    layout.read(str(gds))
    tops.append(layout.cell(gds.stem))
    if tops[-1] is None:
        raise SystemExit(f"{gds}: no cell named {gds.stem}")
row = layout.create_cell("vga_cores")
x = 0.0
for cell in tops:
    box = cell.dbbox()
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = lay.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = row
view.load_layer_props(str(LAYERS))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), WIDTH, WIDTH // 3)
