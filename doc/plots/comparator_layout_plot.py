# ============================================================================
# comparator_layout_plot.py -- picture of the comparator layout
# ============================================================================
# Run as: klayout -zz -r doc/plots/comparator_layout_plot.py  (after make layout)

import os
import pya

GDS = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")
PNG = os.environ.get("COMPARATOR_PNG", "doc/plots/comparator_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# marker layers
for layer in view.each_layer():
    if layer.source_layer in (32, 40, 51, 63):
        layer.visible = False

view.zoom_fit()
view.save_image(PNG, 760, 400)
print(f"wrote {PNG}")
