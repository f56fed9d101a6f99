#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_layout.py  Renders a GDS to PNG with KLayout
# ----------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds PICTURE.png (run with KLayout's Python)."""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 760


def main(layout, picture):
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:])
