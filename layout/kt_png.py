"""kt layout picture: a drawn block's GDS as a PNG, in the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# read the GDS and the PNG path: python layout/kt_png.py GDS PNG ($PYTHON_EXE has klayout)
if len(sys.argv) != 3:
    sys.exit("usage: kt_png.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"kt_png: {gds} not found (run make layout first)")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
# caption under the cell: what the picture is and which run made it
cv = view.cellview(0)
bb = cv.layout().top_cell().dbbox()
ann = lay.Annotation()
ann.p1 = db.DPoint(bb.left, bb.bottom - 0.06 * bb.height())
ann.p2 = db.DPoint(bb.right, bb.bottom - 0.06 * bb.height())
ann.style = lay.Annotation.StyleLine
ann.fmt = f"{cv.layout().top_cell().name} as drawn, {bb.width():.0f} x {bb.height():.0f} um (make layout-png)"
ann.fmt_x = ""
ann.fmt_y = ""
view.insert_annotation(ann)
view.zoom_box(bb.enlarged(0.05 * bb.width(), 0.1 * bb.height()))
# 900 x 900 pixels keeps the file small (well under 300 kB) and the devices legible
view.save_image(png, 900, 900)
size = os.path.getsize(png)
print(f"kt_png: wrote {png} ({size // 1024} kB) from {gds}")
if size > 300 * 1024:
    sys.exit(f"kt_png: {png} is {size // 1024} kB, over 300 kB")
