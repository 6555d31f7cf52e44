# ILFD core layout plot
#
# Generates doc/ilfd_core_layout.png from build/gds/ilfd_core.gds (make layout-plot).

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, lowest first: (layer, datatype, colour, name)
SHOWN = [
    (31, 0, 0x9fc5e8, "NWell"),
    (1, 0, 0x38a838, "Activ"),
    (5, 0, 0xd03030, "GatPoly"),
    (128, 0, 0xff0000, "PolyRes"),
    (8, 0, 0x3060d0, "Metal1"),
    (10, 0, 0xd0a020, "Metal2"),
    (30, 0, 0x20a0a0, "Metal3"),
    (50, 0, 0xa040c0, "Metal4"),
    (67, 0, 0x808080, "Metal5"),
    (36, 0, 0xe07000, "MIM"),
    (126, 0, 0x404040, "TopMetal1"),
]

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilfd_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ilfd_core_layout.png"
print(f"plot {gds} -> {png}")

# Load the layout into a headless view
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()

# Show each layer as a hatched outline
for number, datatype, colour, name in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 2 if name == "PolyRes" else 1
    view.insert_layer(view.end_layers(), props)

# Show the pin labels in black
for number in (8, 10, 30, 126):
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/2@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2.0")
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# Save a small image
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 700, 940)
print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")
