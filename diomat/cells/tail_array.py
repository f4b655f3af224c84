"""Tail array test cell: 33 rows of 32 tail slots, the dummy ring, the guard ring and the VDD straps

The slots are placed by split and shift: the 37 cells, the spare, the 8 replica tails of
dac10_bias and 24 shorted dummy units. Each cell's drains run down on met2 tracks, one
track for each cell in each pair column, past the bottom of the array and the guard ring
into a channel of met3 buses, one bus for each cell, where each track lands through one
via2. The replica's drains join a bus of their own in the same channel, labelled RT as the
replica tail node of the bias. The VBP gates of a row share one li bar, joined on the left
to the VBP bus. Each pair slot is drawn at the tail width that the segmentation gives its
owner, and a wider unit grows its diffusion down toward the jog band.

VDD comes in at both ends of a met5 top strap over the top dummy row. Each pair column has
a column strap on met3 and met4 that drops from the top strap to every row's VDD rail
through a via stack in a lane of its own at the column's right edge. The rails also end on
the guard ring's VDD ring on the right.
"""

import math
import sys
from dataclasses import replace
from pathlib import Path

from diomat import cli, files
from diomat.design import segmentation, sizes
from diomat.files import ROOT
from diomat.primitives import placer
from diomat.primitives.dummy_ring import dummy_ring
from diomat.primitives.fingers import CONTACT, GATE_BAR, LI_OVER, M1_OVER, VIA
from diomat.primitives.guard_ring import guard_ring, plan
from diomat.primitives.magic import GRID, Layout, Rect
from diomat.primitives.straps import Mesh, Room, Shares, cuts_along, density_width, round_up, via_span, vias_needed
from diomat.primitives.tail_slot import DIFF_SPACE, GEOMETRY, JOG, RAIL, SlotError, SlotGeometry, draw_pair, rail

NAME = "tail_array"
SCHEMATIC = ROOT / "spice" / f"{NAME}.spice"
COMMAND = "python3 -m diomat.cells.tail_array"
TRACK_PITCH = 0.35
TRACK = 0.14
TRACK_FIRST = 0.2     # first track's centre from the column's left edge
M2_SPACE = 0.14
LANE_PAD = 0.32       # met2 pad of a VDD via stack
LANE_EDGE = TRACK / 2 + M2_SPACE + LANE_PAD + M2_SPACE + TRACK / 2   # last track to the next column's first
VIA2 = 0.28
V1_OVER = 0.03        # met2 past a drawn via1 across the lane
V2_OVER = 0.045       # met2 past a drawn via2 along the lane
V3_OVER = 0.03        # met3 past a drawn via3 across the strap
M5_OVER = 0.12        # met5 past a drawn via4
TOP_GAP = 0.5         # top strap's lower edge to the via4 feed
WIDE_SPACE = 0.4      # met3 and met4 beside a strap wider than 3 um
VBP_BUS = 0.6
VBP_GAP = 0.6         # VBP bus to the dummy column's slot edge
BUS_MIN = 1.0
CHANNEL_GAP = 1.0     # p+ ring to the first channel bus
CHANNEL_BUS = 0.45    # least met3 bus: a via2 with its met3 enclosure
CHANNEL_SPACE = 0.3
M3_OVER = 0.025       # met3 past a drawn via2
VIA2_PAD = 0.37       # met2 around a track's via2, 0.085 past the cut along the track
SHARES = Shares(columns=0.6e-3, top=0.6e-3, stacks=0.8e-3)
DROP_LIMIT = 2e-3
REPLICA_PORT = "RT"
PORTS = ["VDD", "VSS", "VBP"] + [f"D_{name}" for name in placer.CELLS] + [REPLICA_PORT]


def drain_port(owner: str) -> str:
    """Name of an owner's drain bus: D_ and the cell, or RT for the replica."""
    return REPLICA_PORT if owner == placer.REPLICA else f"D_{owner}"


