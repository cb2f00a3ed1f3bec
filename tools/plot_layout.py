import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/amux.gds"
PNG = "doc/plots/amux_layout.png"
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900

# KLayout's batch mode exits with 0 after sys.exit, so a missing layout raises instead.
if not os.path.exists(GDS):
    raise FileNotFoundError(f"{GDS} is missing; make gds builds it")

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Implant, marker and text layers hide the devices, so only drawn layers with shapes stay visible.
layout = view.active_cellview().layout()
cell = view.active_cellview().cell
used = set()
for index in layout.layer_indexes():
    if not cell.begin_shapes_rec(index).at_end():
        info = layout.get_info(index)
        used.add((info.layer, info.datatype))
hidden = {(14, 0), (7, 21), (111, 0), (28, 0), (52, 0), (51, 0), (26, 0), (32, 0), (40, 0), (63, 0), (1, 20)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current().dup()
    spec = (properties.source_layer, properties.source_datatype)
    properties.visible = spec in used and spec not in hidden and spec[1] in (0, 25)
    view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
box = layout.top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
