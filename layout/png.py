"""Render a built GDS to a small PNG with the kit's layer colours (KLayout's Python module).

Usage: python layout/png.py build/layout/ctle.gds doc/layout_ctle.png
The PNG in doc/ is a generated file: this script and `make layout-png` make it.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900  # pixels: small enough to commit, large enough to see the bank's array


def render(gds, png, width=WIDTH):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"{gds}: {len(top)} top cells, expected one")
    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = top[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2])
