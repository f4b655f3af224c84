"""Tail array test cell: 32 by 32 tail slots, the dummy ring and the guard ring

The slots are placed by split and shift. Each cell's drains run down on met2 tracks, one
track for each cell in each pair column, past the bottom of the array and the guard ring
into a channel of m1 buses, one bus for each cell, where the test cell joins them. The
VBP gates of a row share one li bar, joined on the left to the VBP bus. The VDD rails of
the rows end on the guard ring's VDD ring on the right.
"""

import argparse
import math
import sys
from pathlib import Path

from diomat import cli, files, sizes
from diomat.magic import GRID, Layout, Rect
from diomat.primitives import placer
from diomat.primitives.dummy_ring import dummy_ring
from diomat.primitives.fingers import CONTACT, GATE_BAR, LI_OVER, M1_OVER, VIA
from diomat.primitives.guard_ring import guard_ring, plan
from diomat.primitives.tail_slot import DIFF_SPACE, DIFF_Y, GEOMETRY, JOG, draw_pair, rail

NAME = "tail_array"
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / f"{NAME}.spice"
COMMAND = "python3 -m diomat.tail_array"
TRACK_PITCH = 0.35
TRACK = 0.14
TRACK_FIRST = 0.2     # first track's centre from the column's left edge
COLUMN_EDGE = 0.4     # last track of one column to the first of the next
VBP_BUS = 0.6
VBP_GAP = 0.6         # VBP bus to the dummy column's slot edge
BUS = JOG             # height of a channel bus
BUS_PITCH = 0.46
BUS_MIN = 1.0
CHANNEL_GAP = 1.0     # p+ ring to the first channel bus
PORTS = ["VDD", "VSS", "VBP"] + [f"D_{name}" for name in placer.CELLS]


def snap_up(value: float, step: float = 0.05) -> float:
    return round(math.ceil(round(value / step, 6)) * step, 3)


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def column_pitch(placement: placer.Placement) -> float:
    """Pitch of the pair columns: the wider of the pair with its spacing and the tracks."""
    tracks = max(len(placement.cells_in_column(column)) for column in range(placement.columns))
    return snap_up(max(GEOMETRY.span + DIFF_SPACE, (tracks - 1) * TRACK_PITCH + COLUMN_EDGE))


def via(cell: Layout, x: float, y: float):
    """Paint a via1 centred at x in a band of JOG from y, with its met2 pad as tall as the band."""
    middle = y + JOG / 2
    cell.paint("via1", x - VIA / 2, middle - VIA / 2, x + VIA / 2, middle + VIA / 2)
    cell.paint("metal2", x - VIA / 2, y, x + VIA / 2, y + JOG)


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

    # draw the cell pairs and collect each drain that needs a track
    drains = {}   # (column, owner) -> [(row, drain x)]
    for (row, column), slot in sorted(placement.slots.items()):
        x, y = slot_origin(row, column)
        found = draw_pair(cell, x + pair_x, y, slot.left, slot.right)
        for owner, drain_x in found.items():
            drains.setdefault((column, owner), []).append((row, drain_x))

    # draw the dummy ring at the same pitch
    cell.add(dummy_ring(rows, columns, pitch, pair_x))

    # run each cell's drains to its track in the column through a jog and a via
    tracks = {}   # owner -> [(track x, top y)]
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
            tracks.setdefault(owner, []).append((track_x, top))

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

    # bring the tracks down past the guard ring into one m1 bus for each cell
    channel_top = round(ring.outer.y1 - CHANNEL_GAP, 3)
    owners = [name for name in placer.CELLS if name in tracks]
    for index, owner in enumerate(owners):
        bus_y = round(channel_top - BUS - index * BUS_PITCH, 3)
        xs = [track_x for track_x, _ in tracks[owner]]
        left, right = min(xs) - VIA / 2, max(xs) + VIA / 2
        if right - left < BUS_MIN:
            right = left + BUS_MIN
        bus = cell.paint("metal1", left, bus_y, right, bus_y + BUS)
        cell.label(f"D_{owner}", "metal1", bus)
        for track_x, top in tracks[owner]:
            cell.paint("metal2", track_x - TRACK / 2, bus_y, track_x + TRACK / 2, top)
            via(cell, track_x, bus_y)

    # describe what the layout check holds the drawing to
    slot_x, slot_y = slot_origin(0, 0)
    cell.description = {
        "cell": NAME,
        "generator": "diomat/tail_array.py",
        "grid": GRID,
        "sequence": placement.name,
        "slots": {
            "rows": rows,
            "columns": columns,
            "origin": [slot_x, slot_y],
            "pitch": [pitch, row_pitch],
            "diffusion": [pair_x, DIFF_Y, round(pair_x + GEOMETRY.span, 3), GEOMETRY.diffusion_top],
            "gate_length": GEOMETRY.length,
        },
        "dummy_ring": {"rings": 1},
        "guard_ring": {
            "tap_pitch": ring.pitch,
            "path": [ring.path.x1, ring.path.y1, ring.path.x2, ring.path.y2],
        },
    }
    return cell


def schematic_text() -> str:
    """The test cell's netlist: one tail device a cell, its units as m; the dummies are left out."""
    tail = sizes.UNIT.tail
    model = sizes.MODEL
    lines = [
        f"* {NAME} is generated by diomat/tail_array.py ({COMMAND} --schematic).",
        "* Edit diomat/sizes.py, diomat/primitives/placer.py or the generator and run it again"
        " instead of editing this file.",
        "* The shorted dummies of the ring and the spare are not listed; LVS drops them.",
        f".subckt {NAME} {' '.join(PORTS)}",
    ]
    for name in placer.CELLS:
        lines.append(f"XM{name} D_{name} VBP VDD VDD {model} L={tail.length:g} W={tail.finger_width:g} "
                     f"nf={tail.fingers} m={placer.UNITS[name]}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the tail array's schematic netlist")
    parser.add_argument("--schematic", type=Path, nargs="?", const=SCHEMATIC, metavar="PATH",
                        help=f"write the netlist (default {SCHEMATIC.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    if args.schematic is None:
        parser.error("nothing to do: give --schematic")
    files.write_text(args.schematic, schematic_text())
    print(f"wrote {args.schematic}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
