import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.path.join("build", "gds", "core.gds")
PNG = os.path.join("doc", "core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0)}  # the kit cells' own device names
WIDTH = 1600

source = sys.argv[1] if len(sys.argv) > 1 else GDS
target = sys.argv[2] if len(sys.argv) > 2 else PNG

layout = db.Layout()
layout.read(source)
outline = layout.top_cell().dbbox()
height = int(WIDTH * outline.height() / outline.width()) + 40

view = lay.LayoutView()
view.load_layout(source, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, WIDTH, height)
print(f"wrote {target}, {os.path.getsize(target)} bytes")
