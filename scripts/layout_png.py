# ============================================================================
# layout_png.py       Picture of a built layout for the documents
# ============================================================================
# Run inside KLayout:
#   klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=900]

import os
import sys

import pya

WIDTH = int(globals().get("width", 900))

# Layers shown, as GDS layer/datatype, bottom to top
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"]


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


gds, png = globals().get("gds"), globals().get("png")
if not gds or not png:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"no layout at {gds}")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(lyp):
    fail(f"no layer properties at {lyp}")

view = pya.LayoutView()
index = view.load_layout(gds, True)
top = view.cellview(index).layout().top_cell()
if top is None:
    fail(f"{gds} has no single top cell")
extent = top.dbbox()
view.load_layer_props(lyp)
view.max_hier()

# Drawing layers only, so labels and markers keep the picture readable
for layer in view.each_layer():
    layer.visible = layer.source.split("@")[0] in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
    fail(f"{gds} has nothing to draw")
margin = 0.02 * max(extent.width(), extent.height())
extent = extent.enlarged(margin, margin)
height = max(1, round(WIDTH * extent.height() / extent.width()))
view.zoom_box(extent)
view.save_image(png, WIDTH, height)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"no picture written to {png}")
print(f"layout_png: {png} ({WIDTH} x {height})")
