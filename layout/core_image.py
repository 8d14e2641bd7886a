"""Draws build/layout/core.gds into a PNG with the kit's layer colours.

Run with the Python that carries the klayout module:
    $PYTHON_EXE layout/core_image.py build/layout/core.gds doc/core_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 840


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_image.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
