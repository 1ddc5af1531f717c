# ------------------------------------------------------------------------------
# picture.py : renders the drawn integrator cell as a PNG
# ------------------------------------------------------------------------------

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.getcwd()
SOURCE = globals().get("source", os.path.join(ROOT, "build", "layout", "integrator.gds"))
OUTPUT = globals().get("output", os.path.join(ROOT, "doc", "integrator_layout.png"))

# layer, colour, stipple
STYLE = [
    ((31, 0), 0x9a9a9a, 1), ((1, 0), 0x2f9e44, 1), ((5, 0), 0xd62728, 0),
    ((8, 0), 0x1f77b4, 1), ((10, 0), 0x9467bd, 1), ((30, 0), 0xe377c2, 1),
    ((50, 0), 0x17becf, 1), ((67, 0), 0xbcbd22, 1), ((36, 0), 0xff7f0e, 1),
    ((126, 0), 0x8c564b, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(SOURCE, True)
view.max_hier()
for (layer, datatype), colour, stipple in STYLE:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(OUTPUT, max(200, round(height * extent.width() / extent.height())), height)
print(f"wrote {OUTPUT}")
