# Layout plots of the drawn cells
#
# Run with KLayout in batch: klayout -zz -r doc/plot_layout.py -rd cell=kite_ota
# It reads build/layout/CELL.gds and writes doc/plots/CELL_layout.png.

import os

import klayout.db as db
import klayout.lay as lay

cell = globals().get("cell") or os.environ.get("CELL")
if not cell:
    raise SystemExit("plot_layout: give the cell with -rd cell=NAME")
gds = os.path.join("build", "layout", f"{cell}.gds")
png = os.path.join("doc", "plots", f"{cell}_layout.png")
if not os.path.isfile(gds):
    raise SystemExit(f"plot_layout: {gds} is missing, run make layout first")

# load the layout with one colour a layer
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()

# write a small image, 800 pixels on its longer side, in the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
longer = max(box.width(), box.height())
view.save_image(png, max(200, round(800 * box.width() / longer)), max(200, round(800 * box.height() / longer)))
print(f"plot_layout: wrote {png}")
