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


def flips_command(args):
    from swarf import cell as cells
    from swarf.flips import run_flips

    names = args.cells.split(",") if args.cells else cells.listed(ROOT / "cells")
    return run_flips(names, ROOT, run_dir=args.run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swarf")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="generate a cell's layout and LEF")
    build.add_argument("cell", help="cell name, or all")
    build.add_argument(
        "--keep-committed", action="store_true",
        help="write the LEF under build/lef only, leaving lef/ as committed",
    )
    qa = commands.add_parser("qa", help="quality checks beside signoff")
    checks = qa.add_subparsers(dest="check", required=True)
    flips = checks.add_parser("flips", help="the kit DRC on abutment arrays in R0, MX, MY and R180")
    flips.add_argument("--cells", help="comma-separated cell names (default: every cell in cells/)")
    flips.add_argument("--run-dir", type=Path, help="folder for the array GDS and the DRC run (default: build/flips)")
    args = parser.parse_args(argv)

    if args.command == "qa":
        return flips_command(args)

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
