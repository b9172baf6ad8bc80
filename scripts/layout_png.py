"""Layout plots of the drawn blocks, from their GDS, through KLayout."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


# caption band above the layout, in pixels
CAPTION = 30


def render(gds, png, width=800, title=None, levels=None):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no layout {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"layout_png: no layer properties {layers}")

    view = lay.LayoutView(title is not None)
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    if levels is not None:
        view.max_hier_levels = levels
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    cellview = view.active_cellview()
    top = cellview.cell
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"layout_png: {gds} is empty")
    shown = db.DBox(box)

    # the layout's own labels go, so that the caption is the only text shown
    if title is not None:
        layout = cellview.layout()
        for cell in layout.each_cell():
            for layer in layout.layer_indexes():
                shapes = cell.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
        band = CAPTION * box.width() / width
        caption = db.DText(title, db.DTrans(db.DVector(box.left, box.top + band / 3)))
        top.shapes(layout.layer(db.LayerInfo(235, 4))).insert(caption)
        view.add_missing_layers()
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#000000")
        shown = db.DBox(box.left, box.bottom, box.right, box.top + band)

    view.zoom_box(shown)
    height = max(1, round(width * shown.height() / shown.width()))
    view.save_image(png, width, height)
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--title", help="caption above the layout, such as the run that made it")
    parser.add_argument("--levels", type=int, help="hierarchy levels shown, all by default")
    args = parser.parse_args(argv)
    width, height = render(args.gds, args.png, args.width, args.title, args.levels)
    print(f"{args.png}: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
