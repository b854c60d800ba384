#!/usr/bin/env python3
"""Generates doc/core_layout.png, the picture of the core's layout, from build/gds/core.gds
(built by `make layout`), with klayout's LayoutView: wells, diffusion, poly, the resistors'
bodies, li1, met1 to met4 and the MIM plates, each in a colour of its own, with labels.

    $PYTHON_EXE layout/plot.py [build/gds/core.gds] [doc/core_layout.png]
"""

import sys

import klayout.lay as lay

# (layer, datatype, name, colour, dither pattern): drawn bottom first
SHOWN = [
    (64, 20, "nwell", 0x9fc59f, 5), (65, 20, "diff", 0x3c9c3c, 1), (65, 44, "tap", 0x6fbf6f, 1),
    (66, 20, "poly", 0xd03030, 0), (66, 13, "poly resistor body", 0xffa040, 0),
    (67, 20, "li1", 0xa080e0, 5), (68, 20, "met1", 0x4060ff, 5), (69, 20, "met2", 0xd050d0, 9),
    (70, 20, "met3", 0x30c0c0, 9), (89, 44, "capm", 0xf0e040, 5), (71, 20, "met4", 0xc08040, 13),
    (70, 5, "met3 label", 0x000000, 0),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1600, 1000)


if __name__ == "__main__":
    main()
