import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("TIA_GDS", "build/layout/tia.gds")
PNG = os.environ.get("TIA_PNG", "doc/tia_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# drawn layers only: the kit's marker layers would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (125, 0), (126, 0), (36, 0), (33, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image(PNG, 900, 900)
