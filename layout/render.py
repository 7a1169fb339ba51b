# =============================================================================
# render.py : layout picture of a drawn block, with KLayout
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

# usage
if len(sys.argv) not in (4, 5):
    sys.exit("usage: render.py GDS CELL PNG [WIDTH]")
gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) == 5 else 800

# layout and the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

layout = view.cellview(index).layout()
top = layout.cell(cell)
if top is None:
    sys.exit("render.py: no cell %s in %s" % (cell, gds))
view.cellview(index).cell = top
view.max_hier()
view.zoom_fit()

# picture, height from the cell's aspect ratio
box = top.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
