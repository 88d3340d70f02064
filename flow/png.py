import os

import klayout.lay as lay

GDS = "build/flow/results/ihp-sg13g2/lane_logic/base/6_final.gds"
PNG = "doc/flow_layout.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# routing layers only, solid: cell interiors and stipples at this scale swell the file
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    props.dither_pattern = 0
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image(PNG, 800, 800)
