# ----------------------------------------------------------------------
# plot.py    picture of a drawn cell
# ----------------------------------------------------------------------

import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_core.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 1000                # pixels along the longer side

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
if box.width() >= box.height():
    width, height = SIZE, int(SIZE * box.height() / box.width())
else:
    width, height = int(SIZE * box.width() / box.height()), SIZE
view.save_image_with_options(PNG, width, height, 0, 0, 0, box.enlarged(2, 2), False)
print(f"{PNG}: {width} x {height} px")
