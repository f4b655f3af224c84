"""Segmentation and finger rule"""

import math
from dataclasses import dataclass

from diomat.design import sizes

# cells in thermometer order, with their unit counts
MSB = [f"m{index}" for index in range(31)]
SUB = [f"s{index}" for index in range(3)]
BINARY = ["b4", "b2", "b1"]
CELL_UNITS = {**{name: 32 for name in MSB}, **{name: 8 for name in SUB}, "b4": 4, "b2": 2, "b1": 1}
CELL_NAMES = MSB + SUB + BINARY

# tail units of the bias's replica, drawn in the tail array beside the cells
REPLICA_UNITS = 8

# the kit's pfet_g5v0d10v5 models end at W 100 um, so no finger is drawn wider than this
MAX_FINGER = 80.0
GRID = 0.005

# control buses in port order: the MSB thermometer, the sub-MSB thermometer, the binary bits
BUSES = (("T", MSB), ("S", SUB), ("B", BINARY))


class SegmentationError(ValueError):
    pass


@dataclass(frozen=True)
class Fingers:
    """A device drawn as count fingers of one width."""
    count: int
    width: float

    @property
    def total(self) -> float:
        return round(self.count * self.width, 3)


def fingers(width: float, limit: float = MAX_FINGER) -> Fingers:
    """Cut a device into the fewest equal fingers of at most limit um on the grid."""
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
        raise SegmentationError(f"a device width must be a positive number, not {width!r}")
    if not limit > 0:
        raise SegmentationError(f"the finger limit must be positive, not {limit!r}")
    count = math.ceil(round(width / limit, 9))
    finger = width / count
    steps = round(finger / GRID)
    if steps < 1 or abs(steps * GRID - finger) > 1e-9:
        raise SegmentationError(f"{width:g} um does not split into {count} equal fingers on the {GRID:g} um grid")
    return Fingers(count, round(steps * GRID, 3))


@dataclass(frozen=True)
class Cell:
    """One current cell: its units, the bus and bit that steer it, and its inner nodes."""
    name: str
    units: int
    bus: str
    bit: int

    @property
    def on(self) -> str:
        """Gate of the switch to IOUTP, at 0 V to steer the cell there."""
        return f"{self.bus}[{self.bit}]"

    @property
    def off(self) -> str:
        """Gate of the switch to IOUTN."""
        return f"{self.bus}B[{self.bit}]"

    @property
    def tail(self) -> str:
        return f"tail_{self.name}"

    @property
    def casc(self) -> str:
        return f"casc_{self.name}"

    def tail_device(self, unit: sizes.UnitSizes = sizes.UNIT) -> sizes.Device:
        """One tail unit of this cell, as the schematic and the layout draw it."""
        return unit.tail

    def cascode(self, unit: sizes.UnitSizes = sizes.UNIT) -> Fingers:
        return fingers(self.units * unit.cascode.width)

    def switch(self, unit: sizes.UnitSizes = sizes.UNIT) -> Fingers:
        return fingers(self.units * unit.switch.width)


def cells() -> list[Cell]:
    """Every cell in thermometer order, the thermometer cells on their index and the binary cells on their weight."""
    found = []
    for bus, names in BUSES:
        for index, name in enumerate(names):
            units = CELL_UNITS[name]
            if bus == "B":
                bit = units.bit_length() - 1
                if units != 1 << bit:
                    raise SegmentationError(f"binary cell {name} has {units} units, not a power of two")
            else:
                bit = index
            found.append(Cell(name, units, bus, bit))
    if [cell.name for cell in found] != CELL_NAMES:
        raise SegmentationError("the control buses do not cover the cells in order")
    for bus, _ in BUSES:
        bits = sorted(cell.bit for cell in found if cell.bus == bus)
        if bits != list(range(len(bits))):
            raise SegmentationError(f"bus {bus} has bits {bits}, not 0 to {len(bits) - 1} once each")
    return found


CELLS = cells()


def width(bus: str) -> int:
    """Number of bits of one control bus."""
    return sum(1 for cell in CELLS if cell.bus == bus)


def control_ports() -> list[str]:
    """The control ports of the array in port order, each bus and then its complement."""
    ports = []
    for bus, _ in BUSES:
        ports += [f"{bus}[{width(bus) - 1}:0]", f"{bus}B[{width(bus) - 1}:0]"]
    return ports
