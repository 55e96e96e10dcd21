#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    PNG picture of a GDS layout
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="PNG picture of a GDS layout")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # labels and pin boxes only clutter a picture of this size
    for layer in view.each_layer():
        if layer.source_datatype in (5, 16) or layer.source_layer in (81, 235):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {args.width} x {height} px, {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
