#!/usr/bin/env python3
"""Render the drawn core's GDS to a small PNG for the docs (the kit's KLayout layer colours).

Usage: layout_png.py CORE.gds OUT.png   (make layout-png)
Shows the drawing layers from diffusion to met4, and MIM; text and pins off.
"""
import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20)}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CORE.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing (make gds)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main(sys.argv)
