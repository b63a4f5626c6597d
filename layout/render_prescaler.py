import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/prescaler.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/prescaler_layout.png"
properties = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                        text=True).stdout.strip() or "unknown"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
index = view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# title as a text in the drawing, on a layer that the layer properties leave out
layout = view.cellview(index).layout()
cell = view.cellview(index).cell
bounds = cell.dbbox()
title_layer = layout.layer(255, 0)
title = f"prescaler, build/layout/prescaler.gds from {commit}, {bounds.width():.1f} x {bounds.height():.1f} um"
cell.shapes(title_layer).insert(db.DText(title, db.DTrans(bounds.left, bounds.top + 2.0)))
title_properties = lay.LayerPropertiesNode()
title_properties.source = "255/0@1"
title_properties.frame_color = 0x000000
view.insert_layer(view.end_layers(), title_properties)

# hide fill-like markers that hide the devices
hidden = {"HeatTrans", "HeatRes", "Substrate", "TEXT", "nBuLay", "EXTBlock", "SalBlock", "pSD"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(node.name.startswith(name) for name in hidden):
        node.visible = False
    iterator.next()

view.zoom_box(db.DBox(bounds.left - 1.0, bounds.bottom - 1.0, bounds.right + 1.0, bounds.top + 5.0))
width_px = 1000
height_px = int(width_px * (bounds.height() + 6.0) / (bounds.width() + 2.0))
view.save_image(target, width_px, height_px)
print(f"wrote {target}")
