# ------------------------------------------------------------------------------
# render.py                picture of the OTA layout for the documentation
# ------------------------------------------------------------------------------
# Run as "$PYTHON_EXE layout/render.py IN.gds OUT.png [WIDTH [X1 Y1 X2 Y2]]".

import sys

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Layers shown, bottom first
# ==============================================================================

SHOWN = [
    ("NWell",     31, "#c8c8c8", 1),
    ("Activ",      1, "#3aa13a", 0),
    ("GatPoly",    5, "#d02020", 0),
    ("Metal1",     8, "#2050d0", 0),
    ("Metal2",    10, "#e08000", 0),
    ("Metal3",    30, "#8030b0", 0),
    ("Metal4",    50, "#00a0a0", 0),
    ("Metal5",    67, "#808080", 0),
    ("TopMetal1", 126, "#a06020", 0),
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
view.clear_layers()
for name, number, colour, hollow in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/0@1"
    properties.name = name
    properties.fill_color = properties.frame_color = 0xff000000 | int(colour[1:], 16)
    properties.dither_pattern = 1 if hollow else 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
area = db.DBox(*map(float, sys.argv[4:8])) if len(sys.argv) > 7 else view.active_cellview().cell.dbbox()
height = round(width * area.height() / area.width())
view.save_image_with_options(target, width, height, 0, 0, 0, area, False)
print(f"wrote {target}: {width} x {height} px")
