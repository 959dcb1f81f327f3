"""PNG of the hc_core layout: klayout -zz -r layout/hc_core_png.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]"""
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/hc_core.gds")
png = globals().get("png", "doc/hc_core_layout.png")
width = int(globals().get("width", "1200"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
