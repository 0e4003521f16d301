"""Picture of the drawn transconductor: python3 layout/transconductor_plot.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT = 1000
MARGIN = 0.04

# layer, datatype, colour, name; drawn in this order
LAYERS = [
    (64, 20, 0xC8B400, "nwell"),
    (65, 20, 0x00A000, "diff"),
    (65, 44, 0x006000, "tap"),
    (66, 20, 0xD00000, "poly"),
    (67, 20, 0x8040C0, "li1"),
    (68, 20, 0x0060FF, "met1"),
    (69, 20, 0xFF40C0, "met2"),
    (70, 20, 0x00B0B0, "met3"),
    (89, 44, 0x804000, "capm"),
    (71, 20, 0xFF8000, "met4"),
]


def main(gds, png):
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    extent = view.cellview(index).layout().top_cell().dbbox()
    extent = extent.enlarged(MARGIN * extent.width(), MARGIN * extent.height())
    width = round(HEIGHT * extent.width() / extent.height())
    view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, extent, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: transconductor_plot.py GDS PNG")
    main(*sys.argv[1:])
