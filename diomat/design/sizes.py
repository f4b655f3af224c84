"""Unit sizes"""

from dataclasses import dataclass

UNIT_CURRENT = 26.07e-6
FULL_SCALE_CURRENT = 1023 * UNIT_CURRENT
LOAD_OHM = 37.5
VDD = 3.3
IOUT_FULL_SCALE = 1.0
MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


@dataclass(frozen=True)
class Device:
    """One device of a unit, drawn as fingers of equal width."""
    width: float
    length: float
    fingers: int = 1

    @property
    def finger_width(self) -> float:
        return round(self.width / self.fingers, 3)


@dataclass(frozen=True)
class UnitSizes:
    tail: Device
    cascode: Device
    switch: Device


# chosen sizes of one unit
UNIT = UnitSizes(
    tail=Device(width=3.75, length=2.0),
    cascode=Device(width=20.0, length=2.0),
    switch=Device(width=10.0, length=0.5),
)

# cells of the segmentation (name, units)
CELLS = {"msb": 32, "sub": 8, "lsb": 1}
