"""Layout check of built GDS files

Reads only each GDS and the small description that its generator writes beside it. The
description says where things should be (the slot grid, the tap path and pitch); what is
drawn is found in the GDS alone. Each cell has a fixed list of checks in EXPECTED, and a
description that lacks the section of one of them is refused. The VDD mesh is checked in
any cell whose description has a straps section, and the strips inside its cells wherever
that section lists them. Any miss exits 1, and so does an input that is missing or cannot
be read.
"""

import argparse
import bisect
import json
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from diomat import cli
from diomat.cli import FlowError
from diomat.primitives import straps

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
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
LAYERS = {"diff": DIFF, "tap": TAP, "poly": POLY, "polyres": POLYRES, "nsdm": NSDM, "psdm": PSDM, "licon": LICON,
          "li": LI, "mcon": MCON, "met1": MET1, "via1": VIA1, "met2": MET2, "via2": VIA2, "met3": MET3, "via3": VIA3,
          "met4": MET4, "via4": VIA4, "met5": MET5}
SIDES = ("bottom", "top", "left", "right")
METAL_NAMES = {"metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4", "metal5": "met5"}
# vias of a row's stack, from the lower column layer down to the rail
STACK_VIAS = ("via1", "via2", "via3")
# text layers of the labels that Magic writes on li, met1 and met2
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# checks that each built cell must pass
EXPECTED = {
    "tail_array": ("dummy_ring", "guard_taps", "straps"),
    "dac10_array": ("dummy_ring", "guard_taps", "straps", "strips"),
    "mirror_n": ("centroid",),
    "dac10_bias": ("centroid",),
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


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value.strip() or value != value.strip():
        raise CheckError(f"description: {where} must be a net or device name, not {value!r}")
    return value


def _centroid_section(data: dict) -> dict:
    groups = _section(data, "centroid").get("groups")
    if not isinstance(groups, list) or not groups:
        raise CheckError("description: centroid.groups must be a list of groups")
    parsed, names = [], set()
    for index, group in enumerate(groups):
        where = f"centroid.groups[{index}]"
        if not isinstance(group, dict):
            raise CheckError(f"description: {where} is not a table")
        name = _text(group.get("name"), f"{where}.name")
        gate = _text(group.get("gate"), f"{where}.gate")
        devices = group.get("devices")
        if not isinstance(devices, dict) or len(devices) < 2:
            raise CheckError(f"description: {where}.devices must map at least two devices to their drain nets")
        drains = {_text(device, f"{where}.devices"): _text(net, f"{where}.devices.{device}")
                  for device, net in devices.items()}
        if len(set(drains.values())) != len(drains) or gate in drains.values():
            raise CheckError(f"description: {where} names one net twice")
        if name in names:
            raise CheckError(f"description: group {name} is named twice")
        names.add(name)
        parsed.append({"name": name, "gate": gate, "devices": drains})
    return {"groups": parsed}


def _metal(value, where: str) -> str:
    if value not in METAL_NAMES:
        raise CheckError(f"description: {where} must be one of {', '.join(METAL_NAMES)}, not {value!r}")
    return value


def _positions(value, where: str) -> list[float]:
    if not isinstance(value, list) or not value:
        raise CheckError(f"description: {where} must be a list of numbers, not {value!r}")
    return [_number(item, where) for item in value]


def _window(value, where: str) -> list[float]:
    x1, y1, x2, y2 = _numbers(value, 4, where)
    if x2 <= x1 or y2 <= y1:
        raise CheckError(f"description: {where} is empty")
    return [x1, y1, x2, y2]


def _conductor(item, where: str) -> dict:
    """Name, direction, current and point of a described bus or strip."""
    if not isinstance(item, dict):
        raise CheckError(f"description: {where} is not a table")
    if item.get("direction") not in ("horizontal", "vertical"):
        raise CheckError(f"description: {where}.direction must be horizontal or vertical")
    current = _number(item.get("current"), f"{where}.current")
    if current < 0:
        raise CheckError(f"description: {where}.current must not be negative")
    return {"name": _text(item.get("name"), f"{where}.name"), "direction": item["direction"], "current": current,
            "point": _numbers(item.get("point"), 2, f"{where}.point")}


def _straps_section(data: dict) -> dict:
    section = _section(data, "straps")
    layers = section.get("column_layers")
    if not isinstance(layers, list) or not layers:
        raise CheckError("description: straps.column_layers must be a list of metals")
    windows = section.get("stack_windows")
    if not isinstance(windows, dict):
        raise CheckError("description: straps.stack_windows must map via1, via2 and via3 to their windows")
    parsed = {
        "celsius": _number(section.get("celsius"), "straps.celsius"),
        "drop_limit": _number(section.get("drop_limit"), "straps.drop_limit"),
        "columns": _positions(section.get("columns"), "straps.columns"),
        "rows": _positions(section.get("rows"), "straps.rows"),
        "row_current": _number(section.get("row_current"), "straps.row_current"),
        "column_feed": _number(section.get("column_feed"), "straps.column_feed"),
        "column_layers": [_metal(layer, "straps.column_layers") for layer in layers],
        "top_layer": _metal(section.get("top_layer"), "straps.top_layer"),
        "top_y": _number(section.get("top_y"), "straps.top_y"),
        "top_feeds": _positions(section.get("top_feeds"), "straps.top_feeds"),
        "rail_layer": _metal(section.get("rail_layer"), "straps.rail_layer"),
        "rail_width": _number(section.get("rail_width"), "straps.rail_width"),
        "stack_windows": {via: _window(windows.get(via), f"straps.stack_windows.{via}") for via in STACK_VIAS},
        "feed_window": _window(section.get("feed_window"), "straps.feed_window"),
        "buses": [],
    }
    if min(parsed["drop_limit"], parsed["row_current"], parsed["rail_width"]) <= 0:
        raise CheckError("description: straps.drop_limit, straps.row_current and straps.rail_width must be positive")
    buses = section.get("buses")
    if not isinstance(buses, list) or not buses:
        raise CheckError("description: straps.buses must be a list of buses")
    for index, bus in enumerate(buses):
        where = f"straps.buses[{index}]"
        parsed["buses"].append(_conductor(bus, where))
        parsed["buses"][-1]["layer"] = _metal(bus.get("layer"), f"{where}.layer")
    return parsed


def _strips_section(data: dict) -> dict:
    section = _section(data, "straps")
    strips = section.get("strips")
    if not isinstance(strips, list) or not strips:
        raise CheckError("description: straps.strips must be a list of strips")
    parsed, names = [], set()
    for index, item in enumerate(strips):
        where = f"straps.strips[{index}]"
        strip = _conductor(item, where)
        layers = item.get("layers")
        if not isinstance(layers, list) or not layers:
            raise CheckError(f"description: {where}.layers must be a list of metals, not {layers!r}")
        strip["layers"] = [_metal(layer, f"{where}.layers") for layer in layers]
        if len(set(layers)) != len(layers):
            raise CheckError(f"description: {where}.layers names one metal twice")
        if strip["name"] in names:
            raise CheckError(f"description: strip {strip['name']} is named twice")
        names.add(strip["name"])
        parsed.append(strip)
    return {"celsius": _number(section.get("celsius"), "straps.celsius"), "strips": parsed}


def load_description(path: Path) -> dict:
    """Read and check the generator's description; refuse a missing or garbled one.

    Returns the cell name, the grid, the names of the checks that the cell must pass, and
    the parsed section of each under the check's name.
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

    # check the VDD mesh of any cell whose description has a straps section, and its strips where it lists them
    checks = EXPECTED.get(cell, ())
    if "straps" in data and "straps" not in checks:
        checks += ("straps",)
    if isinstance(data.get("straps"), dict) and "strips" in data["straps"] and "strips" not in checks:
        checks += ("strips",)
    if not checks:
        raise CheckError(f"description: no checks are known for cell {cell}")
    grid = _number(data.get("grid"), "grid")
    if grid <= 0:
        raise CheckError("description: grid must be positive")
    described = {"cell": cell, "grid": grid, "checks": checks}
    for name in checks:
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


def read_gds(path: Path, cell: str):
    """Read a GDS and return its layout and the named cell; refuse a missing or garbled file."""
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
    return layout, top


def load_layers(path: Path, cell: str) -> Drawing:
    """Read the GDS and return the drawing of its cell."""
    return Drawing(*read_gds(path, cell))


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


@dataclass(frozen=True)
class MosFinger:
    """One extracted gate: its centre in half database units, its gate net and its two diffusion nets."""
    x: int
    y: int
    gate: str
    nets: tuple


def extract_fingers(drawing: Drawing) -> tuple[list[MosFinger], set[str]]:
    """Extract every MOS gate of the drawing with KLayout, and the names of the labelled nets.

    The nets are joined through diffusion, taps, li, met1 and met2 and named by the labels on
    them. Each gate over n+ or p+ diffusion is one device, which the check takes as one finger.
    """
    import klayout.db as db

    layout, top = drawing.layout, drawing.top
    try:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in ("diff", "tap", "poly", "polyres", "nsdm", "psdm", "licon", "li", "mcon", "met1", "via1", "met2"):
            index = layout.find_layer(*LAYERS[name])
            layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

        # a poly resistor's body joins its two ends only through the resistor, so leave it out of the poly
        layers["poly"] = layers["poly"] - layers["polyres"]
        l2n.register(layers["poly"], "poly_conductor")
        texts = {}
        for name, spec in LABELS.items():
            index = layout.find_layer(*spec)
            if index is not None:
                texts[name] = l2n.make_text_layer(index, f"{name}_label")

        # find the gates and the source and drain diffusion of each flavour
        poly = layers["poly"]
        gates = {}
        for kind, implant in (("NMOS", "nsdm"), ("PMOS", "psdm")):
            diffusion = layers["diff"] & layers[implant]
            gate = poly & diffusion
            source_drain = diffusion - poly
            l2n.register(gate, f"gate_{kind}")
            l2n.register(source_drain, f"sd_{kind}")
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                {"SD": source_drain, "G": gate, "P": poly})
            gates[kind] = list(gate.merged().each())
            l2n.connect(source_drain)
            l2n.connect(source_drain, layers["licon"])

        # join the conductors and name the nets by their labels
        stack = ["licon", "li", "mcon", "met1", "via1", "met2"]
        for name in ["poly", "tap"] + stack:
            l2n.connect(layers[name])
        l2n.connect(layers["poly"], layers["licon"])
        l2n.connect(layers["tap"], layers["licon"])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(layers[lower], layers[upper])
        for name, text in texts.items():
            l2n.connect(layers[name], text)
        l2n.extract_netlist()
    except RuntimeError as error:
        raise CheckError(f"cannot extract the devices of {top.name}: {str(error).splitlines()[0]}") from error

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"the extracted netlist has no circuit {top.name}")
    labelled = {net.name for net in circuit.each_net() if net.name}

    # place each device at the centre of the gate that holds its location
    fingers = []
    for device in circuit.each_device():
        kind = device.device_class().name
        where = device.trans.disp
        point = db.Point(drawing.units(where.x), drawing.units(where.y))
        found = [polygon for polygon in gates[kind] if polygon.inside(point)]
        if len(found) != 1:
            raise CheckError(f"the {kind} device at ({where.x:.3f}, {where.y:.3f}) lies on {len(found)} gates")
        box = found[0].bbox()

        def net(terminal: str) -> str:
            item = device.net_for_terminal(terminal)
            return item.name if item is not None and item.name else ""

        fingers.append(MosFinger(box.left + box.right, box.bottom + box.top, net("G"), (net("S"), net("D"))))
    return fingers, labelled


def centroid_offsets(points: dict) -> dict:
    """Offset of each device's centroid from the centre of all its group's points, exactly.

    points maps each device to a list of (x, y) integer pairs.
    """
    if not points or any(not items for items in points.values()):
        raise CheckError("every device needs at least one finger")
    every = [point for items in points.values() for point in items]
    centre_x = Fraction(sum(x for x, _ in every), len(every))
    centre_y = Fraction(sum(y for _, y in every), len(every))
    return {device: (Fraction(sum(x for x, _ in items), len(items)) - centre_x,
                     Fraction(sum(y for _, y in items), len(items)) - centre_y)
            for device, items in points.items()}


def worst_offset(offsets: dict) -> tuple:
    """The key of the largest offset and its squared length; the first one wins a tie."""
    if not offsets:
        raise CheckError("no offsets to compare")
    worst, largest = None, Fraction(-1)
    for key, (dx, dy) in offsets.items():
        size = dx * dx + dy * dy
        if size > largest:
            worst, largest = key, size
    return worst, largest


def check_centroid(drawing: Drawing, described: dict, grid: float) -> list[Finding]:
    """Each device's fingers have their centroid on the centre of its group's fingers, within the grid."""
    fingers, labelled = extract_fingers(drawing)
    half = drawing.dbu / 2
    limit = Fraction(drawing.units(grid) * 2) ** 2

    # find each group's fingers by gate net, and their owners by drain net
    findings, every = [], {}
    for group in described["groups"]:
        wanted = [group["gate"]] + list(group["devices"].values())
        missing = [net for net in wanted if net not in labelled]
        if missing:
            raise CheckError(f"group {group['name']}: no net labelled {', '.join(missing)} in the GDS "
                             f"(labelled nets: {'; '.join(sorted(labelled)) or 'none'})")
        owners = {net: device for device, net in group["devices"].items()}
        points = {device: [] for device in group["devices"]}
        for finger in fingers:
            if finger.gate != group["gate"]:
                continue
            found = {owners[net] for net in finger.nets if net in owners}
            if len(found) != 1:
                x, y = finger.x * half, finger.y * half
                raise CheckError(f"group {group['name']}: the finger at ({x:.3f}, {y:.3f}) on {group['gate']} "
                                 f"joins {len(found)} of the drains {', '.join(owners)}")
            points[found.pop()].append((finger.x, finger.y))
        empty = [device for device, items in points.items() if not items]
        if empty:
            raise CheckError(f"group {group['name']}: no finger found for {', '.join(empty)}")

        # hold every device's centroid to the group's centre
        offsets = centroid_offsets(points)
        parts = []
        for device, (dx, dy) in offsets.items():
            size = math.sqrt(dx * dx + dy * dy) * half
            parts.append(f"{device} {size:.4f} um (dx {float(dx) * half:+.4f}, dy {float(dy) * half:+.4f}, "
                         f"{len(points[device])} fingers)")
            every[(group["name"], device)] = (dx, dy)
        device, largest = worst_offset(offsets)
        message = (f"{'; '.join(parts)}; worst {math.sqrt(largest) * half:.4f} um at {device}, "
                   f"limit {grid:g} um")
        findings.append(Finding(f"centroid {group['name']}", largest <= limit, message))

    # name the worst device of the cell
    (name, device), largest = worst_offset(every)
    findings.append(Finding("centroid worst", largest <= limit,
                            f"{math.sqrt(largest) * half:.4f} um at {name} {device}, limit {grid:g} um"))
    return findings


def extent(drawing: Drawing, layer: str, x: float, y: float, across: bool) -> tuple[float, float] | None:
    """Ends in um of the piece of a layer through (x, y): along x when across, else along y; None off it."""
    import klayout.db as db

    region = drawing[METAL_NAMES.get(layer, layer)]
    box = drawing.top.bbox()
    xi, yi = drawing.units(x), drawing.units(y)
    line = db.Box(box.left, yi, box.right, yi + 1) if across else db.Box(xi, box.bottom, xi + 1, box.top)
    for polygon in (region & db.Region(line)).merged().each():
        piece = polygon.bbox()
        if across and piece.left <= xi <= piece.right:
            return piece.left * drawing.dbu, piece.right * drawing.dbu
        if not across and piece.bottom <= yi <= piece.top:
            return piece.bottom * drawing.dbu, piece.top * drawing.dbu
    return None


def cut_centres(drawing: Drawing, via: str) -> np.ndarray:
    """Centres in um of every cut of one via layer, as rows of x and y."""
    dbu = drawing.dbu
    centres = [((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
               for box in (polygon.bbox() for polygon in drawing[via].each())]
    return np.array(centres, dtype=float).reshape(-1, 2)


def window_counts(centres: np.ndarray, xs: list, ys: list, window: list, grid: float) -> np.ndarray:
    """Cuts whose centre lies in the window around every (x, y), indexed [x][y]; the window edges count."""
    x1, y1, x2, y2 = window
    tolerance = grid / 2
    across = np.array([(centres[:, 0] >= x + x1 - tolerance) & (centres[:, 0] <= x + x2 + tolerance) for x in xs])
    along = np.array([(centres[:, 1] >= y + y1 - tolerance) & (centres[:, 1] <= y + y2 + tolerance) for y in ys])
    return across.astype(int) @ along.astype(int).T


def check_straps(drawing: Drawing, described: dict, grid: float) -> list[Finding]:
    """The grid model's drop over the VDD mesh from its drawn widths and counted cuts, and density of straps, cuts and buses."""
    celsius = described["celsius"]
    column_layers = tuple(described["column_layers"])
    columns, rows = described["columns"], described["rows"]
    findings, missing = [], []

    # measure each column strap on every layer at every row tap, and keep its narrowest
    widths = []
    for x in columns:
        narrowest = math.inf
        for layer in column_layers:
            for y in rows:
                ends = extent(drawing, layer, x, y, across=True)
                if ends is None:
                    missing.append(f"no {layer} at ({x:.3f}, {y:.3f})")
                else:
                    narrowest = min(narrowest, round(ends[1] - ends[0], 6))
        widths.append(narrowest)

    # measure the top strap at every column, and hold it whole from feed to feed
    top_layer, top_y, feeds = described["top_layer"], described["top_y"], described["top_feeds"]
    top_width = math.inf
    for x in columns:
        ends = extent(drawing, top_layer, x, top_y, across=False)
        row = extent(drawing, top_layer, x, top_y, across=True)
        if ends is None or row is None:
            missing.append(f"no {top_layer} top strap at ({x:.3f}, {top_y:.3f})")
            continue
        if row[0] > min(feeds) + grid / 2 or row[1] < max(feeds) - grid / 2:
            missing.append(f"the {top_layer} top strap through ({x:.3f}, {top_y:.3f}) runs from {row[0]:.3f} "
                           f"to {row[1]:.3f} um, short of its feeds at {min(feeds):.3f} and {max(feeds):.3f} um")
            continue
        top_width = min(top_width, round(ends[1] - ends[0], 6))
    if missing:
        return [Finding("grid drop", False, f"{len(missing)} strap pieces missing, the first: {missing[0]}")]

    # count the cuts of every row's via stack and of every column's feed
    counts = {via: window_counts(cut_centres(drawing, via), columns, rows, described["stack_windows"][via], grid)
              for via in STACK_VIAS}
    feed_cuts = window_counts(cut_centres(drawing, "via4"), columns, [described["column_feed"]],
                              described["feed_window"], grid)[:, 0]
    empty = [f"no {via} in the stack of column strap {column}, row {row} at ({columns[column]:.3f}, {rows[row]:.3f})"
             for column in range(len(columns)) for row in range(len(rows)) for via in STACK_VIAS
             if counts[via][column, row] == 0]
    empty += [f"no via4 in the feed of column strap {column} at ({columns[column]:.3f}, "
              f"{described['column_feed']:.3f})" for column in range(len(columns)) if feed_cuts[column] == 0]
    if empty:
        return [Finding("grid drop", False, f"{len(empty)} via levels missing from the {len(columns) * len(rows)} "
                                            f"stacks and {len(columns)} feeds, the first: {empty[0]}")]

    # compute the grid model from what is drawn, and the strap model beside it
    mesh = straps.Mesh(tuple(columns), tuple(rows), described["row_current"], described["column_feed"],
                       tuple(feeds), column_layers, top_layer)
    cuts = {via: counts[via] for via in STACK_VIAS}
    cuts["via4"] = feed_cuts
    drops = mesh.drawn_drops(widths, top_width, described["rail_width"], cuts, described["rail_layer"])
    column, row = np.unravel_index(int(np.argmax(drops)), drops.shape)
    top = mesh.top_drops(top_width)
    totals = [top[index] + mesh.column_drop(width) for index, width in enumerate(widths)]
    strap = max(range(len(totals)), key=lambda index: totals[index])
    limit = described["drop_limit"]
    findings.append(Finding("grid drop", drops[column, row] <= limit,
                            f"worst {drops[column, row] * 1e3:.3f} mV at column strap {column}, row {row}, "
                            f"limit {limit * 1e3:.3f} mV; strap model {totals[strap] * 1e3:.3f} mV at column "
                            f"strap {strap}, not held"))

    # hold every strap to its density width at the hot corner
    needed = straps.density_width(column_layers, mesh.column_current, celsius)
    narrow = min(range(len(widths)), key=lambda index: widths[index])
    top_needed = straps.density_width((top_layer,), mesh.total_current / len(feeds), celsius)
    passed = widths[narrow] >= needed and top_width >= top_needed
    findings.append(Finding("strap density", passed,
                            f"narrowest column strap {narrow} is {widths[narrow]:.3f} um against {needed:.3f} um, "
                            f"top strap {top_width:.3f} um against {top_needed:.3f} um, at {celsius:g} C"))

    # hold every stack and feed to the cuts that its current needs
    parts, passed = [], True
    for via in STACK_VIAS:
        least = np.unravel_index(int(np.argmin(counts[via])), counts[via].shape)
        cuts_needed = straps.vias_needed(via, mesh.row_current, celsius)
        passed &= bool(counts[via][least] >= cuts_needed)
        parts.append(f"{via} {counts[via][least]} against {cuts_needed} at column strap {least[0]}, row {least[1]}")
    least = int(np.argmin(feed_cuts))
    cuts_needed = straps.vias_needed("via4", mesh.column_current, celsius)
    passed &= bool(feed_cuts[least] >= cuts_needed)
    parts.append(f"via4 {feed_cuts[least]} against {cuts_needed} in the feed of column strap {least}")
    findings.append(Finding("via density", passed, f"fewest cuts: {', '.join(parts)}, at {celsius:g} C"))

    # hold every bus to its density width
    short, worst_bus, worst_margin = [], None, math.inf
    for bus in described["buses"]:
        x, y = bus["point"]
        ends = extent(drawing, bus["layer"], x, y, across=bus["direction"] == "vertical")
        width = 0.0 if ends is None else round(ends[1] - ends[0], 6)
        bus_needed = straps.density_width((bus["layer"],), bus["current"], celsius)
        if width < bus_needed:
            short.append(f"{bus['name']} {width:.3f} um against {bus_needed:.3f} um")
        if width - bus_needed < worst_margin:
            worst_bus, worst_margin = f"{bus['name']} {width:.3f} um against {bus_needed:.3f} um", width - bus_needed
    message = (f"{len(short)} of {len(described['buses'])} buses too narrow, the first {short[0]}" if short
               else f"{len(described['buses'])} buses, the least margin {worst_bus}")
    findings.append(Finding("bus density", not short, message))
    return findings


def strip_widths(drawing: Drawing, strips: list) -> list[float]:
    """Width in um of every strip across its point, the narrowest of its layers, and 0 where a layer is missing.

    Each layer is cut once by lines through every point rather than once a strip, because a
    cell of several hundred strips would otherwise take a boolean operation for each.
    """
    import klayout.db as db

    box = drawing.top.bbox()
    widths = [math.inf] * len(strips)
    for layer in sorted({layer for strip in strips for layer in strip["layers"]}):
        for direction in ("vertical", "horizontal"):
            across = direction == "vertical"

            # gather the points on each line, a line across each strip
            lines = {}
            for index, strip in enumerate(strips):
                if layer in strip["layers"] and strip["direction"] == direction:
                    x, y = (drawing.units(value) for value in strip["point"])
                    line, place = (y, x) if across else (x, y)
                    lines.setdefault(line, []).append((index, place))
            if not lines:
                continue

            # cut the layer along every line at once
            edges = db.Edges([db.Edge(box.left, line, box.right, line) if across
                              else db.Edge(line, box.bottom, line, box.top) for line in lines])
            pieces = {}
            for edge in (edges & drawing[METAL_NAMES[layer]]).merged().each():
                line = edge.y1 if across else edge.x1
                ends = (edge.x1, edge.x2) if across else (edge.y1, edge.y2)
                pieces.setdefault(line, []).append((min(ends), max(ends)))

            # take each point's piece
            for line, points in lines.items():
                spans = sorted(pieces.get(line, []))
                starts = [start for start, _ in spans]
                for index, place in points:
                    found = bisect.bisect_right(starts, place) - 1
                    width = 0.0
                    if found >= 0 and spans[found][1] >= place:
                        width = round((spans[found][1] - spans[found][0]) * drawing.dbu, 6)
                    widths[index] = min(widths[index], width)
    return widths


def least_margin(measured: list) -> int:
    """Index of the (width, needed) pair with the least width over its need; the first one wins a tie."""
    if not measured:
        raise CheckError("no strips to compare")
    return min(range(len(measured)), key=lambda index: measured[index][0] - measured[index][1])


def check_strips(drawing: Drawing, described: dict, grid: float) -> list[Finding]:
    """Every strip that carries a cell's current is at least its density width at the hot corner."""
    celsius, strips = described["celsius"], described["strips"]
    widths = strip_widths(drawing, strips)
    measured = [(width, straps.density_width(tuple(strip["layers"]), strip["current"], celsius))
                for strip, width in zip(strips, widths)]
    short = sum(1 for width, needed in measured if width < needed)
    least = least_margin(measured)
    width, needed = measured[least]
    margin = f"the least margin {strips[least]['name']} {width:.3f} um against {needed:.3f} um, at {celsius:g} C"
    count = f"{short} of {len(strips)} strips too narrow" if short else f"{len(strips)} strips"
    return [Finding("strip density", not short, f"{count}, {margin}")]


# each check: the loader of its description section, and the check itself
CHECKS = {
    "dummy_ring": (_dummy_ring_section, check_dummy_ring),
    "guard_taps": (_guard_taps_section, check_guard_taps),
    "centroid": (_centroid_section, check_centroid),
    "straps": (_straps_section, check_straps),
    "strips": (_strips_section, check_strips),
}


def check(gds: Path, description: Path) -> list[Finding]:
    """Run every check that the described cell must pass on its GDS."""
    described = load_description(description)
    drawing = load_layers(gds, described["cell"])
    findings = []
    for name in described["checks"]:
        findings += CHECKS[name][1](drawing, described[name], described["grid"])
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.checks.layout_check",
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
