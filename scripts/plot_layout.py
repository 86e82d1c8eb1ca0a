#!/usr/bin/env python3
"""Layout plot of a drawn block"""
import argparse
import os
import sys

import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
HIDDEN = {(63, 0), (51, 0), (52, 0)}
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "poiram_ramp.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "ramp_core_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    # check the inputs
    for path, what in ((args.gds, "layout (make layout)"), (LAYERS, "kit layer properties")):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: no {what} at {path}")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide the PCells' annotation text and thermal markers
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write the image at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"plot_layout: wrote {os.path.relpath(args.out, ROOT)} ({os.path.getsize(args.out) // 1024} kB)")


if __name__ == "__main__":
    main()
