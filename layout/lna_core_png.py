# Makes doc/lna_core_layout.png from build/layout/lna_core.gds ($PYTHON_EXE layout/lna_core_png.py)
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png"

# GDS layer, colour and stipple, drawn in this order
layers = [
    ((65, 20), 0x40a040, 1),  # diffusion
    ((65, 44), 0x90d090, 1),  # tap
    ((66, 20), 0xd03030, 1),  # poly
    ((67, 20), 0x8080e0, 2),  # li
    ((68, 20), 0x3050ff, 2),  # metal1
    ((69, 20), 0xe040e0, 3),  # metal2
    ((70, 20), 0x00b0b0, 3),  # metal3
    ((71, 20), 0xc0a000, 5),  # metal4
    ((89, 44), 0x804020, 6),  # capm
    ((72, 20), 0xff8000, 6),  # metal5
    ((97, 44), 0x306000, 6),  # cap2m
]

view = pya.LayoutView()
view.load_layout(gds, 0)
for (layer, datatype), colour, stipple in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = 1000
view.save_image(png, round(height * box.width() / box.height()), height)
