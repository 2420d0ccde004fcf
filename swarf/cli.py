import argparse
import sys
from pathlib import Path

ROOT = Path.cwd()


def build_command(args):
    from swarf import cell as cells
    from swarf.build import build_cells
    from swarf.generator import BuildError

    names = cells.listed(ROOT / "cells") if args.cell == "all" else [args.cell]
    if not names:
        raise BuildError(f"no cell descriptions in {ROOT / 'cells'}")
    return build_cells(names, ROOT, keep_committed=args.keep_committed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swarf")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="generate a cell's layout and LEF")
    build.add_argument("cell", help="cell name, or all")
    build.add_argument(
        "--keep-committed", action="store_true",
        help="write the LEF under build/lef only, leaving lef/ as committed",
    )
    args = parser.parse_args(argv)

    from swarf.cell import CellError
    from swarf.generator import BuildError
    from swarf.lef import LefError
    try:
        return build_command(args)
    except (CellError, BuildError, LefError, ValueError) as error:
        print(f"swarf build: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
