"""Picture of a layout for the documents: klayout -zz -rd gds=GDS -rd png=PNG -rd size=WxH -r layout/picture.py"""
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# -rd puts these names into the script's globals
arguments = globals()
for name in ("gds", "png", "size"):
    if name not in arguments:
        sys.exit(f"picture.py: give -rd {name}=...")
if not os.path.isfile(gds):  # noqa: F821
    sys.exit(f"picture.py: no layout at {gds}")  # noqa: F821
width, height = (int(part) for part in size.split("x"))  # noqa: F821

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)  # noqa: F821
