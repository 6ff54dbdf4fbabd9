#!/usr/bin/env python3
# ==============================================================================
# layout_png.py : renders a GDS cell to a PNG with the kit's colours
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers shown; implants, text and the rest stay hidden
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    cell = view.active_cellview().cell
    box = cell.dbbox()
    if args.box:
        box = box.__class__(*args.box)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width()) or 1
    view.save_image(args.png, args.width, height)
    if not os.path.getsize(args.png):
        sys.exit(f"no image written to {args.png}")


if __name__ == "__main__":
    main()
