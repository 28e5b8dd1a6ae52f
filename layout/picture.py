"""Writes a PNG picture of the colcore GDS: python3 layout/picture.py GDS PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((64, 20), 0xa0a0a0, 1),   # nwell
    ((65, 20), 0x2e9d2e, 0),   # diffusion
    ((65, 44), 0x8fd18f, 0),   # tap
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0x9b59b6, 0),   # li
    ((68, 20), 0x3060e0, 0),   # metal1
    ((69, 20), 0xe0a020, 0),   # metal2
    ((70, 20), 0x20b0b0, 0),   # metal3
    ((71, 20), 0xc040c0, 0),   # metal4
]
PIXELS_PER_UM = 16


def main(gds, png):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = top.dbbox()
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
