import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, cell, png, width, height):
    if not os.path.exists(gds):
        sys.exit(f"missing layout: {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(props):
        sys.exit(f"missing layer properties: {props}")
    view.load_layer_props(props)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=[1400, 1100])
    args = parser.parse_args()
    render(args.gds, args.cell, args.png, *args.size)


if __name__ == "__main__":
    main()
