# ------------------------------------------------------------------------------
# render.py                picture of a GDS for the documentation
# ------------------------------------------------------------------------------
# Run as "$PYTHON_EXE layout/render.py IN.gds OUT.png [WIDTH]".

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.box()
height = round(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 0, 0, view.box(), True)
print(f"wrote {target}: {width} x {height} px")
