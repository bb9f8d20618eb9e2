# Layout picture of a drawn block
# Generates doc/layout_CELL.png (doc/layout_pixel4.png and the other drawn
# blocks' pictures) from a built GDS, for example:
#   $PYTHON_EXE scripts/layout_png.py pixel4 build/gds/pixel4.gds
import os
import sys

import klayout.lay as lay

LONG_SIDE = 1200
SHOWN = ("NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Metal5", "MIM", "TopMetal1")

cell, gds = sys.argv[1], sys.argv[2]
output = sys.argv[3] if len(sys.argv) > 3 else f"doc/layout_{cell}.png"

# load the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.active_cellview().cell_name = cell

# Marker layers such as ThickGateOx cover the devices, so only these are shown.
for layer in view.each_layer():
    layer.visible = layer.name.split(".")[0] in SHOWN and layer.name.endswith(".drawing")
view.zoom_fit()

# keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
scale = LONG_SIDE / max(box.width(), box.height())
width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
print(f"writing {output} ({width} x {height} px)")
view.save_image(output, width, height)
