#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  Picture of a drawn block for the datasheet
# ----------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PIXELS]

Run with a Python that has the klayout module ($PYTHON_EXE).
"""
import os
import pathlib
import sys

import klayout.lay as lay

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Activ, GatPoly, Metal1 to Metal4, MIM and TopMetal1
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0)}


def main(source, target, width=1600):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(200, round(width * box.height() / box.width() * 1.1))
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), *map(int, sys.argv[3:]))
