"""Cell currents of the linearity bench"""

import sys
from pathlib import Path

import numpy as np

from diomat import cli, wrdata
from diomat.cli import FlowError
from diomat.design import linearity

FILE_NAME = "linearity.txt"
# wrdata writes each vector beside its own copy of the sweep: i(vmp), i(vmn), v(ioutp)
COLUMNS = 6
CELLS = linearity.CELLS

# sweep points: all off, each cell alone on IOUTP, then all on with IOUTP at 0 V and at 1.0 V
ALL_OFF = 0
FIRST_CELL = 1
ALL_ON_LOW = FIRST_CELL + CELLS
ALL_ON_HIGH = ALL_ON_LOW + 1
POINTS = ALL_ON_HIGH + 1
HIGH_VOLTS = 1.0

# Both outputs sit at 0 V up to the all-on point at 0 V, so every tail's current goes to one output or
# the other and their sum must not move from point to point. A point more than 0.1 uA (0.004 LSB) off
# is no solution of the circuit, as with the carry sweep, where a false solution stood 1.16 uA off.
SUM_TOLERANCE = 1e-7
VOLT_TOLERANCE = 1e-6


class CellCurrentError(FlowError):
    pass


def sweep_states() -> list[np.ndarray]:
    """Which cells each point of the sweep steers to IOUTP, True where steered there."""
    states = [np.zeros(CELLS, dtype=bool)]
    for cell in range(CELLS):
        alone = np.zeros(CELLS, dtype=bool)
        alone[cell] = True
        states.append(alone)
    states += [np.ones(CELLS, dtype=bool), np.ones(CELLS, dtype=bool)]
    return states


def ioutp_volts() -> list[float]:
    """The IOUTP hold at every point of the sweep."""
    return [0.0] * ALL_ON_HIGH + [HIGH_VOLTS]


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The IOUTP current, the IOUTN current and the IOUTP voltage at each of the 40 points."""
    data = wrdata.read(path, COLUMNS, CellCurrentError)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise CellCurrentError(f"{path} line {int(bad[0]) + 1} holds a value that is not a number")
    index = wrdata.scale(data, path, "sweep", CellCurrentError)
    if index.size != POINTS or not np.array_equal(index, np.arange(POINTS)):
        raise CellCurrentError(f"{path} holds a sweep of {index.size} points, not the indices 0 to {POINTS - 1}")
    positive, negative, volts = data[:, 1], data[:, 3], data[:, 5]

    # refuse a hold that is not where the bench puts it
    off = np.flatnonzero(np.abs(volts - ioutp_volts()) > VOLT_TOLERANCE)
    if off.size:
        point = int(off[0])
        raise CellCurrentError(f"{path} line {point + 1}: IOUTP is at {volts[point]:.6g} V, "
                               f"not {ioutp_volts()[point]:g} V")

    # refuse a point whose total current leaves the others
    total = (positive + negative)[:ALL_ON_HIGH]
    spread = np.abs(total - np.median(total))
    worst = int(np.argmax(spread))
    if spread[worst] > SUM_TOLERANCE:
        raise CellCurrentError(f"{path} line {worst + 1}: the sum of the output currents lies {spread[worst]:.3g} A "
                               f"off the other points, more than {SUM_TOLERANCE:g} A")
    return positive, negative, volts


def cell_currents(positive: np.ndarray, volts: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The 37 cell currents into IOUTP at 0 V, and their output conductances shared by unit count."""
    currents = positive[FIRST_CELL:ALL_ON_LOW] - positive[ALL_OFF]
    low = np.flatnonzero(currents <= 0.0)
    if low.size:
        cell = int(low[0])
        raise CellCurrentError(f"cell {cell} alone adds {currents[cell]:.6g} A to IOUTP, not a positive current")

    # refuse a sweep whose cells do not add up to the all-on point
    together = positive[ALL_ON_LOW] - positive[ALL_OFF]
    if abs(currents.sum() - together) > SUM_TOLERANCE:
        raise CellCurrentError(f"the cells alone add up to {currents.sum():.9g} A, but all on give {together:.9g} A")

    # The source at IOUTP takes the cells' current, so a higher IOUTP lowers it and the conductance is -dI/dV.
    conductance = (positive[ALL_ON_LOW] - positive[ALL_ON_HIGH]) / (volts[ALL_ON_HIGH] - volts[ALL_ON_LOW])
    if not conductance > 0.0:
        raise CellCurrentError(f"the array's output conductance comes out at {conductance:.6g} S, not positive")
    return currents, conductance * linearity.CELL_UNITS / linearity.UNITS


def figures(currents: np.ndarray, conductances: np.ndarray) -> dict[str, float]:
    """The linearity figures of one sample, judged by the yield rows and the SFDR row."""
    result = linearity.linearity(linearity.output_levels(currents, conductances))
    return {**result.figures(), "dnl_worst_code": float(result.dnl_worst_code),
            "inl_worst_code": float(result.inl_worst_code),
            "sfdr_db": linearity.loop_sfdr_db(currents, conductances),
            "full_scale_ma": 1e3 * float(currents.sum()), "gout_us": 1e6 * float(conductances.sum())}


def measure(path: Path) -> dict[str, float]:
    positive, _, volts = read_sweep(path)
    currents, conductances = cell_currents(positive, volts)
    print(f"read {POINTS} points from {path}: {1e3 * currents.sum():.6f} mA over the 37 cells, "
          f"{1e9 * conductances.sum():.3f} nS of output conductance, {1e12 * positive[ALL_OFF]:.3f} pA "
          f"into IOUTP with every cell off", flush=True)
    return figures(currents, conductances)


def main(argv=None) -> int:
    return wrdata.post(argv, "python3 -m diomat.benches.cell_currents",
                       "DNL, INL and SFDR from the cell currents of the linearity bench", FILE_NAME, measure,
                       CellCurrentError)


if __name__ == "__main__":
    sys.exit(cli.run(main))
