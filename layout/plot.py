"""Draws a small PNG of a built layout with the kit's layer colours.

python3 layout/plot.py build/layout/kanrex_rect.gds doc/plots/kanrex_rect_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
