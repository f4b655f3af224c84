"""Finger rows of 5 V pfets"""

from dataclasses import dataclass

from diomat.primitives.magic import Layout

# drawn rules for the 5 V devices, in um
SD = 0.45             # source or drain column between gates
CONTACT = 0.17
CONTACT_INSET = 0.14  # contact from the column edge
DIFF_CONTACT = 0.1    # contact from the diffusion's top and bottom
LI_OVER = 0.08
M1_OVER = 0.06
M1_STRIP = CONTACT + 2 * M1_OVER
POLY_CONTACT_GAP = 0.4  # diffusion edge to the first poly contact
GATE_BAR = 0.33       # li bar over the poly contacts
GATE_PITCH = 0.8      # between stacked gate bars
VIA = 0.26            # drawn via1 with its cut enclosed
VIA_SPACE = 0.1
BUS = 0.8


@dataclass
class Row:
    """One diffusion strip with its gates, columns and buses, placed with its diffusion at y = 0."""
    width: float            # finger width (diffusion height)
    length: float
    gates: list             # net of each gate, left to right
    columns: list           # net of each source or drain column, one more than gates

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError("a row needs one more column than gates")
        if self.width < 0.42 or self.length < 0.5:
            raise ValueError(f"finger {self.width} x {self.length} um is under the 5 V minimum")

    @property
    def pitch(self) -> float:
        return SD + self.length

    @property
    def span(self) -> float:
        return len(self.gates) * self.pitch + SD

    def column_x(self, index: int) -> float:
        return index * self.pitch

    def gate_x(self, index: int) -> float:
        return index * self.pitch + SD


def gate_bar_y(row: Row, level: int) -> float:
    """Bottom of the li bar of gate group `level` above the diffusion."""
    return row.width + POLY_CONTACT_GAP + level * GATE_PITCH


def draw_row(cell: Layout, row: Row, x0: float, y0: float, gate_order: list,
             up: dict, down: dict) -> dict:
    """Paint a finger row.

    gate_order lists the gate nets bottom to top; each gets its own li bar above the diffusion.
    up and down map a column net to the y of the m2 bus that its m1 strips reach.
    Returns the x extent of each gate bar.
    """
    top = y0 + row.width

    # draw the diffusion
    cell.paint("mvpdiff", x0, y0, x0 + row.span, top)

    # draw the gates up to their bars
    bars = {}
    for index, net in enumerate(row.gates):
        level = gate_order.index(net)
        bar = y0 + gate_bar_y(row, level)
        x = x0 + row.gate_x(index)
        cell.paint("poly", x, y0 - 0.13, x + row.length, bar + GATE_BAR)
        middle = x + row.length / 2
        cell.paint("polycont", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)
        low, high = bars.get(net, (middle, middle))
        bars[net] = (min(low, middle), max(high, middle))
    for net, (low, high) in bars.items():
        bar = y0 + gate_bar_y(row, gate_order.index(net))
        cell.paint("locali", low - CONTACT / 2 - LI_OVER, bar, high + CONTACT / 2 + LI_OVER, bar + GATE_BAR)

    # contact the columns and run their strips to the buses
    for index, net in enumerate(row.columns):
        x = x0 + row.column_x(index) + CONTACT_INSET
        cell.paint("mvpdc", x, y0 + DIFF_CONTACT, x + CONTACT, top - DIFF_CONTACT)
        cell.paint("locali", x, y0 + DIFF_CONTACT - LI_OVER, x + CONTACT, top - DIFF_CONTACT + LI_OVER)
        cell.paint("viali", x, y0 + DIFF_CONTACT, x + CONTACT, top - DIFF_CONTACT)
        strip_low, strip_high = y0 + DIFF_CONTACT - M1_OVER, top - DIFF_CONTACT + M1_OVER
        if net in up:
            strip_high = up[net] + BUS
        elif net in down:
            strip_low = down[net]
        else:
            raise ValueError(f"column net {net} has no bus")
        left = x - M1_OVER
        cell.paint("metal1", left, strip_low, left + M1_STRIP, strip_high)
        bus = up.get(net, down.get(net))
        middle = x + CONTACT / 2
        place_via(cell, middle, bus + BUS / 2)
    return bars


def place_via(cell: Layout, x: float, y: float):
    """Paint a via1, unless one on the same bus is too close; the bus's m1 joins the strips there."""
    for layer, rect in cell.shapes:
        if layer == "via1" and abs(rect.y1 + VIA / 2 - y) < 1e-6 and abs(rect.x1 + VIA / 2 - x) < VIA + VIA_SPACE:
            return
    cell.paint("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
