# PNG of a drawn block from its GDS, in the kit's layer colours
import os
import pya

WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
view.save_image(out, WIDTH, max(200, min(height, 1600)))
