#!/usr/bin/env python3
# $PYTHON_EXE layout/plot.py build/gds/dac_core.gds doc/dac_core_layout.png
"""Picture of the drawn dac_core, one colour a layer."""

import sys

import klayout.lay as lay

# (layer, datatype, fill colour, dither pattern); later entries draw on top
LAYERS = [
    (64, 20, 0x9ec9a0, 1, "nwell"),
    (65, 20, 0x2e8b57, 0, "diff"),
    (65, 44, 0x6b8e23, 0, "tap"),
    (66, 20, 0xd62728, 0, "poly"),
    (67, 20, 0x8c564b, 2, "li1"),
    (68, 20, 0x1f77b4, 2, "met1"),
    (69, 20, 0xe377c2, 2, "met2"),
    (70, 20, 0x17becf, 3, "met3"),
    (89, 44, 0xffbf00, 5, "capm"),
    (71, 20, 0x7f3fbf, 3, "met4"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1400)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
