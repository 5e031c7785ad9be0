"""Delay line layout picture."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
if not os.environ.get("PDK_ROOT"):
    sys.exit("plot: PDK_ROOT is not set")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot: reading {gds}")
view = lay.LayoutView()
if not os.path.exists(layers):
    sys.exit(f"plot: no layer properties at {layers}")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Size the picture to the block's aspect, 1400 pixels wide
box = view.active_cellview().layout().top_cell().dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"plot: {box.width():.1f} x {box.height():.1f} um, wrote {png} ({os.path.getsize(png) // 1024} kB)")
