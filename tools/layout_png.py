#!/usr/bin/env python3
"""Writes a PNG of a built GDS with the kit's KLayout layer colours, in batch."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set; the kit's layer properties are needed")
    properties = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"no layer properties at {properties}")
    if not args.gds.is_file():
        sys.exit(f"no GDS at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(args.png), args.width, args.height)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        sys.exit(f"KLayout wrote no image to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
