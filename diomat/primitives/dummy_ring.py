"""Dummy ring: one ring of shorted dummy tails around the tail array

The ring's slots are pair slots at the array's own pitch, one row below and one above the
array and one column on each side, corners included. Every dummy has its gate, source and
drain on VDD.
"""

from diomat.primitives.magic import Layout
from diomat.primitives.tail_slot import GEOMETRY, RAIL, SlotGeometry, draw_pair

DUMMY = "dummy"


def ring_slots(rows: int, columns: int) -> list[tuple[int, int]]:
    """Slots of the ring as (row, column), row -1 and column -1 lying outside the array."""
    slots = [(row, column) for row in (-1, rows) for column in range(-1, columns + 1)]
    slots += [(row, column) for column in (-1, columns) for row in range(rows)]
    return sorted(slots)


def dummy_ring(rows: int, columns: int, pitch: float, pair_x: float,
               geometry: SlotGeometry = GEOMETRY) -> Layout:
    """Draw the ring with slot (row, column) at x = (column + 1) * pitch, y = (row + 1) * row pitch."""
    cell = Layout("dummy_ring")
    for row, column in ring_slots(rows, columns):
        x = round((column + 1) * pitch, 3)
        y = round((row + 1) * geometry.row_pitch, 3)
        draw_pair(cell, x + pair_x, y, DUMMY, DUMMY, geometry)
        # give the slot its piece of the VDD rail, so the ring is whole on its own
        cell.paint("metal1", x, y + geometry.rail_y, x + pitch, y + geometry.rail_y + RAIL)
    return cell
