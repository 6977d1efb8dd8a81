"""Picture of the drawn core for the design notes: python3 doc/plot_layout.py GDS PNG"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour; drawn bottom up
LAYERS = [
    (64, 20, "nwell", 0x8080ff),
    (65, 20, "diff", 0x00cc66),
    (66, 20, "poly", 0xff2020),
    (67, 20, "li1", 0xb080ff),
    (68, 20, "met1", 0x3060ff),
    (69, 20, "met2", 0xff60c0),
    (70, 20, "met3", 0x40d0d0),
    (71, 20, "met4", 0xd0b000),
    (89, 44, "capm", 0x808080),
]


def main(gds, png):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer < 70 else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = 900
    width = int(height * box.width() / box.height())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
