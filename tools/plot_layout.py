#!/usr/bin/env python3
# Layout plot

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480, help="image width in pixels")
    parser.add_argument("--layers", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    # load the cell with the kit's colours
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.layers):
        view.load_layer_props(args.layers)
    else:
        print(f"plot_layout: no layer colours at {args.layers}, using defaults")
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um into {args.width} x {height} px")
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
