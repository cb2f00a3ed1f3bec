import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/orfs/results/ihp-sg13g2/jabrio_logic/base/6_final.gds"
PNG = "doc/plots/flow_layout.png"
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800
METALS = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}  # Metal1 to 5, TopMetal1 and 2

if not os.path.exists(GDS):
    raise FileNotFoundError(f"{GDS} is missing; make flow builds it")

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# At this scale the cells' own layers are noise, so only the metals stay visible.
node = view.begin_layers()
while not node.at_end():
    properties = node.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in METALS
    view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
layout = view.active_cellview().layout()
box = layout.top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
