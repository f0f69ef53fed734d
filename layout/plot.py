# PNG of a drawn cell with the kit's layer colours
import os

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(input, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = min(1200, max(200, int(round(WIDTH * box.height() / box.width()))))
view.save_image_with_options(output, WIDTH, height, 0, 0, 0, db.DBox(), False)
