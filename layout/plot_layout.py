# ------------------------------------------------------------------------------
# plot_layout.py    Generates a datasheet PNG of a built GDS
# ------------------------------------------------------------------------------

import os

import klayout.lay as lay

GDS = globals()["gds"]
PNG = globals()["png"]
WIDTH = int(globals()["width"])
HEIGHT = int(globals()["height"])
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Activ, GatPoly, Metal1 to Metal3, NWell, MIM, Metal5 and TopMetal1, or
# the layers that -rd layers lists
SHOWN = {1, 5, 8, 10, 30, 31, 36, 67, 126}
if "layers" in globals():
    SHOWN = {int(number) for number in globals()["layers"].split(",")}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
entries = view.begin_layers()
while not entries.at_end():
    node = entries.current()
    node.visible = node.source_layer in SHOWN and node.source_datatype == 0
    entries.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
