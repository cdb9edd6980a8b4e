"""Picture of a drawn cell for the documentation (the PNGs in doc/ are made by it and committed)."""

import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Wells, diffusion, poly, the routing layers and their cuts, MIM plates and pin names
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 700)
