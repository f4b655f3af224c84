"""Full-scale settling of the settle bench"""

import sys
from pathlib import Path

import numpy as np

from diomat import cli, wrdata
from diomat.benches.transient import SettleError, final_value, settle
from diomat.cli import FlowError
from diomat.design.conditions import FULL_CODE as CODES, GAIN_LIMIT, IDEAL_FULL_SCALE

FILE_NAME = "settle.txt"
COLUMNS = 4
# the final value is the mean of the last 1 ns, and the last 2 ns must lie inside the band
FINAL_WINDOW = 1e-9
HOLD_WINDOW = 2e-9
# the run must reach the 10 ns limit plus the hold window past the gate edge
LEAST_RUN = 12e-9
BAND_LSB = 0.5


class SettleBenchError(FlowError):
    pass


def read_waveforms(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, IOUTP and the on gate from the deck's wrdata file."""
    data = wrdata.read(path, COLUMNS, SettleBenchError)
    return wrdata.scale(data, path, "time", SettleBenchError), data[:, 1], data[:, 3]


def gate_midpoint(time: np.ndarray, gate: np.ndarray) -> float:
    """The instant at which the on gate passes halfway between its first and last values, which it must do once."""
    if not (np.isfinite(time).all() and np.isfinite(gate).all()):
        raise SettleBenchError("the gate waveform holds a value that is not a number")
    first, last = float(gate[0]), float(gate[-1])
    if not first - last > 1.0:
        raise SettleBenchError(f"the on gate does not fall (from {first:.4g} V to {last:.4g} V)")
    level = (first + last) / 2
    above = gate > level
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise SettleBenchError(f"the on gate passes its midpoint {crossings.size} times, not once")
    index = int(crossings[0])
    fraction = (gate[index] - level) / (gate[index] - gate[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def measure(path: Path) -> dict[str, float]:
    """settle_ns from the gate edge's midpoint, or SettleBenchError when the run cannot be judged."""
    time, output, gate = read_waveforms(path)
    print(f"read {time.size} points from {path}, {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns", flush=True)
    start = gate_midpoint(time, gate)
    try:
        final = final_value(time, output, start=start, window=FINAL_WINDOW, least_run=LEAST_RUN)
        if final <= 0.0:
            raise SettleBenchError(f"final IOUTP is {final:.6g} V, the DAC gives no output")
        gain = final / IDEAL_FULL_SCALE - 1.0
        if abs(gain) > GAIN_LIMIT:
            raise SettleBenchError(f"final IOUTP {final:.6f} V lies {100 * gain:+.2f} % from the ideal "
                                   f"{IDEAL_FULL_SCALE:.4f} V, beyond +/-{100 * GAIN_LIMIT:g} %")
        result = settle(time, output, start=start, window=FINAL_WINDOW, least_run=LEAST_RUN,
                        band=BAND_LSB * final / CODES, hold=HOLD_WINDOW)
    except SettleError as error:
        raise SettleBenchError(f"IOUTP: {error}") from error
    after = time >= start
    return {"settle_ns": result.seconds * 1e9,
            "final_v": result.final,
            "edge_ns": start * 1e9,
            "least_v": float(output[after].min()),
            "peak_v": float(output[after].max())}


def main(argv=None) -> int:
    return wrdata.post(argv, "python3 -m diomat.benches.settle", "Settling time of the settle bench from its waveform",
                       FILE_NAME, measure, SettleBenchError)


if __name__ == "__main__":
    sys.exit(cli.run(main))
