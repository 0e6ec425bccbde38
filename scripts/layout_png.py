import sys

import klayout.db as db
import klayout.lay as lay

gds, png, properties = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = 1200
height = max(120, round(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
