"""PNG of a drawn cell: python3 layout/plot.py GDS CELL PNG"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]

# LAYERS
# Drawing layers of SKY130 with their colours; the rest stays hidden.
LAYERS = [
    ((64, 20), "nwell", 0x808080),
    ((65, 20), "diff", 0x00a000),
    ((66, 20), "poly", 0xd00000),
    ((67, 20), "li", 0x8000c0),
    ((68, 20), "met1", 0x0060ff),
    ((69, 20), "met2", 0xff40ff),
    ((70, 20), "met3", 0x00c0c0),
    ((89, 44), "capm", 0xffa000),
    ((71, 20), "met4", 0x806000),
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), name, colour in LAYERS:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1600, 700)
