import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Implants, markers and cuts clutter the picture at this scale
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

box = view.active_cellview().cell.dbbox()
margin = min(2.0, 0.1 * max(box.width(), box.height()))
box = box.enlarged(margin, margin)
height = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
width = int(height * box.width() / box.height())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
