"""Layout plots of the drawn blocks, from their GDS, through KLayout."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=800):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no layout {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"layout_png: no layer properties {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    top = view.active_cellview().cell
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"layout_png: {gds} is empty")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    width, height = render(args.gds, args.png, args.width)
    print(f"{args.png}: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
