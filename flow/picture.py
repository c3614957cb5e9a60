"""Picture of the routed lpw_control for the documents (doc/lpw_control_layout.png)."""
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "lpw_control", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "lpw_control_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"picture.py: no routed layout at {GDS}, run make flow first")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 400)