def snap_up(value: float, step: float = 0.05) -> float:
    return round(math.ceil(round(value / step, 6)) * step, 3)


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def column_pitch(placement: placer.Placement) -> float:
    """Pitch of the pair columns: the wider of the pair with its spacing and the tracks."""
    tracks = max(len(placement.cells_in_column(column)) for column in range(placement.columns))
    return snap_up(max(GEOMETRY.span + DIFF_SPACE, (tracks - 1) * TRACK_PITCH + LANE_EDGE))


def tail_widths() -> dict:
    """Finger width of each cell's tail unit, from the segmentation that the schematic reads as well."""
    widths = {}
    for cell in segmentation.CELLS:
        device = cell.tail_device()
        if (device.length, device.fingers) != (GEOMETRY.length, 1):
            raise SlotError(f"{cell.name}'s tail unit is L={device.length:g} um in {device.fingers} fingers, "
                            f"but a slot draws one finger of L={GEOMETRY.length:g} um")
        widths[cell.name] = device.finger_width
    return widths


def pair_geometry(left: str, right: str, widths: dict) -> SlotGeometry:
    """Geometry of a pair slot from its owners' width; a spare or dummy takes the width of the unit beside it."""
    owned = {owner: widths.get(owner, GEOMETRY.width) for owner in (left, right) if owner not in placer.TIED}
    found = sorted(set(owned.values()))
    if len(found) > 1:
        # both fingers of a pair are one diffusion, so they can only have one width
        raise SlotError(f"pair ({left}, {right}) cannot share a diffusion: "
                        + " and ".join(f"{owner} is {width:g} um" for owner, width in owned.items()))
    if not found or found[0] == GEOMETRY.width:
        return GEOMETRY
    try:
        return replace(GEOMETRY, width=found[0])
    except SlotError as error:
        raise SlotError(f"pair ({left}, {right}): {error}") from None


def lane_offset(pitch: float) -> float:
    """Centre of a column's VDD lane from the column's left edge, just short of the next column's tracks."""
    return round(pitch + TRACK_FIRST - TRACK / 2 - M2_SPACE - LANE_PAD / 2, 3)


def via(cell: Layout, x: float, y: float):
    """Paint a via1 centred at x in a band of JOG at y, under a met2 pad."""
    middle = y + JOG / 2
    cell.paint("via1", x - VIA / 2, middle - VIA / 2, x + VIA / 2, middle + VIA / 2)
    cell.paint("metal2", x - VIA / 2, y, x + VIA / 2, y + JOG)


def square(cell: Layout, layer: str, x: float, y: float, size: float):
    cell.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_limits(column_width: float) -> dict:
    """Most cuts of each via across and along its area: via1 to via3 in a stack on the rail, via4 in a feed.

    via1 and via2 stay inside the lane's met2 pad and within the rail's height, via3 within
    the rail's height under the column strap, and the via4 feed in one row across the strap.
    """
    return {
        "via1": (cuts_along("via1", LANE_PAD - 2 * V1_OVER), cuts_along("via1", RAIL)),
        "via2": (cuts_along("via2", LANE_PAD), cuts_along("via2", RAIL - 2 * V2_OVER)),
        "via3": (cuts_along("via3", column_width - 2 * V3_OVER), cuts_along("via3", RAIL)),
        "via4": (cuts_along("via4", column_width), 1),
    }


def drawable(across: int, along: int) -> list[int]:
    return sorted({columns * rows for columns in range(1, across + 1) for rows in range(1, along + 1)})


def array_shape(via: str, count: int, across: int, along: int) -> tuple[int, int]:
    """Columns and rows of count cuts in the fewest rows that fit across and along."""
    for rows in range(1, along + 1):
        if count % rows == 0 and count // rows <= across:
            return count // rows, rows
    raise ValueError(f"{count} {via} cuts do not fit in {across} across and {along} along")


