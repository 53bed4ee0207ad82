import os
import sys

import klayout.lay as lay

# DIFFUSION TO METAL 3
# GDS layer and datatype, fill colour
LAYERS = [
    ((64, 20), 0x7090c0),
    ((65, 20), 0x40a040),
    ((66, 20), 0xd04040),
    ((67, 20), 0x8060c0),
    ((68, 20), 0x4080ff),
    ((69, 20), 0xe0a000),
    ((70, 20), 0x00b0b0),
]


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: plot_layout.py CELL.gds OUT.png (the GDS must exist)")
    plot(sys.argv[1], sys.argv[2])
