import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# marker layers of the PCells only clutter the picture
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0), (8, 2), (10, 2), (30, 2), (5, 2), (31, 2)}


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(db.DVector(1.0, 1.0))
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