def via_array(cell: Layout, via: str, x: float, y: float, shape: tuple[int, int]):
    """Paint a via area centred at (x, y) that Magic fills with shape's columns and rows of cuts."""
    width, height = via_span(via, shape[0]), via_span(via, shape[1])
    cell.paint(via, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def vdd_stack(cell: Layout, x: float, y: float, shapes: dict):
    """Join a row's VDD rail to the column strap above it: via1, met2 pad, via2 and via3 arrays stacked at (x, y)."""
    via_array(cell, "via1", x, y, shapes["via1"])
    pad = max(via_span("via1", shapes["via1"][1]), via_span("via2", shapes["via2"][1]) + 2 * V2_OVER)
    cell.paint("metal2", x - LANE_PAD / 2, y - pad / 2, x + LANE_PAD / 2, y + pad / 2)
    via_array(cell, "via2", x, y, shapes["via2"])
    via_array(cell, "via3", x, y, shapes["via3"])


def tail_array(placement: placer.Placement | None = None) -> Layout:
    """Draw the test cell from a placement, split and shift unless another is given."""
    placement = placement or placer.generate("split and shift")
    rows, columns = placement.rows, placement.columns
    pitch = column_pitch(placement)
    row_pitch = GEOMETRY.row_pitch
    pair_x = snap((pitch - GEOMETRY.span) / 2)
    cell = Layout(NAME)

    def slot_origin(row: int, column: int) -> tuple[float, float]:
        return round((column + 1) * pitch, 3), round((row + 1) * row_pitch, 3)

    # draw the cell pairs at their owners' width and collect each drain that needs a track
    unit = sizes.UNIT_CURRENT
    widths = tail_widths()
    drains = {}   # (column, owner) -> [(row, drain x)]
    for (row, column), slot in sorted(placement.slots.items()):
        x, y = slot_origin(row, column)
        geometry = pair_geometry(slot.left, slot.right, widths)
        found = draw_pair(cell, x + pair_x, y, slot.left, slot.right, geometry)
        for owner, drain_x in found.items():
            drains.setdefault((column, owner), []).append((row, drain_x))

    # draw the dummy ring at the same pitch
    cell.add(dummy_ring(rows, columns, pitch, pair_x))

    # run each cell's drains to its track in the column through a jog and a via
    if vias_needed("via1", 2 * unit) != 1:
        raise ValueError("a pair's drain current needs more than the one via1 of its jog")
    tracks = {}   # owner -> [(track x, top y, track current)]
    for column in range(columns):
        for index, owner in enumerate(placement.cells_in_column(column)):
            x0, _ = slot_origin(0, column)
            track_x = round(x0 + TRACK_FIRST + index * TRACK_PITCH, 3)
            for row, drain_x in drains[(column, owner)]:
                _, y = slot_origin(row, column)
                left = min(drain_x - CONTACT / 2 - M1_OVER, track_x - VIA / 2)
                right = max(drain_x + CONTACT / 2 + M1_OVER, track_x + VIA / 2)
                cell.paint("metal1", left, y, right, y + JOG)
                via(cell, track_x, y)
            top = max(slot_origin(row, column)[1] for row, _ in drains[(column, owner)]) + JOG
            slots = [placement.slot(row, column) for row, _ in drains[(column, owner)]]
            track_units = sum((slot.left == owner) + (slot.right == owner) for slot in slots)
            tracks.setdefault(owner, []).append((track_x, top, track_units * unit))

    # join each active row's VBP gates with one li bar, out to the VBP bus on the left
    bus_x2 = round(-VBP_GAP, 3)
    bus_x1 = round(bus_x2 - VBP_BUS, 3)
    _, first_y = slot_origin(0, 0)
    _, last_y = slot_origin(rows - 1, 0)
    right_end, _ = slot_origin(0, columns)
    for row in range(rows):
        _, y = slot_origin(row, 0)
        bar = y + GEOMETRY.bar_y
        cell.paint("locali", bus_x1, bar, right_end, bar + GATE_BAR)
        middle = (bus_x1 + bus_x2) / 2
        cell.paint("viali", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)
    vbp = cell.paint("metal1", bus_x1, first_y + GEOMETRY.bar_y, bus_x2, last_y + GEOMETRY.bar_y + GATE_BAR)
    cell.label("VBP", "metal1", vbp)

    # place the guard ring around the slots and the VBP bus
    slots_box = Rect(0.0, 0.0, round((columns + 2) * pitch, 3), round((rows + 2) * row_pitch, 3))
    ring = plan(Rect(bus_x1, slots_box.y1, slots_box.x2, slots_box.y2))
    cell.add(guard_ring(ring))

    # run every row's VDD rail from beside the VBP bus to the VDD ring on the right
    for row in range(-1, rows + 1):
        _, y = slot_origin(row, 0)
        rail(cell, bus_x2 + 0.2, ring.path.x2, y, bus_x2 + 0.5, slots_box.x2)

    # size the mesh for the drop shares and density, in the room that the pitch and the lanes leave
    lane = lane_offset(pitch)
    lanes = [round(slot_origin(0, column)[0] + lane, 3) for column in range(columns)]
    taps = [round(slot_origin(row, 0)[1] + GEOMETRY.rail_y + RAIL / 2, 3) for row in range(rows)]
    top_y1 = slot_origin(rows, 0)[1]
    feed_height = via_span("via4", 1)
    column_feed = round(top_y1 + TOP_GAP + feed_height / 2, 3)
    top_x1, top_x2 = ring.outer.x1, ring.outer.x2
    mesh = Mesh(tuple(lanes), tuple(taps), 2 * unit, column_feed, (top_x1, top_x2))
    widest = round(pitch - WIDE_SPACE, 3)
    room = Room(widest, {via: drawable(*limit) for via, limit in cut_limits(widest).items()})
    sizing = mesh.size(SHARES, DROP_LIMIT, room, RAIL)
    column_width = sizing.column_width
    limits = cut_limits(column_width)
    shapes = {via: array_shape(via, count, *limits[via]) for via, count in sizing.cuts.items()}

    # feed every row's VDD rail from its column strap through a via stack in the column's lane
    for x in lanes:
        for y in taps:
            vdd_stack(cell, x, y, shapes)

    # draw the column straps, their via4 feeds and the top strap over the top dummy row
    feed_top = round(column_feed + feed_height / 2, 3)
    top_y2 = round(max(top_y1 + sizing.top_width, feed_top + M5_OVER), 3)
    strap_y1 = round(taps[0] - RAIL / 2, 3)
    for x in lanes:
        for layer in ("metal3", "metal4"):
            cell.paint(layer, x - column_width / 2, strap_y1, x + column_width / 2, feed_top)
        via_array(cell, "via4", x, column_feed, shapes["via4"])
    top = cell.paint("metal5", top_x1, top_y1, top_x2, top_y2)
    for x in (top_x1, top_x2 - 2.0):
        cell.label("VDD", "metal5", Rect(x, top_y1, x + 2.0, top_y2))

    # bring the tracks down past the guard ring onto one met3 bus for each cell, so that the
    # channel below can leave each bus on met4 at any x without meeting a met2 track
    if max(vias_needed("via2", track_current) for items in tracks.values() for _, _, track_current in items) != 1:
        raise ValueError("a drain track carries more than one via2 can take")
    channel_top = round(ring.outer.y1 - CHANNEL_GAP, 3)
    owners = [name for name in placer.DRAINED if name in tracks]
    buses = []
    bus_top = channel_top
    for owner in owners:
        current = placer.UNITS[owner] * unit
        height = max(round_up(density_width(("metal3",), current)), CHANNEL_BUS)
        bus_y = round(bus_top - height, 3)
        bus_top = round(bus_y - CHANNEL_SPACE, 3)
        xs = [track_x for track_x, _, _ in tracks[owner]]
        left, right = min(xs) - VIA2 / 2 - M3_OVER, max(xs) + VIA2 / 2 + M3_OVER
        if right - left < BUS_MIN:
            right = left + BUS_MIN
        bus = cell.paint("metal3", left, bus_y, right, bus_y + height)
        cell.label(drain_port(owner), "metal3", bus)
        buses.append({"name": drain_port(owner), "layer": "metal3", "direction": "horizontal", "current": current,
                      "point": [round((left + right) / 2, 3), round(bus_y + height / 2, 3)]})
        middle = round(bus_y + height / 2, 3)
        for track_x, track_top, _ in tracks[owner]:
            cell.paint("metal2", track_x - TRACK / 2, middle, track_x + TRACK / 2, track_top)
            cell.paint("metal2", track_x - VIA2 / 2, middle - VIA2_PAD / 2, track_x + VIA2 / 2, middle + VIA2_PAD / 2)
            square(cell, "via2", track_x, middle, VIA2)
    buses.append({"name": "VBP", "layer": "metal1", "direction": "vertical", "current": 0.0,
                  "point": [round((vbp.x1 + vbp.x2) / 2, 3), round((vbp.y1 + vbp.y2) / 2, 3)]})

    # describe what the layout check holds the drawing to
    slot_x, slot_y = slot_origin(0, 0)
    cell.description = {
        "cell": NAME,
        "generator": "diomat/cells/tail_array.py",
        "grid": GRID,
        "sequence": placement.name,
        "tracks": max(len(placement.cells_in_column(column)) for column in range(columns)),
        "slots": {
            "rows": rows,
            "columns": columns,
            "origin": [slot_x, slot_y],
            "pitch": [pitch, row_pitch],
            "diffusion": [pair_x, GEOMETRY.diff_y, round(pair_x + GEOMETRY.span, 3), GEOMETRY.diffusion_top],
            "gate_length": GEOMETRY.length,
        },
        "dummy_ring": {"rings": 1},
        "guard_ring": {
            "tap_pitch": ring.pitch,
            "path": [ring.path.x1, ring.path.y1, ring.path.x2, ring.path.y2],
        },
        "straps": {
            "celsius": 125.0,
            "drop_limit": DROP_LIMIT,
            "shares": {"columns": SHARES.columns, "top": SHARES.top, "stacks": SHARES.stacks},
            "columns": lanes,
            "rows": taps,
            "row_current": 2 * unit,
            "column_feed": column_feed,
            "column_layers": list(mesh.column_layers),
            "column_width": column_width,
            "top_layer": mesh.top_layer,
            "top_width": round(top_y2 - top_y1, 3),
            "top_feeds": [top_x1, top_x2],
            "top_y": round((top.y1 + top.y2) / 2, 3),
            "rail_layer": "metal1",
            "rail_width": RAIL,
            "stack_cuts": {via: sizing.cuts[via] for via in ("via1", "via2", "via3")},
            "feed_cuts": sizing.cuts["via4"],
            "stack_windows": {
                "via1": [-LANE_PAD / 2, -RAIL / 2, LANE_PAD / 2, RAIL / 2],
                "via2": [-LANE_PAD / 2, -RAIL / 2, LANE_PAD / 2, RAIL / 2],
                "via3": [-column_width / 2, -RAIL / 2, column_width / 2, RAIL / 2],
            },
            "feed_window": [-column_width / 2, -feed_height / 2, column_width / 2, feed_height / 2],
            "buses": buses,
        },
    }
    return cell


def schematic_text() -> str:
    """The test cell's netlist: one tail device a cell and one for the replica, its units as m; the dummies are left out."""
    tail = sizes.UNIT.tail
    cells = {cell.name: cell for cell in segmentation.CELLS}
    model = sizes.MODEL
    lines = [
        f"* {NAME} is generated by diomat/cells/tail_array.py ({COMMAND} --schematic).",
        "* Edit diomat/design/sizes.py, diomat/primitives/placer.py or the generator and run it again"
        " instead of editing this file.",
        "* The shorted dummies of the ring and of the array and the spare are not listed; LVS drops them.",
        f".subckt {NAME} {' '.join(PORTS)}",
    ]
    for name in placer.CELLS:
        device = cells[name].tail_device()
        lines.append(f"XM{name} D_{name} VBP VDD VDD {model} L={device.length:g} W={device.finger_width:g} "
                     f"nf={device.fingers} m={placer.UNITS[name]}")
    lines.append(f"XM{placer.REPLICA} {REPLICA_PORT} VBP VDD VDD {model} L={tail.length:g} W={tail.finger_width:g} "
                 f"nf={tail.fingers} m={placer.UNITS[placer.REPLICA]}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    return files.schematic_command(COMMAND, "Write the tail array's schematic netlist", SCHEMATIC, schematic_text, argv)


if __name__ == "__main__":
    sys.exit(cli.run(main))
