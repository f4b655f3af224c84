"""Layout check of built GDS files

Reads only each GDS and the small description that its generator writes beside it. The
description says where things should be (the slot grid, the tap path and pitch); what is
drawn is found in the GDS alone. Each cell has a fixed list of checks in EXPECTED, and a
description that lacks the section of one of them is refused. Any miss exits 1, and so
does an input that is missing or cannot be read.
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
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
LAYERS = {"diff": DIFF, "tap": TAP, "poly": POLY, "nsdm": NSDM, "psdm": PSDM, "licon": LICON, "li": LI,
          "mcon": MCON, "met1": MET1, "via1": VIA1, "met2": MET2, "via2": VIA2, "met3": MET3, "via3": VIA3,
          "met4": MET4, "via4": VIA4, "met5": MET5}
SIDES = ("bottom", "top", "left", "right")

# checks that each built cell must pass
EXPECTED = {
    "tail_array": ("dummy_ring", "guard_taps"),
}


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


def _dummy_ring_section(data: dict) -> dict:
    slots = _section(data, "slots")
    rings = _count(_section(data, "dummy_ring").get("rings"), "dummy_ring.rings")
    if rings != 1:
        raise CheckError(f"description: the check knows one dummy ring, not {rings}")
    section = {
        "rows": _count(slots.get("rows"), "slots.rows"),
        "columns": _count(slots.get("columns"), "slots.columns"),
        "origin": _numbers(slots.get("origin"), 2, "slots.origin"),
        "pitch": _numbers(slots.get("pitch"), 2, "slots.pitch"),
        "diffusion": _numbers(slots.get("diffusion"), 4, "slots.diffusion"),
        "gate_length": _number(slots.get("gate_length"), "slots.gate_length"),
    }
    if min(section["pitch"]) <= 0:
        raise CheckError("description: pitches must be positive")
    return section


def _guard_taps_section(data: dict) -> dict:
    ring = _section(data, "guard_ring")
    section = {
        "tap_pitch": _number(ring.get("tap_pitch"), "guard_ring.tap_pitch"),
        "path": _numbers(ring.get("path"), 4, "guard_ring.path"),
    }
    x1, y1, x2, y2 = section["path"]
    if x2 <= x1 or y2 <= y1:
        raise CheckError("description: guard_ring.path is empty")
    if section["tap_pitch"] <= 0:
        raise CheckError("description: pitches must be positive")
    return section


def load_description(path: Path) -> dict:
    """Read and check the generator's description; refuse a missing or garbled one.

    Returns the cell name, the grid, and the parsed section of every check that the
    cell must pass, under the check's name.
    """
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
    cell = data["cell"]
    if cell not in EXPECTED:
        raise CheckError(f"description: no checks are known for cell {cell}")
    grid = _number(data.get("grid"), "grid")
    if grid <= 0:
        raise CheckError("description: grid must be positive")
    described = {"cell": cell, "grid": grid}
    for name in EXPECTED[cell]:
        described[name] = CHECKS[name][0](data)
    return described


class Drawing:
    """The flattened top cell of a GDS, with merged regions of its layers on demand."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self._regions = {}

    def __getitem__(self, name: str):
        import klayout.db as db

        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def units(self, value: float) -> int:
        return round(value / self.dbu)


def load_layers(path: Path, cell: str) -> Drawing:
    """Read the GDS and return the drawing of its cell."""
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
    return Drawing(layout, top)


def ring_slots(rows: int, columns: int) -> dict:
    """Slots that the dummy ring must fill, by side; the corners belong to the bottom and top rows."""
    return {
        "bottom": [(-1, column) for column in range(-1, columns + 1)],
        "top": [(rows, column) for column in range(-1, columns + 1)],
        "left": [(row, -1) for row in range(rows)],
        "right": [(row, columns) for row in range(rows)],
    }


def check_dummy_ring(drawing: Drawing, described: dict, grid: float) -> list[Finding]:
    """Every ring slot holds a diffusion of the slot's size with its two gates across it."""
    import klayout.db as db

    units = drawing.units
    islands = {}
    for polygon in drawing["diff"].each():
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
            crossing = (drawing["poly"] & db.Region(polygon)).merged()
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


def check_guard_taps(drawing: Drawing, described: dict, grid: float) -> list[Finding]:
    """Every n+ tap of the guard ring stands on its path, no further than one pitch from the next."""
    dbu = drawing.dbu
    path = tuple(drawing.units(value) for value in described["path"])
    pitch = drawing.units(described["tap_pitch"])
    grid = drawing.units(grid)
    perimeter = 2 * ((path[2] - path[0]) + (path[3] - path[1]))
    taps = (drawing["tap"] & drawing["nsdm"]).merged()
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


# each check: the loader of its description section, and the check itself
CHECKS = {
    "dummy_ring": (_dummy_ring_section, check_dummy_ring),
    "guard_taps": (_guard_taps_section, check_guard_taps),
}


def check(gds: Path, description: Path) -> list[Finding]:
    """Run every check that the described cell must pass on its GDS."""
    described = load_description(description)
    drawing = load_layers(gds, described["cell"])
    findings = []
    for name in EXPECTED[described["cell"]]:
        findings += CHECKS[name][1](drawing, described[name], described["grid"])
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.layout_check",
                                     description="Check built GDS files against their generators' descriptions")
    parser.add_argument("gds", type=Path, nargs="+", help="built GDS files")
    parser.add_argument("--description", type=Path,
                        help="the generator's description of a single GDS (default: the GDS's name with .json)")
    args = parser.parse_args(argv)
    if args.description and len(args.gds) > 1:
        parser.error("--description goes with one GDS only")

    failed = 0
    for gds in args.gds:
        findings = check(gds, args.description or gds.with_suffix(".json"))
        for finding in findings:
            print(finding.line())
        misses = [finding for finding in findings if not finding.passed]
        verdict = "PASS" if not misses else f"FAIL, {len(misses)} of {len(findings)} checks missed"
        print(f"layout check of {gds}: {verdict}", flush=True)
        failed += bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
