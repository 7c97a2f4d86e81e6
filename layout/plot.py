import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cp.gds")
PNG = os.path.join(ROOT, "doc", "plots", "cp_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# NWell, Activ, GatPoly, ThickGateOx, Metal1 to Metal3 and the caption
SHOWN = {(31, 0), (1, 0), (5, 0), (44, 0), (8, 0), (10, 0), (30, 0), (63, 0)}
WIDTH = 760

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
box = top.dbbox()
caption = f"cp layout, make layout: {box.width():.1f} x {box.height():.1f} um"
top.shapes(layout.layer(63, 0)).insert(db.DText(caption, db.DTrans(box.left, box.top + 2)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "3")
view.show_layout(layout, False)
view.load_layer_props(PROPERTIES)
view.add_missing_layers()

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    if (node.source_layer, node.source_datatype) == (63, 0):
        node.frame_color = 0x000000
    layer.next()

view.max_hier()
frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 7)
height = round(WIDTH * frame.height() / frame.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, frame, False)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
