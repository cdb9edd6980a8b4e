"""Picture of the drawn array for the documentation (writes doc/newt_cdac_layout.png, committed)."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/newt_cdac.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/newt_cdac_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown: routing, units, cuts and pin names
SHOWN = {(69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (65, 44), (68, 20),
         (68, 5), (70, 5), (71, 5)}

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
