"""Render a drawn bank to a small PNG."""

import os
import sys

import klayout.lay as lay

LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot: {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py BANK.gds BANK.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(argument) for argument in sys.argv[3:]))
