"""Draw a GDS into a PNG with KLayout's renderer and the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=2400, help="image width in pixels")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                           "sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # frame the top cell with a small margin, keeping its aspect ratio
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * box.width()
    box = box.enlarged(margin, margin)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height}) from {args.gds}")


if __name__ == "__main__":
    main()
