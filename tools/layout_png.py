# ------------------------------------------------------------------
# layout_png.py  Layout plot of a GDS for the datasheet
# ------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 5:
    sys.exit("usage: layout_png.py GDS CELL LYP PNG")
gds, cell, lyp, png = sys.argv[1:]

layout = db.Layout()
layout.read(gds)
if layout.cell(cell) is None:
    sys.exit(f"layout_png: {gds} has no cell {cell}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.active_cellview().cell_name = cell
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
