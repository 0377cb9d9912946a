# Follower loop core plot

import os

import pya

gds = globals().get("gds", "build/layout/fvf_core.gds")
png = globals().get("png", "doc/fvf_core_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the stream with the kit's colours
if not os.path.isfile(gds):
    raise SystemExit(f"Error: {gds}: no such file, run make gds first")
print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

# Show the wells, diffusion, poly, metals and plates, and hide cuts and markers
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (66, 13), (64, 5), (68, 5), (69, 5), (70, 5), (71, 5)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

# Write the whole cell
view.zoom_fit()
view.save_image(png, 800, 740)
print(f"wrote {png}")
