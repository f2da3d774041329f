# -----------------------------------------------------------------------------
# layout_png.py  PNG of a drawn cell's GDS, KLayout
# -----------------------------------------------------------------------------
import os
import sys

import pya

if len(sys.argv) < 3:
    sys.exit("usage: $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH]")
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
if not os.path.isfile(gds):
    sys.exit(f"layout_png.py: {gds} is missing (run make layout)")
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(lyp):
    sys.exit(f"layout_png.py: the kit's layer properties {lyp} are missing")

# view of the top cell, every level, in the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# height follows the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"layout_png.py: {gds} has an empty top cell")
height = max(120, int(width * box.height() / box.width()) + 40)
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
