# A picture of a GDS layout, for the README: klayout -zz -rd gds=GDS -rd png=PNG -r tools/layout_png.py
import os
import pya

gds = os.environ.get("gds") or globals().get("gds")
png = os.environ.get("png") or globals().get("png")
if not gds or not png:
    raise SystemExit("layout_png: give -rd gds=FILE -rd png=FILE")

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 1000)
print("layout_png: " + png)
