#!/usr/bin/env python3
"""Port labels and outline of drawn blocks, as a Tcl file for the top's layout script."""

import argparse
import sys

import klayout.db as db

# GDS label and drawing layers of the kit's metals
LABELS = {(67, 5): "locali", (68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3",
          (71, 5): "metal4", (72, 5): "metal5"}
DRAWING = {"locali": (67, 20), "metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20),
           "metal4": (71, 20), "metal5": (72, 20)}


def um(value):
    return f"{value / 1000:.3f}"


def block_pins(path):
    """Outline, and each label with the extent of the metal shape under it."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    lines = []
    box = top.bbox()
    lines.append(f"dict set pins {top.name} outline {{{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}}}")
    for (layer, datatype), name in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        drawing = layout.find_layer(*DRAWING[name])
        metal = db.Region(top.begin_shapes_rec(drawing)).merged() if drawing is not None else db.Region()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            under = [polygon.bbox() for polygon in metal.interacting(db.Region(point)).each()]
            extent = under[0] if under else point
            lines.append(f"dict set pins {top.name} {text.string} {{{name} {um(text.x)} {um(text.y)} "
                         f"{um(extent.left)} {um(extent.bottom)} {um(extent.right)} {um(extent.top)}}}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    lines = ["# Port labels of the drawn blocks: written by layout/pins.py, not by hand"]
    for path in arguments.gds:
        lines.extend(block_pins(path))
        print(f"pins: read {path}")
    with open(arguments.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
