"""Layout build"""

import argparse
import sys
import time
from pathlib import Path

from diomat import bias, cli, sizes
from diomat.bias_layout import NAME as BIAS_CELL, dac10_bias
from diomat.cli import FlowError
from diomat.magic import build, require
from diomat.primitives.mirror import NAME as MIRROR, mirror_n
from diomat.primitives.unit_cell import cell_name, unit_cell
from diomat.tail_array import NAME as TAIL_ARRAY, tail_array

ROOT = Path(__file__).resolve().parent.parent


def layouts() -> dict:
    """Every layout that the project draws, by cell name."""
    cells = {cell_name(kind): (lambda kind=kind: unit_cell(kind)) for kind in sizes.CELLS}
    cells[TAIL_ARRAY] = tail_array
    cells[MIRROR] = mirror_n
    cells[BIAS_CELL] = dac10_bias
    return cells


def device_count(name: str) -> int | None:
    """Schematic devices of a cell whose device list is known without extracting it."""
    return len(bias.parts()) if name == BIAS_CELL else None


def gds_size(gds: Path, cell: str) -> tuple[float, float]:
    """Width and height of a cell's bounding box in the GDS that Magic wrote, implants included."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise FlowError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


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
    out = Path(args.out).resolve()

    # draw each cell in its own Magic run
    for name in names:
        start = time.monotonic()
        cell = known[name]()
        views = build(cell, out)
        width, height = gds_size(views["gds"], name)
        devices = device_count(name)
        tracks = (getattr(cell, "description", None) or {}).get("tracks")
        print(f"built {name}: {views['gds'].relative_to(out.parent)} "
              f"in {time.monotonic() - start:.1f} s, {width:.3f} um by {height:.3f} um, "
              f"{width * height:.0f} um2" + (f", {devices} devices" if devices else "")
              + (f", at most {tracks} drain tracks in a pair column" if tracks else ""), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
