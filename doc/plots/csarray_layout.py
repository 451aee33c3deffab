# ============================================================================
# csarray_layout.py -- datasheet picture of the drawn array
# ============================================================================
# Run from the project root after make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r doc/plots/csarray_layout.py

import os

import pya

GDS    = "build/gds/csarray.gds"
OUTPUT = "doc/plots/csarray_layout.png"
WIDTH  = 900
HEIGHT = 900

# Layers shown, so that plates, switches and wiring stay readable
SHOWN = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0),
         (50, 0), (67, 0), (126, 0), (134, 0)]

view = pya.LayoutView()
view.load_layout(GDS, False)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)

layout = view.cellview(0).layout()
shown = set(layout.find_layer(*spec) for spec in SHOWN)
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.layer_index() in shown
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, WIDTH, HEIGHT)
print("wrote %s" % OUTPUT)
