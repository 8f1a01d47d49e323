"""Writes a PNG picture of a GDS layout with the kit's layer colours (make layout-png)."""

import sys

import klayout.lay as lay

LAYER_PROPERTIES = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, pdk_root, size=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(pdk_root + LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: snapshot.py LAYOUT.gds PICTURE.png PDK_ROOT")
    main(*sys.argv[1:])
