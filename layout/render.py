import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/apagate_channel.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/apagate_channel_layout.png"
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
properties = os.environ.get("PDK_ROOT", "") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()

# Text, pin and marker layers only clutter a small picture
for layer in view.each_layer():
    if layer.source_datatype in (2, 25) or layer.source_layer in (40, 51, 63):
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = max(1, round(height * box.width() / box.height()))
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
print(f"{target}: {width} x {height} px, {os.path.getsize(target) // 1024} KB")
