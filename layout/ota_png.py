# ------------------------------------------------------------------
# ota_png.py   small picture of the drawn OTA for the docs
# ------------------------------------------------------------------

import os
import pya

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "gds", "ota.gds")
PNG = os.path.join(ROOT, "doc", "ota_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 900)
print("wrote %s from %s" % (PNG, GDS))
