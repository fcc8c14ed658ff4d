#!/usr/bin/env python3
# ============================================================================
# layout_png.py   renders a cell's GDS into a document picture
# ============================================================================
#
# Writes doc/CELL_layout.png from build/gds/CELL.gds with the kit's layer
# colours. The picture is a generated file; rerun `make layout-png` after a
# layout change.

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py CELL")
    cell = sys.argv[1]
    gds = os.path.join("build", "gds", cell + ".gds")
    png = os.path.join("doc", cell + "_layout.png")
    if not os.path.isfile(gds):
        sys.exit("layout_png.py: no layout " + gds)

    # Kit layer colours
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit("layout_png.py: no layer properties " + properties)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)

    # Top cell, every level shown
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    if top is None or top.name != cell:
        sys.exit("layout_png.py: top cell of " + gds + " is not " + cell)
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    os.makedirs("doc", exist_ok=True)
    view.save_image(png, WIDTH, height)
    print("wrote " + png)


if __name__ == "__main__":
    main()
