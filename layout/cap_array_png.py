# ----------------------------------------------------------------------------
# cap_array_png.py  --  picture of the drawn array for the datasheet
# ----------------------------------------------------------------------------
# klayout -zz -r layout/cap_array_png.py -rd gds=GDS -rd png=PNG
import os

import pya

LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The metals and the MIM carry the design; fill, marker and text layers do not.
shown = {(36, 0), (67, 0), (126, 0), (134, 0), (10, 0), (30, 0), (50, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
width = 1600
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, width, int(width * (box.height() + 4) / (box.width() + 4)))
