"""A picture of the drawn INT1 for the docs: the GDS drawn with KLayout's layer colours.

Usage: $PYTHON_EXE layout/layout_png.py build/gds/muntjac_int1.gds doc/layout.png
"""
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 640
# metals, MIM, active and poly, so that rows, channels and the capacitor arrays read apart
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
