"""Render the rdac_pair GDS to a small PNG, run with $PYTHON_EXE from the project root."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rdac_pair.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/rdac_pair_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# implants and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (81, 4), (81, 23), (235, 4)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(node, properties)
    node.next()

os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 1400, 800)
print(f"{png} {os.path.getsize(png) // 1024} kB")
