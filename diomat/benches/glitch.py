"""Glitch area of the 511 to 512 carry"""

import sys
from pathlib import Path

import numpy as np

from diomat import cli, wrdata
from diomat.benches.settle import SettleBenchError, gate_midpoint
from diomat.benches.transient import SettleError, final_value, settle
from diomat.cli import FlowError
from diomat.design.conditions import GAIN_LIMIT, IDEAL_LSB as LSB

FILE_NAME = "glitch.txt"
COLUMNS = 4
FINAL_CODE = 512
IDEAL_FINAL = FINAL_CODE * LSB
STEP_LIMITS = (0.5, 1.5)
FINAL_WINDOW = 1e-9
HOLD_WINDOW = 2e-9
LEAST_RUN = 12e-9
BAND_LSB = 0.5
# the gate edge begins where it leaves its first value by 1 % of its swing
DEPARTURE = 0.01
LEAST_BASELINE = 0.5e-9


class GlitchError(FlowError):
    pass


def read_waveforms(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, IOUTP and the on gate from the deck's wrdata file."""
    data = wrdata.read(path, COLUMNS, GlitchError)
    time = wrdata.scale(data, path, "time", GlitchError)
    if not np.isfinite(data).all():
        line = int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0]) + 1
        raise GlitchError(f"{path} line {line} holds a value that is not a number")
    steps = np.diff(time)
    if (steps <= 0.0).any():
        line = int(np.flatnonzero(steps <= 0.0)[0]) + 2
        raise GlitchError(f"{path} line {line}: time does not increase")
    return time, data[:, 1], data[:, 3]


def edge_start(time: np.ndarray, gate: np.ndarray) -> tuple[float, int]:
    """The instant at which the gate first leaves its first value, and the samples before it."""
    swing = float(gate[0] - gate[-1])
    deviation = np.abs(gate - gate[0])
    threshold = DEPARTURE * swing
    index = int(np.flatnonzero(deviation > threshold)[0])
    fraction = (threshold - deviation[index - 1]) / (deviation[index] - deviation[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1])), index


def initial_value(time: np.ndarray, output: np.ndarray, gate: np.ndarray) -> float:
    """Time-weighted mean of IOUTP before the gate edge begins."""
    end, count = edge_start(time, gate)
    span = end - float(time[0])
    if count < 2:
        raise GlitchError(f"the gate edge begins at {end * 1e9:.4g} ns after {count} sample, "
                          "too few to give the initial value")
    if span < LEAST_BASELINE:
        raise GlitchError(f"the gate edge begins {span * 1e9:.4g} ns into the record, "
                          f"less than the {LEAST_BASELINE * 1e9:g} ns that the initial value needs")
    part_time = np.append(time[:count], end)
    part_value = np.append(output[:count], np.interp(end, time, output))
    return float(np.sum(np.diff(part_time) * (part_value[:-1] + part_value[1:]) / 2) / span)


def error_segments(time, output, edge, initial, final) -> tuple[np.ndarray, ...]:
    """Start and end times and errors of the linear pieces of IOUTP minus the ideal step."""
    middle = float(np.interp(edge, time, output))
    before = time < edge
    after = time > edge
    left_time = np.append(time[before], edge)
    left_error = np.append(output[before], middle) - initial
    right_time = np.insert(time[after], 0, edge)
    right_error = np.insert(output[after], 0, middle) - final
    return (np.concatenate((left_time[:-1], right_time[:-1])), np.concatenate((left_time[1:], right_time[1:])),
            np.concatenate((left_error[:-1], right_error[:-1])), np.concatenate((left_error[1:], right_error[1:])))


def lobe_areas(start, end, first, last) -> tuple[float, float]:
    """Positive and negative areas of a piecewise-linear error in V s."""
    # split every piece that changes sign at its zero, so that the lobes do not cancel inside it
    crossing = np.flatnonzero(first * last < 0.0)
    fraction = first[crossing] / (first[crossing] - last[crossing])
    zero = start[crossing] + fraction * (end[crossing] - start[crossing])
    head_end, head_last = end.copy(), last.copy()
    head_end[crossing] = zero
    head_last[crossing] = 0.0
    start = np.concatenate((start, zero))
    end = np.concatenate((head_end, end[crossing]))
    first = np.concatenate((first, np.zeros(crossing.size)))
    last = np.concatenate((head_last, last[crossing]))

    # integrate each sign by the trapezoid rule
    width = end - start
    positive = np.sum(width * (np.maximum(first, 0.0) + np.maximum(last, 0.0)) / 2)
    negative = np.sum(width * (np.maximum(-first, 0.0) + np.maximum(-last, 0.0)) / 2)
    return float(positive), float(negative)


def measure(path: Path) -> dict[str, float]:
    """The glitch figures of the carry, or GlitchError when the run cannot be judged."""
    time, output, gate = read_waveforms(path)
    print(f"read {time.size} points from {path}, {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns", flush=True)
    try:
        edge = gate_midpoint(time, gate)
    except SettleBenchError as error:
        raise GlitchError(str(error)) from error
    initial = initial_value(time, output, gate)

    # settle to half an LSB of the final value
    try:
        final = final_value(time, output, start=edge, window=FINAL_WINDOW, least_run=LEAST_RUN)
        settle(time, output, start=edge, window=FINAL_WINDOW, least_run=LEAST_RUN, band=BAND_LSB * LSB,
               hold=HOLD_WINDOW)
    except SettleError as error:
        raise GlitchError(f"IOUTP: {error}") from error

    # check that the bench stepped one code near code 512
    gain = final / IDEAL_FINAL - 1.0
    if not abs(gain) <= GAIN_LIMIT:
        raise GlitchError(f"final IOUTP {final:.6f} V lies {100 * gain:+.2f} % from the ideal code {FINAL_CODE} "
                          f"output {IDEAL_FINAL:.6f} V, beyond +/-{100 * GAIN_LIMIT:g} %")
    step = (final - initial) / LSB
    if not STEP_LIMITS[0] <= step <= STEP_LIMITS[1]:
        raise GlitchError(f"IOUTP steps by {step:.3f} LSB from {initial:.6f} V to {final:.6f} V, "
                          f"not one code ({STEP_LIMITS[0]:g} to {STEP_LIMITS[1]:g} LSB)")

    # integrate the error against the ideal step
    start, end, first, last = error_segments(time, output, edge, initial, final)
    positive, negative = lobe_areas(start, end, first, last)
    instants = np.concatenate((start, end))
    errors = np.concatenate((first, last))
    peak = int(np.argmax(np.abs(errors)))
    return {"glitch_area_pvs": max(positive, negative) * 1e12,
            "glitch_positive_pvs": positive * 1e12,
            "glitch_negative_pvs": negative * 1e12,
            "glitch_net_pvs": (positive - negative) * 1e12,
            "glitch_peak_mv": float(errors[peak]) * 1e3,
            "glitch_peak_ns": float(instants[peak]) * 1e9,
            "edge_ns": edge * 1e9,
            "step_lsb": step}


def main(argv=None) -> int:
    return wrdata.post(argv, "python3 -m diomat.benches.glitch",
                       "Glitch area of the 511 to 512 carry from its waveform", FILE_NAME, measure, GlitchError)


if __name__ == "__main__":
    sys.exit(cli.run(main))
