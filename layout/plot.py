"""Generates doc/ota_layout.png from build/layout/ota.gds (run with $PYTHON_EXE, after layout/ota.py)."""
import sys

import klayout.lay as lay

COLOURS = {
    (64, 20): 0xc8c8c8, (65, 20): 0x2e8b57, (65, 44): 0x9acd32, (66, 20): 0xd03030, (67, 20): 0xb080ff,
    (68, 20): 0x3060ff, (69, 20): 0xff8c00, (70, 20): 0x20b2aa, (89, 44): 0xff1493, (71, 20): 0x8b4513,
    (86, 20): 0xffd700,
}

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    colour = COLOURS.get((info.layer, info.datatype))
    if colour is None:
        continue
    node = lay.LayerProperties()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = layout.top_cell().dbbox().enlarged(2, 2)
width = 480
view.save_image_with_options(target, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
