"""Layout check: dummy ring and guard-ring taps of a built GDS

Reads only the GDS and the small description that the generator writes beside it. The
description says where the slots are and what the guard ring's tap pitch and path are;
what is drawn is found in the GDS alone. Any miss exits 1, and so does an input that is
missing or cannot be read.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from diomat import cli
from diomat.cli import FlowError

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
SIDES = ("bottom", "top", "left", "right")


class CheckError(FlowError):
    pass


@dataclass(frozen=True)
class Finding:
    check: str
    passed: bool
    message: str

    def line(self) -> str:
        return f"{'PASS' if self.passed else 'FAIL'}  {self.check}: {self.message}"


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"description: {where} must be a number, not {value!r}")
    return float(value)


def _count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CheckError(f"description: {where} must be a positive integer, not {value!r}")
    return value


def _numbers(value, length: int, where: str) -> list[float]:
    if not isinstance(value, list) or len(value) != length:
        raise CheckError(f"description: {where} must be a list of {length} numbers, not {value!r}")
    return [_number(item, where) for item in value]


def _section(data: dict, key: str) -> dict:
    value = data.get(key)
    if not isinstance(value, dict):
        raise CheckError(f"description: no {key} section")
    return value


def load_description(path: Path) -> dict:
    """Read and check the generator's description; refuse a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no description at {path}; build the cell first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"cannot read the description {path}: {error}") from error
    if not isinstance(data, dict):
        raise CheckError(f"description {path} is not a table")
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise CheckError("description: no cell name")
    grid = _number(data.get("grid"), "grid")
    if grid <= 0:
        raise CheckError("description: grid must be positive")
    slots = _section(data, "slots")
    ring = _section(data, "guard_ring")
    rings = _count(_section(data, "dummy_ring").get("rings"), "dummy_ring.rings")
    if rings != 1:
        raise CheckError(f"description: the check knows one dummy ring, not {rings}")
    described = {
        "cell": data["cell"],
        "grid": grid,
        "rows": _count(slots.get("rows"), "slots.rows"),
        "columns": _count(slots.get("columns"), "slots.columns"),
        "origin": _numbers(slots.get("origin"), 2, "slots.origin"),
        "pitch": _numbers(slots.get("pitch"), 2, "slots.pitch"),
        "diffusion": _numbers(slots.get("diffusion"), 4, "slots.diffusion"),
        "gate_length": _number(slots.get("gate_length"), "slots.gate_length"),
        "tap_pitch": _number(ring.get("tap_pitch"), "guard_ring.tap_pitch"),
        "path": _numbers(ring.get("path"), 4, "guard_ring.path"),
    }
    x1, y1, x2, y2 = described["path"]
    if x2 <= x1 or y2 <= y1:
        raise CheckError("description: guard_ring.path is empty")
    if described["tap_pitch"] <= 0 or min(described["pitch"]) <= 0:
        raise CheckError("description: pitches must be positive")
    return described


def load_layers(path: Path, cell: str) -> tuple:
    """Read the GDS and return the top cell's flattened layers as merged regions, and the dbu."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}; build the cell first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS {path}: {str(error).splitlines()[0]}") from error
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"the GDS {path} has no cell {cell}")
    regions = {}
    for name, (layer, datatype) in {"diff": DIFF, "tap": TAP, "poly": POLY, "nsdm": NSDM}.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions, layout.dbu


def ring_slots(rows: int, columns: int) -> dict:
    """Slots that the dummy ring must fill, by side; the corners belong to the bottom and top rows."""
    return {
        "bottom": [(-1, column) for column in range(-1, columns + 1)],
        "top": [(rows, column) for column in range(-1, columns + 1)],
        "left": [(row, -1) for row in range(rows)],
        "right": [(row, columns) for row in range(rows)],
    }


def check_dummy_ring(regions: dict, dbu: float, described: dict) -> list[Finding]:
    """Every ring slot holds a diffusion of the slot's size with its two gates across it."""
    import klayout.db as db

    def units(value: float) -> int:
        return round(value / dbu)

    islands = {}
    for polygon in regions["diff"].each():
        box = polygon.bbox()
        islands[(box.left, box.bottom, box.right, box.top)] = polygon
    origin_x, origin_y = described["origin"]
    pitch_x, pitch_y = described["pitch"]
    dx1, dy1, dx2, dy2 = described["diffusion"]
    gate = units(described["gate_length"])

    findings = []
    for side, slots in ring_slots(described["rows"], described["columns"]).items():
        missing = []
        for row, column in slots:
            x = origin_x + column * pitch_x
            y = origin_y + row * pitch_y
            key = (units(x + dx1), units(y + dy1), units(x + dx2), units(y + dy2))
            polygon = islands.get(key)
            if polygon is None:
                missing.append((row, column, "no diffusion"))
                continue
            # count the poly fingers that cross the diffusion from bottom to top
            crossing = (regions["poly"] & db.Region(polygon)).merged()
            fingers = [item for item in crossing.each()
                       if item.bbox().height() == key[3] - key[1] and item.bbox().width() == gate]
            if len(fingers) != 2:
                missing.append((row, column, f"{len(fingers)} gates"))
        if missing:
            row, column, why = missing[0]
            findings.append(Finding(f"dummy ring {side}", False,
                                    f"{len(missing)} of {len(slots)} slots missing, the first at row {row}, "
                                    f"column {column} ({why})"))
        else:
            findings.append(Finding(f"dummy ring {side}", True, f"{len(slots)} of {len(slots)} slots"))
    return findings


