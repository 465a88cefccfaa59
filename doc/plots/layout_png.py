# ==========================================================================
# layout_png.py   Layout pictures for the datasheet
# ==========================================================================
# klayout -zz -rd gds=build/layout/mixer.gds -rd png=doc/plots/layout_mixer.png -r doc/plots/layout_png.py

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")
WIDTH_PX = 800

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.isfile(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
view.save_image(png, WIDTH_PX, min(height_px, 1600))
