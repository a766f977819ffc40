"""Draws a GDS top cell to a PNG with KLayout's layout view."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#c8c8ff", "nwell"),
    ((65, 20), "#40c040", "diff"),
    ((66, 20), "#e04040", "poly"),
    ((67, 20), "#a060e0", "li"),
    ((68, 20), "#4080ff", "met1"),
    ((69, 20), "#ff80c0", "met2"),
    ((70, 20), "#60d0d0", "met3"),
    ((89, 44), "#ffd040", "capm"),
    ((71, 20), "#ff9040", "met4"),
]


def main(gds, png, width, left=None, bottom=None, right=None, top=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if left is None:
        view.zoom_fit()
    else:
        view.zoom_box(db.DBox(left, bottom, right, top))
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    del layout


if __name__ == "__main__":
    if len(sys.argv) not in (4, 8):
        sys.exit("usage: layout_png.py GDS PNG WIDTH [LEFT BOTTOM RIGHT TOP]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), *map(float, sys.argv[4:]))
