import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).parent))
from floorplan import TOP_METAL2_TEXT  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("layers", type=Path)
parser.add_argument("picture", type=Path)
parser.add_argument("cells", type=Path, nargs="+")
parser.add_argument("--floorplan", type=Path)
args = parser.parse_args()
LAYERS, PICTURE, CELLS = args.layers, args.picture, args.cells
GAP = 10.0  # um between the cells
WIDTH = 1600

# The drawn cells in rows in one top cell, drawn with the kit's layer colours.
layout = db.Layout()
tops = []
for gds in CELLS:
    layout.read(str(gds))
    tops.append(layout.cell(gds.stem))
    if tops[-1] is None:
        raise SystemExit(f"{gds}: no cell named {gds.stem}")

# the floorplan on top, its own labels kept and the cells' pin labels dropped
plan = None
if args.floorplan:
    layout.read(str(args.floorplan))
    plan = layout.cell("shifter_floorplan")
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            if cell.cell_index() != plan.cell_index() or layout.get_info(index).is_equivalent(db.LayerInfo(*TOP_METAL2_TEXT)):
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)

# rows about twice as wide as the cells' total area is square, or as wide as the floorplan
area = sum(cell.dbbox().width() * cell.dbbox().height() for cell in tops)
row_width = plan.dbbox().width() if plan else 2.0 * area**0.5
sheet = layout.create_cell("drawn_cells")
x = y = row_height = 0.0
if plan:
    box = plan.dbbox()
    sheet.insert(db.DCellInstArray(plan.cell_index(), db.DTrans(-box.left, -box.top)))
    y = -box.height() - 4 * GAP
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
view.set_config("text-visible", "true" if plan else "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), WIDTH, int(WIDTH * bounds.height() / bounds.width()))
