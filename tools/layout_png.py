#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py        Picture of a drawn cell, rendered with KLayout
# ----------------------------------------------------------------------------
"""Render a GDS cell to PNG with the klayout module of $PYTHON_EXE.

    $PYTHON_EXE tools/layout_png.py build/bank/bank.gds bank doc/plots/bank_layout.png

Draws the layers that tell the floor plan (diffusion, poly, the resistor
implant, metal1 to metal5 and the MIM plate) in fixed colours, with every
level of the hierarchy shown; it prints the cell's size.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, name); drawn bottom first
LAYERS = [
    (65, 20, 0x2e8b57, "diffusion"),
    (66, 20, 0xd62728, "poly"),
    (86, 20, 0x8c564b, "resistor implant"),
    (68, 20, 0x1f77b4, "metal1"),
    (69, 20, 0xff7f0e, "metal2"),
    (70, 20, 0x9467bd, "metal3"),
    (89, 44, 0xe377c2, "MIM plate"),
    (71, 20, 0x17becf, "metal4"),
    (72, 20, 0x7f7f7f, "metal5"),
]


def render(gds, cell, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, max(height, 200))
    print(f"{png}: {cell} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    render(*sys.argv[1:])
