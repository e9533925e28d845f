# ----------------------------------------------------------------------------
# render.py  PNG of the drawn mixer core
# ----------------------------------------------------------------------------

# Run as: klayout -zz -r layout/render.py -rd gds=build/gds/mixer_core.gds -rd png=doc/plots/core_layout.png

import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# fill patterns off, so the metals above do not hide the devices
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.dither_pattern = 1
    properties.width = 1
    view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox()
width = 1400
view.zoom_fit()
view.save_image(png, width, round(width * box.height() / box.width()) + 40)
