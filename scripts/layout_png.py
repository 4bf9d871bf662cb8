"""Draws a small PNG of a drawn cell's GDS for the documents.

Usage: layout_png.py CELL.gds OUT.png
Generated images in doc/img/ come from this script (`make layout-png`).
"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype, colour, stipple index
LAYERS = [
    (64, 20, 0x8090d0, 2),   # nwell
    (65, 20, 0x30b030, 0),   # diff
    (65, 44, 0x208020, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x909090, 5),   # li1
    (68, 20, 0x3070ff, 5),   # met1
    (69, 20, 0xe040e0, 5),   # met2
    (70, 20, 0x20c0c0, 5),   # met3
    (89, 44, 0xe09020, 9),   # capm
    (71, 20, 0xc0c020, 5),   # met4
    (72, 20, 0x00a000, 3),   # met5
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 640, 480)


if __name__ == "__main__":
    main()
