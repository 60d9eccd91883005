"""Generates doc/ola_opamp_layout.png, a picture of the drawn op-amp, from its GDS."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype and colour, drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, 0x5e5e9e),
    ("diff", 65, 20, 0x30a030),
    ("tap", 65, 44, 0x207020),
    ("poly", 66, 20, 0xd03030),
    ("li1", 67, 20, 0xa060c0),
    ("met1", 68, 20, 0x4080ff),
    ("met2", 69, 20, 0xe0a020),
    ("met3", 70, 20, 0x40c0c0),
    ("capm", 89, 44, 0xff60a0),
    ("met4", 71, 20, 0xc0c040),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="region in um, the whole cell when left out")
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"{args.gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        if colour is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
