"""Generates doc/delay_line.png, a plan view of the drawn delay line, from build/layout/delay_line.gds."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers, drawn from the bottom up
LAYERS = [
    ("64/20", "#c8e6c9", "nwell"),
    ("65/20", "#4caf50", "diff"),
    ("65/44", "#2e7d32", "tap"),
    ("66/20", "#e53935", "poly"),
    ("67/20", "#9c27b0", "li1"),
    ("68/20", "#1e88e5", "met1"),
    ("69/20", "#f9a825", "met2"),
    ("70/20", "#00acc1", "met3"),
    ("71/20", "#6d4c41", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="delay_line")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="window in um")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.max_hier()
    view.clear_layers()
    for source, colour, name in LAYERS:
        layer = lay.LayerProperties()
        layer.source = source
        layer.fill_color = int(colour[1:], 16)
        layer.frame_color = int(colour[1:], 16)
        layer.dither_pattern = 0
        layer.name = name
        view.insert_layer(view.end_layers(), layer)
    box = db.DBox(*args.box) if args.box else layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
