"""Render the core's GDS to a PNG.

Run from the project root after `make layout`:
    $PYTHON_EXE doc/plot_layout.py build/layout/core.gds doc/core_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#4060ff", 2),   # nwell
    ((65, 20), "#30a030", 1),   # diff
    ((66, 20), "#d03030", 1),   # poly
    ((67, 20), "#a050c0", 1),   # li
    ((68, 20), "#2080d0", 1),   # met1
    ((69, 20), "#d09020", 1),   # met2
    ((70, 20), "#20a0a0", 1),   # met3
    ((89, 44), "#808080", 3),   # capm
    ((71, 20), "#c04080", 1),   # met4
]


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
