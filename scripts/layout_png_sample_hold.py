# Layout picture

# Generates doc/layout_sample_hold.png from the drawn GDS, after make gds:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png_sample_hold.py \
#     -rd cell=sample_hold -rd gds=build/gds/sample_hold.gds

import os

import pya

PNG_WIDTH = 800
HIDDEN = {(63, 0), (51, 0), (40, 0), (8, 2), (5, 2), (129, 0)}

# load the layout with the kit's colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# show the drawn layers that hold shapes, without the kit's text, markers and MIM vias
layout = view.cellview(0).layout()
used = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in used and key not in HIDDEN
    node.next()

# fit the top cell and write a small PNG
view.select_cell(layout.cell_by_name(cell), 0)
view.zoom_fit()
box = layout.cell(layout.cell_by_name(cell)).dbbox()
height = round(PNG_WIDTH * box.height() / box.width())
png = f"doc/layout_{cell}.png"
view.save_image_with_options(png, PNG_WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"Wrote {png}, {os.path.getsize(png)} bytes")
