"""DNL at the carry codes of the carry bench"""

import sys
from pathlib import Path

import numpy as np

from diomat import cli, wrdata
from diomat.cli import FlowError

FILE_NAME = "carry.txt"
# wrdata writes each vector beside its own copy of the sweep: i(vmp), i(vmn), v(code)
COLUMNS = 6
LOAD_OHM = 37.5
# Every cell is steered to one output or the other, so the sum of both output currents moves with the
# code only through the cells' output conductance, smoothly. A point more than 0.1 uA (0.004 LSB) off
# a quadratic in the code is no solution of the circuit. On the dac10 schematic the sum lies within
# 0.03 uA of its quadratic at every corner, and a false solution seen once stood 1.16 uA off.
SUM_TOLERANCE = 1e-7
FULL_CODE = 1023
# v(code) comes from a behavioural source and must sit on its integer code
CODE_TOLERANCE = 1e-6


class CarryError(FlowError):
    pass


def carry_codes() -> list[int]:
    """Codes of the carry sweep in rising order: 0, both sides of every carry of 8 codes, 1023."""
    codes = {0, FULL_CODE}
    for k in range(1, (FULL_CODE + 1) // 8):
        codes.update((8 * k - 1, 8 * k))
    return sorted(codes)


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """The codes and the output voltages (37.5 ohm times the IOUTP current) of the sweep."""
    data = wrdata.read(path, COLUMNS, CarryError)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise CarryError(f"{path} line {int(bad[0]) + 1} holds a value that is not a number")
    wrdata.scale(data, path, "sweep", CarryError)
    positive, negative, code = data[:, 1], data[:, 3], data[:, 5]

    # refuse a point whose total output current leaves the smooth curve of the others
    if code.size < 4:
        raise CarryError(f"{path} holds {code.size} points, too few to check them against each other")
    total = positive + negative
    residual = np.abs(total - np.polyval(np.polyfit(code, total, 2), code))
    worst = int(np.argmax(residual))
    if residual[worst] > SUM_TOLERANCE:
        raise CarryError(f"{path} line {worst + 1}: the sum of the output currents lies {residual[worst]:.3g} A "
                         f"off a quadratic in the code, more than {SUM_TOLERANCE:g} A")

    codes = np.rint(code)
    off = np.flatnonzero(np.abs(code - codes) > CODE_TOLERANCE)
    if off.size:
        line = int(off[0]) + 1
        raise CarryError(f"{path} line {line}: the code {code[line - 1]:.9g} is not an integer")
    return codes.astype(int), LOAD_OHM * positive


def carry_dnl(codes, volts, expected: list[int] | None = None) -> dict[int, float]:
    """DNL in LSB at the upper code of every carry, the LSB taken from codes 0 and 1023 of the same sweep."""
    expected = carry_codes() if expected is None else list(expected)
    codes = [int(code) for code in codes]
    if codes != expected:
        first = next((index for index, (got, want) in enumerate(zip(codes, expected)) if got != want),
                     min(len(codes), len(expected)))
        raise CarryError(f"the sweep holds {len(codes)} codes where {len(expected)} are expected; "
                         f"they differ first at point {first}")
    level = dict(zip(codes, (float(value) for value in volts)))
    if 0 not in level or FULL_CODE not in level:
        raise CarryError(f"the sweep lacks code 0 or code {FULL_CODE}, which give the LSB")
    lsb = (level[FULL_CODE] - level[0]) / FULL_CODE
    if not lsb > 0.0:
        raise CarryError(f"the output at code {FULL_CODE} ({level[FULL_CODE]:.6g} V) is not above "
                         f"the output at code 0 ({level[0]:.6g} V)")
    found = {}
    for code in codes:
        if code % 8 == 0 and code > 0 and code - 1 in level:
            found[code] = (level[code] - level[code - 1]) / lsb - 1.0
    if not found:
        raise CarryError("the sweep holds no carry")
    return found


def worst(dnl: dict[int, float], step: int = 8) -> tuple[int, float]:
    """The carry of largest |DNL| among those whose code is a multiple of step, the lower code on a tie."""
    chosen = [(code, value) for code, value in sorted(dnl.items()) if code % step == 0]
    if not chosen:
        raise CarryError(f"no carry at a multiple of {step}")
    return max(chosen, key=lambda item: (abs(item[1]), -item[0]))


def figures(dnl: dict[int, float]) -> dict[str, float]:
    """The largest |DNL| of all carries, of the MSB carries and of the sub-MSB carries, with the worst code."""
    code, value = worst(dnl)
    msb_code, msb_value = worst(dnl, 32)
    sub = {key: value for key, value in dnl.items() if key % 32}
    found = {"dnl_max_lsb": abs(value), "dnl_worst_code": float(code), "dnl_worst_lsb": value,
             "msb_dnl_max_lsb": abs(msb_value)}
    if sub:
        found["sub_dnl_max_lsb"] = abs(worst(sub)[1])
    return found


def measure(path: Path, expected: list[int] | None = None) -> dict[str, float]:
    codes, volts = read_sweep(path)
    print(f"read {codes.size} codes from {path}, IOUTP {volts[0]:.6f} V at code {codes[0]} "
          f"and {volts[-1]:.6f} V at code {codes[-1]}", flush=True)
    return figures(carry_dnl(codes, volts, expected))


def main(argv=None) -> int:
    return wrdata.post(argv, "python3 -m diomat.benches.carry", "DNL at the carry codes of the carry bench", FILE_NAME,
                       measure, CarryError)


if __name__ == "__main__":
    sys.exit(cli.run(main))
