#!/usr/bin/env python3
"""Draws a GDS as a PNG with the kit's layer colours: layout_png.py LAYOUT.gds IMAGE.png [WIDTH]"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png [WIDTH]")
    layout, image = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800

    view = lay.LayoutView()
    view.load_layout(layout, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # the labels of hundreds of tiled cells would hide the drawing
    if view.active_cellview().cell.child_cells() > 0:
        view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(image, width, height)


if __name__ == "__main__":
    main()
