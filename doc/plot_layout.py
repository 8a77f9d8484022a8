#!/usr/bin/env python3
"""Draws doc/layout_BLOCK.png of every drawn block and of the top cell from the GDS that
`make layout` writes.

Run it with the Python that carries the klayout module: `$PYTHON_EXE doc/plot_layout.py`.
"""
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["secaf_biquad1", "secaf_biquad2", "secaf_buffer", "secaf_bias", "secaf"]
# the longer side of the picture, in pixels
SIZE = 1200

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


def draw(cell):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"plot_layout: {gds.relative_to(ROOT)} is missing; run make layout first")
    png = ROOT / "doc" / f"layout_{cell.removeprefix('secaf_')}.png"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot_layout: {gds.relative_to(ROOT)} holds no cell {cell}")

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
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(str(png), round(box.width() * scale) + 40, round(box.height() * scale) + 40)
    print(f"wrote {png.relative_to(ROOT)}")


def main():
    for cell in CELLS:
        draw(cell)


if __name__ == "__main__":
    main()
