#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, colour) drawn from the bottom up
LAYERS = [
    (64, 20, 0xc8e6c9, "nwell"),
    (65, 20, 0x66bb6a, "diff"),
    (66, 20, 0xe53935, "poly"),
    (66, 13, 0x8e24aa, "poly resistor"),
    (67, 20, 0x8d6e63, "li1"),
    (68, 20, 0x1e88e5, "met1"),
    (69, 20, 0xec407a, "met2"),
    (70, 20, 0x26c6da, "met3"),
    (89, 44, 0xffb300, "capm"),
    (71, 20, 0x5c6bc0, "met4"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 1200, 620)


if __name__ == "__main__":
    main()
