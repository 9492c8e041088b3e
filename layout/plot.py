"""Plot a drawn cell's GDS to a small PNG with the kit's KLayout layer colours.

    python3 layout/plot.py build/layout/CELL.gds doc/layout_CELL.png [width_px]

The image is at most width_px wide (default 1200) and at most 40 pixels a micrometre.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds, png, width=1200):
    layout = db.Layout()
    layout.read(gds)
    name = os.path.splitext(os.path.basename(gds))[0]
    top = layout.cell(name)
    if top is None or top.bbox().empty():
        raise SystemExit(f"{gds} has no cell {name} with shapes")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(name)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = min(width, max(300, int(40 * box.width())))
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, min(height, 2 * width))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1200)
