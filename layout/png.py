# ---------------------------------------------------------------------------
# png.py  small picture of a drawn block from its GDS
# ---------------------------------------------------------------------------
# klayout -zz -r layout/png.py -rd gds=build/layout/r2r_input.gds -rd png=doc/r2r_input_layout.png

import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
view.save_image(png, WIDTH, min(height, 1400))
