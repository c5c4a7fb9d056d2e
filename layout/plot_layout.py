#!/usr/bin/env python3
"""Layout picture of a drawn cell for the datasheet."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=900, help="picture height in pixels")
    arguments = parser.parse_args()

    # Read the layout and show every level of the hierarchy
    print(f"plot_layout: reading {arguments.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, 0)
    view.max_hier()

    # Hide the implant, well and marker layers, which only cover the devices
    layout = view.cellview(0).layout()
    shown = {(64, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (65, 20)}
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in shown

    # Keep the cell's aspect ratio
    box = layout.top_cell().dbbox()
    width = int(arguments.size * box.width() / box.height())
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    view.save_image(arguments.png, width, arguments.size)
    print(f"plot_layout: wrote {arguments.png} ({width} x {arguments.size})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
