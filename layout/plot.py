"""Draws doc/ota_layout.png from build/layout/ota.gds (written by layout/ota.tcl): `make layout-plot`.

Rendered by KLayout's own layout view (the klayout module of $PYTHON_EXE) with the kit's
layer colours (sky130A.lyp under $PDK_ROOT), every hierarchy level shown, no grid. The PNG
carries a text chunk that says so.
Usage: $PYTHON_EXE layout/plot.py build/layout/ota.gds doc/ota_layout.png
"""
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

SIZE = 900  # pixels across and up

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, SIZE, SIZE, 2, 0, 0.0, db.DBox(), False)

# a tEXt chunk after the header: what made the picture
note = b"Description\0OTA layout: build/layout/ota.gds from layout/ota.tcl, drawn by layout/plot.py (make layout-plot) with KLayout"
data = open(png, "rb").read()
head = 8 + 8 + 13 + 4  # signature, then the IHDR chunk
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
open(png, "wb").write(data[:head] + chunk + data[head:])
