# -----------------------------------------------------------------------------
# plot.py   PNG of the drawn amplifier with the kit's layer colours
# -----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=420):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"plot: {png} {width} x {height}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
