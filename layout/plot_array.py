#!/usr/bin/env python3
"""Render a drawn GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 480, 510)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_array.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
