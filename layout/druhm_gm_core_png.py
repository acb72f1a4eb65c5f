# Writes doc/druhm_gm_core.png, a picture of the drawn core, from build/layout/druhm_gm_core.gds.
# Run from the project root with the klayout module: $PYTHON_EXE layout/druhm_gm_core_png.py
import sys

import klayout.db as db
import klayout.lay as lay

gds = "build/layout/druhm_gm_core.gds"
png = sys.argv[1] if len(sys.argv) > 1 else "doc/druhm_gm_core.png"

# sky130 layers: name, GDS layer, datatype, colour
layers = [
    ("nwell", 64, 20, 0x9090ff),
    ("diff", 65, 20, 0x40c040),
    ("tap", 65, 44, 0x208020),
    ("poly", 66, 20, 0xd03030),
    ("li1", 67, 20, 0xb070e0),
    ("met1", 68, 20, 0x4060ff),
    ("met2", 69, 20, 0xe0a020),
    ("met3", 70, 20, 0x30c0c0),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 2000, 380)