def worst_gap(positions: list[float], perimeter: float) -> tuple[float, int]:
    """Largest gap between neighbouring taps around a closed path, and the index of the tap before it.

    positions are distances along the path from its start; they need not be sorted.
    """
    if not positions:
        raise CheckError("no taps to measure")
    if perimeter <= 0:
        raise CheckError("the path has no length")
    ordered = sorted(range(len(positions)), key=lambda index: positions[index])
    worst, before = -1.0, ordered[0]
    for place, index in enumerate(ordered):
        following = ordered[(place + 1) % len(ordered)]
        gap = positions[following] - positions[index]
        if place == len(ordered) - 1:
            gap += perimeter
        if gap > worst:
            worst, before = gap, index
    return worst, before


def along_path(x: int, y: int, path: tuple, tolerance: int) -> float | None:
    """Distance of a point along the rectangle path, counter-clockwise from its lower left, or None off it."""
    x1, y1, x2, y2 = path
    width, height = x2 - x1, y2 - y1
    inside_x = x1 - tolerance <= x <= x2 + tolerance
    inside_y = y1 - tolerance <= y <= y2 + tolerance
    if abs(y - y1) <= tolerance and inside_x:
        return float(x - x1)
    if abs(x - x2) <= tolerance and inside_y:
        return float(width + y - y1)
    if abs(y - y2) <= tolerance and inside_x:
        return float(width + height + x2 - x)
    if abs(x - x1) <= tolerance and inside_y:
        return float(2 * width + height + y2 - y)
    return None


def check_guard_taps(regions: dict, dbu: float, described: dict) -> list[Finding]:
    """Every n+ tap of the guard ring stands on its path, no further than one pitch from the next."""
    path = tuple(round(value / dbu) for value in described["path"])
    pitch = round(described["tap_pitch"] / dbu)
    grid = round(described["grid"] / dbu)
    perimeter = 2 * ((path[2] - path[0]) + (path[3] - path[1]))
    taps = (regions["tap"] & regions["nsdm"]).merged()
    positions, centres = [], []
    for polygon in taps.each():
        centre = polygon.bbox().center()
        place = along_path(centre.x, centre.y, path, grid)
        if place is not None:
            positions.append(place)
            centres.append((centre.x * dbu, centre.y * dbu))
    if not positions:
        return [Finding("guard ring taps", False, "no n+ tap on the ring's path")]
    worst, before = worst_gap(positions, perimeter)
    x, y = centres[before]
    message = (f"{len(positions)} taps, worst gap {worst * dbu:.3f} um after the tap at ({x:.3f}, {y:.3f}), "
               f"pitch {pitch * dbu:.3f} um")
    return [Finding("guard ring taps", worst <= pitch, message)]


def check(gds: Path, description: Path) -> list[Finding]:
    described = load_description(description)
    regions, dbu = load_layers(gds, described["cell"])
    return check_dummy_ring(regions, dbu, described) + check_guard_taps(regions, dbu, described)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.layout_check",
                                     description="Check a built GDS's dummy ring and guard-ring taps")
    parser.add_argument("gds", type=Path, help="the built GDS")
    parser.add_argument("--description", type=Path,
                        help="the generator's description (default: the GDS's name with .json)")
    args = parser.parse_args(argv)
    description = args.description or args.gds.with_suffix(".json")
    findings = check(args.gds, description)
    for finding in findings:
        print(finding.line())
    misses = [finding for finding in findings if not finding.passed]
    verdict = "PASS" if not misses else f"FAIL, {len(misses)} of {len(findings)} checks missed"
    print(f"layout check of {args.gds}: {verdict}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
