#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_picture.py
# Renders one cell's GDS to PNG in kit colours
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LONGEST_SIDE_PX = 1600
MOST_PX_PER_UM = 200
MARGIN_UM = 0.3


class PictureError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, KIT_LAYERS)
    if not os.path.isfile(path):
        raise PictureError(f"{path} does not exist")
    return path


def frame(top):
    """Every shape of the cell, with a margin."""
    box = top.dbbox()
    if box.empty():
        raise PictureError(f"cell {top.name} has no shape")
    return box.enlarged(MARGIN_UM, MARGIN_UM)


def render(gds, png, layers):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, not one")
    box = frame(tops[0])

    # Scale
    scale = min(MOST_PX_PER_UM, LONGEST_SIDE_PX / max(box.width(), box.height()))
    width, height = round(box.width() * scale), round(box.height() * scale)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    partial = png + ".part"
    view.save_image_with_options(partial, width, height, 1, 1, 0, box, False)
    os.replace(partial, png)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Renders one cell's GDS to PNG in the kit's colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args()
    try:
        width, height = render(arguments.gds, arguments.png, arguments.layers or kit_layers())
    except (PictureError, RuntimeError) as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    print(f"layout_picture: {arguments.png} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
