"""Generates doc/ota_layout.png from build/layout/ota.gds (run with $PYTHON_EXE, after layout/ota.py)."""
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
width = 640
view.save_image_with_options(target, width, round(width * box.height() / box.width()), 0, 0, 0, box, True)
