"""PNG of the routed hc_logic: klayout -zz -r flow/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]"""
import os

import klayout.lay as lay

gds = globals().get("gds", "build/flow/results/ihp-sg13g2/hc_logic/base/6_final.gds")
png = globals().get("png", "doc/hc_logic_layout.png")
width = int(globals().get("width", "600"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(gds):
    raise RuntimeError(f"no GDS at {gds}")
view = lay.LayoutView()
view.load_layout(gds)
if not os.path.isfile(lyp):
    raise RuntimeError(f"no layer properties at {lyp}")
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
