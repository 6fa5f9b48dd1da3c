"""Draws a GDS as a PNG for the documents: python layout/plot.py GDS PNG (needs KLayout's Python module)."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour; drawn bottom up
LAYERS = [
    (65, 20, "diff", 0x00cc66),
    (65, 44, "tap", 0x009944),
    (66, 20, "poly", 0xff3333),
    (67, 20, "li", 0xcc66ff),
    (68, 20, "met1", 0x3366ff),
    (69, 20, "met2", 0xff66cc),
    (70, 20, "met3", 0x66ccff),
    (89, 44, "capm", 0xffcc00),
    (71, 20, "met4", 0xcc9966),
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    for layer, datatype, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
