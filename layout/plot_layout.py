#!/usr/bin/env python3
# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds}: no such file")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_layout: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: {colours}: no such file")
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # Draw the picture
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
