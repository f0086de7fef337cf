# layout_png.py: a small PNG of a drawn cell, for the docs.
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/bank.gds -rd png=doc/bank-layout.png
# (`make doc/bank-layout.png`). Layers and colours from the kit's KLayout
# layer properties; fill and wells hidden so that the devices and wiring show.
import os
import pya

gds = globals().get("gds", "build/layout/bank.gds")
png = globals().get("png", "doc/bank-layout.png")
width = int(globals().get("width", "1400"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.bbox()
height = max(200, int(width * bbox.height() / max(1, bbox.width())) + 40)
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
