#!/usr/bin/env python3
# ======================================================================
# plot.py  Renders the drawn array to a PNG
# ======================================================================
"""Write doc/figures/cdac_array.png from build/gds/cdac_array.gds.

Run with a Python that has the klayout module (``$PYTHON_EXE``), after
``make layout``.
"""

import argparse
from pathlib import Path

import klayout.lay as lay

# ----------------------------------------------------------------------
# Layers shown, bottom to top: (layer, datatype, colour, name)
# ----------------------------------------------------------------------

LAYERS = [
    (68, 20, 0x3050c0, "met1"),
    (69, 20, 0x30a0a0, "met2"),
    (70, 20, 0xc08030, "met3"),
    (89, 44, 0xd04040, "capm"),
    (71, 20, 0x40a040, "met4"),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)

    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds/cdac_array.gds"))
    parser.add_argument("--output", type=Path, default=Path("doc/figures/cdac_array.png"))
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=540)
    arguments = parser.parse_args()
    render(arguments.gds, arguments.output, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
