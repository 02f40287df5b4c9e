# ------------------------------------------------------------------------------
# plot_switch.py    Generates doc/nitsar_switch_layout.png from the built GDS
# ------------------------------------------------------------------------------

import os

import klayout.lay as lay

GDS = globals().get("gds", "build/layout/nitsar_switch.gds")
PNG = globals().get("png", "doc/nitsar_switch_layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Activ, GatPoly, Metal1 to Metal3, NWell, MIM, Metal5, TopMetal1
SHOWN = {1, 5, 8, 10, 30, 31, 36, 67, 126}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source_layer in SHOWN and node.source_datatype == 0
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 640)
