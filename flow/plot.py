"""Routed logic picture."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
if not os.path.exists(gds):
    sys.exit(f"flow plot: no layout at {gds}; run `make flow` first")
if not os.environ.get("PDK_ROOT"):
    sys.exit("flow plot: PDK_ROOT is not set")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(layers):
    sys.exit(f"flow plot: no layer properties at {layers}")

print(f"flow plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Show the routing metals alone; cells and fill hide the wires otherwise
routing = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in routing
    view.set_layer_properties(it, props)
    it.next()

# Keep the block's aspect
box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"flow plot: {box.width():.1f} x {box.height():.1f} um, wrote {png} ({os.path.getsize(png) // 1024} kB)")
