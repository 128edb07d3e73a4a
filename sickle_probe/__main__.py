import argparse
import sys
from pathlib import Path

from . import library
from .blocks import BLOCKS
from .geometry import LayoutError
from .magic import MagicError, write_views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sickle-probe")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("layout", help="draw cells and write .mag and .gds with Magic")
    build.add_argument("cells", nargs="*", help="default: every cell of the library and every block")
    build.add_argument("--build", default="build", type=Path)
    commands.add_parser("cells", help="list the library's cells and blocks")
    args = parser.parse_args(argv)

    if args.command == "cells":
        print("\n".join([*library.CELLS, *BLOCKS]))
        return 0

    try:
        for name in args.cells or [*library.CELLS, *BLOCKS]:
            layout = BLOCKS[name](name) if name in BLOCKS else library.draw(name)
            targets = write_views(layout, args.build)
            print(f"{name}: {targets['.gds']}")
    except (KeyError, LayoutError, MagicError) as error:
        print(f"sickle-probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
