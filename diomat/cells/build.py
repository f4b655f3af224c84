"""Layout build"""

import argparse
import sys
import time
from pathlib import Path

from diomat import cli
from diomat.cells.dac10_array import NAME as ARRAY, dac10_array
from diomat.cells.dac10_bias import NAME as BIAS_CELL, dac10_bias
from diomat.cells.tail_array import NAME as TAIL_ARRAY, tail_array
from diomat.checks.cell_report import count_devices, read_cell, write_picture
from diomat.cli import FlowError
from diomat.design import bias, sizes
from diomat.files import ROOT
from diomat.primitives.magic import build, require
from diomat.primitives.mirror import NAME as MIRROR, mirror_n
from diomat.primitives.unit_cell import cell_name, unit_cell



def layouts() -> dict:
    """Every layout that the project draws, by cell name."""
    cells = {cell_name(kind): (lambda kind=kind: unit_cell(kind)) for kind in sizes.CELLS}
    cells[TAIL_ARRAY] = tail_array
    cells[MIRROR] = mirror_n
    cells[BIAS_CELL] = dac10_bias
    cells[ARRAY] = dac10_array
    return cells


def schematic_parts(name: str) -> list | None:
    """Schematic parts of a cell whose part list is known without netlisting it."""
    return bias.cell_parts() if name == BIAS_CELL else None


def gds_size(gds: Path, cell: str) -> tuple[float, float]:
    """Width and height of a cell's bounding box in the GDS that Magic wrote, implants included."""
    _, top = read_cell(gds, cell)
    box = top.dbbox()
    return box.width(), box.height()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.cells.build", description="Draw the layouts through Magic")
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
        devices = count_devices(views["gds"], name)
        tracks = (getattr(cell, "description", None) or {}).get("tracks")
        print(f"built {name}: {views['gds'].relative_to(out.parent)} "
              f"in {time.monotonic() - start:.1f} s, {width:.3f} um by {height:.3f} um, "
              f"{width * height:.0f} um2, {devices.line()}"
              + (f", at most {tracks} drain tracks in a pair column" if tracks else ""), flush=True)

        # compare with the schematic, whose parts are drawn as parallel fingers beside shorted dummies
        parts = schematic_parts(name)
        if parts is not None:
            fingers = sum(part.fingers for part in parts)
            print(f"  the schematic has {len(parts)} parts with {fingers} fingers, and the drawing "
                  f"{devices.total - devices.shorted} devices besides its {devices.shorted} shorted gates", flush=True)

        # break the count down by part where the generator plans it, and hold the drawing to the plan
        planned = (getattr(cell, "description", None) or {}).get("devices")
        if planned:
            print("  devices by part: " + ", ".join(f"{part} {count}" for part, count in planned.items()), flush=True)
            if sum(planned.values()) != devices.total:
                raise FlowError(f"{name} has {devices.total} devices drawn against {sum(planned.values())} planned")

        picture = out / "pictures" / f"{name}.png"
        pixels = write_picture(views["gds"], name, picture)
        print(f"  picture {picture.relative_to(out.parent)}, {pixels[0]} by {pixels[1]} px", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
