# ------------------------------------------------------------------------------
# plot_layout.py   PNG picture of the drawn loop filter
# ------------------------------------------------------------------------------
# The PNG is generated, from the GDS that layout/hazlo_loop_filter.tcl writes:
#   $PYTHON_EXE layout/plot_layout.py build/layout/hazlo_loop_filter.gds doc/layout_loop_filter.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000

# GDS layer, colour and fill of each layer shown, bottom to top
LAYERS = [
    ((64, 18), 0xf6b26b, 0x40),  # deep nwell
    ((64, 20), 0x9fc5e8, 0x40),  # nwell
    ((65, 20), 0x38761d, 0x80),  # diffusion
    ((66, 20), 0xcc0000, 0x80),  # poly
    ((67, 20), 0x674ea7, 0x40),  # li
    ((68, 20), 0x3d85c6, 0x60),  # metal1
    ((69, 20), 0xe69138, 0x60),  # metal2
    ((70, 20), 0x6aa84f, 0x40),  # metal3
    ((89, 44), 0x000000, 0x40),  # capm
    ((71, 20), 0xa64d79, 0x30),  # metal4
    ((72, 20), 0x999999, 0x30),  # metal5
]


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source, True)
    layout = view.cellview(0).layout()
    for (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if alpha > 0x50 else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
