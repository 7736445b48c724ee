"""Draws a GDS file's top cell to a PNG with the kit's KLayout layer colours.

Usage: $PYTHON_EXE tools/layout_png.py LAYOUT.gds PICTURE.png WIDTH [X1 Y1 X2 Y2]

The whole top cell, or the window X1 Y1 X2 Y2 in um; the height follows the aspect ratio.
Run by `make layout-png` for the pictures of the multiplier in doc/.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 8):
        sys.exit(__doc__)
    gds, png, width = argv[1], argv[2], int(argv[3])
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        sys.exit(f"layout_png: no layer properties at {layers}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    if len(argv) == 8:
        box = db.DBox(*map(float, argv[4:8]))
    else:
        box = view.cellview(0).cell.dbbox()
        box = box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
