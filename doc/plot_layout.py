#!/usr/bin/env python3
# ----------------------------------------------------------------
# plot_layout.py    picture of the drawn pixel
# ----------------------------------------------------------------
"""plot_layout.py LAYOUT.gds OUT.png: draws the layout with the kit's layer
colours, for the datasheet. Needs the klayout module."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), argv[2]
    if not gds.is_file():
        print(f"plot_layout: no layout at {gds}", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
