# Follower loop core plot

import os

import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/fvf_core.gds")
png = os.environ.get("PNG", "doc/fvf_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the stream with the kit's colours
if not os.path.isfile(gds):
    raise SystemExit(f"Error: {gds}: no such file, run make layout first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Hide the markers that cover the drawing
hidden = {(81, 4), (75, 20), (125, 44), (81, 23), (81, 53)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

# Write the whole cell
view.zoom_fit()
view.save_image(png, 1600, 1200)
print(f"wrote {png}")
