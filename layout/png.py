#!/usr/bin/env python3
"""Driver layout picture"""

import argparse
import os
import sys

import klayout.lay as lay

# Layers shown, as (GDS layer, datatype), bottom first
SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (36, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"png: {arguments.gds} does not exist; run make layout first")

    print(f"png: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()

    # Show only the main layers
    found = view.begin_layers()
    while not found.at_end():
        props = found.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(found, props)
        found.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(arguments.width * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(arguments.png, arguments.width, height)
    print(f"png: wrote {arguments.png}, {arguments.width} x {height} pixels")


if __name__ == "__main__":
    main()
