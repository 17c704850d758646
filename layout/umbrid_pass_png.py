#!/usr/bin/env python3
"""Plot of the drawn pass array for the block note."""

import os
import sys

import klayout.lay as lay

WIDTH = 800
HIDDEN = ("areaid", "hvi", "hvtp", "npc", "nsdm", "psdm", "pwell", "text", "label", "pin", "boundary")


def main():
    gds, png = sys.argv[1:3]
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    for layer in view.each_layer():
        if any(word in layer.name.lower() for word in HIDDEN):
            layer.visible = False

    layout = view.cellview(0).layout()
    box = layout.top_cell().bbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.to_dtype(layout.dbu))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
