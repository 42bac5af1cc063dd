"""Command line of aardvark-sizer."""

import argparse
import sys
from pathlib import Path

from . import netlists


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aardvark-sizer", description="Sizes the readout front end on SKY130.")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlists", help="render build/cells/*.spice from the templates and sizes/*.json")
    render.add_argument("--output", default="build/cells", help="folder of the rendered netlists")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    if arguments.command == "netlists":
        output = Path(arguments.output)
        if not output.is_absolute():
            output = root / output
        try:
            written = netlists.render_all(root, output)
        except netlists.SizesError as error:
            print(f"aardvark-sizer: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
