#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py          Picture of a drawn cell for the docs
# ----------------------------------------------------------------------------
# Writes doc/dda_layout.png from build/gds/dda.gds by default.

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/dda.gds"))
    parser.add_argument("-o", "--output", default=str(ROOT / "doc/dda_layout.png"))
    parser.add_argument("--width", type=int, default=640, help="pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"layout_png: error: {args.gds}: no such GDS file (run make layout)", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if COLOURS.is_file():
        view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # height from the cell's aspect, so the picture has no margins to speak of
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)
    print(f"layout_png: wrote {args.output}, {args.width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
