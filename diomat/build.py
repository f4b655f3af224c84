"""Layout build"""

import argparse
import sys
import time
from pathlib import Path

from diomat import cli, sizes
from diomat.cli import FlowError
from diomat.magic import build, require
from diomat.primitives.unit_cell import cell_name, unit_cell

ROOT = Path(__file__).resolve().parent.parent


def layouts() -> dict:
    """Every layout that the project draws, by cell name."""
    return {cell_name(kind): (lambda kind=kind: unit_cell(kind)) for kind in sizes.CELLS}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.build", description="Draw the layouts through Magic")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    args = parser.parse_args(argv)

    known = layouts()
    names = args.cells or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise FlowError(f"unknown cell: {' '.join(unknown)}")
    require()

    # draw each cell in its own Magic run
    for name in names:
        start = time.monotonic()
        views = build(known[name](), Path(args.out))
        print(f"built {name}: {views['gds'].relative_to(Path(args.out).parent)} "
              f"in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
