#!/usr/bin/env python3
"""Draws a GDS with the PDK's KLayout layer colours into a PNG."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# layers shown, lowest first; the rest stay hidden to keep the picture readable
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    size = Path(args.png).stat().st_size
    print(f"{args.png}: {args.width} x {height}, {size // 1024} kB")
    return 0 if size < 200 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main())
