# ==========================================================================
# layout_png.py  Small PNG of a GDS for the datasheet
# ==========================================================================

import os
import sys

import pya

gds = os.environ["LAYOUT_GDS"]
png = os.environ["LAYOUT_PNG"]
width = int(os.environ.get("LAYOUT_WIDTH", "800"))
box = os.environ.get("LAYOUT_BOX")
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
cell = view.active_cellview().cell.dbbox()
height = int(width * (cell.height() / cell.width())) if not box else int(width * (y2 - y1) / (x2 - x1))
view.save_image(png, width, height)
print(f"{png}: {width} x {height}")
