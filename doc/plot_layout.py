#!/usr/bin/env python3
"""Draws doc/layout_biquad2.png from the GDS of secaf_biquad2 that `make layout` writes.

Run it with the Python that carries the klayout module: `$PYTHON_EXE doc/plot_layout.py`.
"""
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/secaf_biquad2.gds"
PNG = ROOT / "doc/layout_biquad2.png"
WIDTH = 1600

# layer, datatype, colour, dither pattern, bottom first
LAYERS = [
    ("nwell", 64, 20, 0x9a9a3c, 5),
    ("diffusion", 65, 20, 0x20a020, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("poly resistor", 66, 13, 0xff8000, 0),
    ("li", 67, 20, 0x8040c0, 5),
    ("metal1", 68, 20, 0x2060ff, 5),
    ("metal2", 69, 20, 0xd040d0, 9),
    ("metal3", 70, 20, 0x00b0b0, 9),
    ("mim", 89, 44, 0x806040, 5),
    ("metal4", 71, 20, 0x60a000, 13),
    ("metal5", 72, 20, 0xb08000, 13),
]
OUTLINE = (1000, 0)
PORTS = (1001, 0)


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()

    outline = layout.layer(*OUTLINE)
    top.shapes(outline).insert(top.bbox())

    # only the top cell's own labels are the ports
    ports = layout.layer(*PORTS)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            top.shapes(ports).insert(shape.text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.6")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-font", "1")
    number = view.show_layout(layout, False)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{number + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    for source, colour, width in ((OUTLINE, 0x000000, 2), (PORTS, 0x000000, 1)):
        node = lay.LayerProperties()
        node.source = f"{source[0]}/{source[1]}@{number + 1}"
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 1
        node.width = width
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(PNG), WIDTH, round(WIDTH * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main()
