"""Integrator layout picture"""

import os
import sys

import klayout.lay as lay


def main(gds, png):
    print(f"plot: drawing {gds} into {png}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    width = 1400
    view.save_image(png, width, max(200, int(width * box.height() / box.width()) + 40))


if __name__ == "__main__":
    main(*sys.argv[1:3])
