# =============================================================================
# render.py : PNG picture of a GDS layout
# =============================================================================

import os
import sys

import klayout.lay as lay

WIDTH = 900

if len(sys.argv) != 3:
    sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"render.py: no layout {source}")

# view of the whole hierarchy in the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
colours = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.max_hier()

# The boundary layer hides the drawing, so only drawn and pin layers stay on.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source_datatype in (0, 2)
    view.set_layer_properties(layers, node)
    layers.next()

# frame of the top cell with a margin of 2%
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
height = max(1, round(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box)
os.makedirs(os.path.dirname(os.path.abspath(picture)), exist_ok=True)
view.save_image(picture, WIDTH, height)
