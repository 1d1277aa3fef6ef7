#!/usr/bin/env python3
# Layout plot

import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 480
LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    # load the cell with the kit's colours
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    else:
        print(f"plot_layout: no layer colours at {LAYERS}, using defaults")
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um into {WIDTH} x {height} px")
    view.save_image(args.png, WIDTH, height)
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
