#!/usr/bin/env python3
# Layout picture of a drawn block
#
# Generates doc/layout_bias.png from build/gds/bias.gds:
#   $PYTHON_EXE scripts/layout_png_bias.py bias build/gds/bias.gds doc/layout_bias.png
import os
import sys

import klayout.lay as lay

cell, gds, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 800

# show the drawing layers in the kit's colours, without the PCells' text
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()

# hide the MIM via array, which would cover the rows beneath
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer == 129:
        properties = layers.current().dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

# size the picture to the cell's aspect ratio
layout = view.cellview(0).layout()
bbox = layout.cell(cell).dbbox()
height = int(width * bbox.height() / bbox.width())
view.zoom_fit()
print("writing %s (%d x %d px) of %s" % (png, width, height, cell))
view.save_image(png, width, height)
