#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    Picture of the drawn PTAT core
# ----------------------------------------------------------------------------
"""Renders build/layout/ptat_core.gds to doc/ptat_core_layout.png.

Uses the kit's KLayout layer colours. Usage: plot_layout.py [GDS] [PNG] [PIXELS]
"""

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds="build/layout/ptat_core.gds", png="doc/ptat_core_layout.png", pixels="1200"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(KIT)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    width = int(pixels)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
