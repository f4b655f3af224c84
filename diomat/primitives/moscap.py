"""MOS capacitor"""

from diomat.primitives.fingers import (BUS, CONTACT, LI_OVER, M1_OVER, M1_STRIP, Row, draw_row, gate_bar_y,
                                       place_via)
from diomat.primitives.magic import Layout


def cap_row(width: float, length: float, fingers: int, plate: str, rail: str) -> Row:
    """pfet fingers with every source and drain column on the rail and every gate on the plate net."""
    return Row(width, length, [plate] * fingers, [rail] * (fingers + 1))


def draw(cell: Layout, row: Row, x: float, y: float, rail_y: float, plate_y: float) -> float:
    """Paint the cap with its diffusion's lower left corner at (x, y).

    Every column runs down to the rail's m2 bus at rail_y, and an m1 stub over the middle
    gate takes the plate's gate bar up to its m2 track at plate_y. Returns the stub's x.
    """
    plate = row.gates[0]
    if set(row.gates) != {plate} or len(set(row.columns)) != 1:
        raise ValueError("a MOS capacitor has one plate net and one rail net")
    draw_row(cell, row, x, y, [plate], {}, {row.columns[0]: rail_y})

    # take the plate up from the middle gate
    middle = x + row.gate_x(len(row.gates) // 2) + row.length / 2
    bar = y + gate_bar_y(row, 0)
    cell.paint("viali", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)
    cell.paint("metal1", middle - M1_STRIP / 2, bar + LI_OVER - M1_OVER, middle + M1_STRIP / 2, plate_y + BUS)
    place_via(cell, middle, plate_y + BUS / 2)
    return middle
