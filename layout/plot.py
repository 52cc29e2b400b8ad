"""Draws docs/ota_layout.png from build/layout/ota.gds (written by layout/ota.tcl).

Rendered by KLayout's own layout view (the klayout module of $PYTHON_EXE) with the kit's
layer colours (sky130A.lyp under $PDK_ROOT), every hierarchy level shown, no grid.
Usage: $PYTHON_EXE layout/plot.py build/layout/ota.gds docs/ota_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
# 1000 pixels across, oversampled twice; the kit's hatched fills keep the file small
view.save_image_with_options(png, 1000, 1000, 2, 0, 0.0, db.DBox(), False)
