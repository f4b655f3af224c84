"""Settling of a transient waveform"""

import math
from dataclasses import dataclass

import numpy as np

from diomat.cli import FlowError

# Allow the last printed time to fall short of the stop time by a millionth of the least run, because wrdata rounds it.
END_SLACK = 1e-6


class SettleError(FlowError):
    pass


@dataclass(frozen=True)
class Settling:
    """Final value and band in the waveform's unit, settling time and drift in s and that unit."""
    final: float
    band: float
    seconds: float
    drift: float


def _positive(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
        raise SettleError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _record(time, value, start: float, window: float, least_run: float) -> tuple[np.ndarray, np.ndarray]:
    """Check a record against the start, the least run and the window, and return it as arrays."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = _positive("the final window", window)
    least_run = _positive("the least run", least_run)
    if not (isinstance(start, (int, float)) and math.isfinite(start)):
        raise SettleError(f"the start must be a number, got {start!r}")

    # check the samples themselves
    if time.ndim != 1 or time.shape != value.shape:
        raise SettleError(f"times and values differ in shape, {time.shape} and {value.shape}")
    if time.size < 2:
        raise SettleError(f"the record holds {time.size} samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        bad = int(np.flatnonzero(~(np.isfinite(time) & np.isfinite(value)))[0])
        raise SettleError(f"sample {bad} is not a number (t {float(time[bad])}, value {float(value[bad])})")
    steps = np.diff(time)
    if (steps <= 0.0).any():
        bad = int(np.flatnonzero(steps <= 0.0)[0]) + 1
        raise SettleError(f"time does not increase at sample {bad} ({time[bad - 1]:.9e} then {time[bad]:.9e} s)")

    # check the span against the start, the least run and the window
    end = float(time[-1])
    if time[0] > start:
        raise SettleError(f"the record begins at {time[0]:.6e} s, after the start at {start:.6e} s")
    if end <= start:
        raise SettleError(f"the record holds no sample after the start at {start:.6e} s (it ends at {end:.6e} s)")
    needed = start + least_run
    if end < needed - END_SLACK * least_run:
        raise SettleError(f"the record ends at {end:.6e} s, before the start plus the least run ({needed:.6e} s)")
    if end - window < start:
        raise SettleError(f"the final window of {window:.6e} s reaches back before the start")
    if np.count_nonzero(time >= end - window) < 2:
        raise SettleError(f"the final window of {window:.6e} s holds fewer than two samples")
    return time, value


def _value_at(time: np.ndarray, value: np.ndarray, instant: float) -> float:
    return float(np.interp(instant, time, value))


def _window(time: np.ndarray, value: np.ndarray, window: float) -> tuple[np.ndarray, np.ndarray]:
    """The last part of the record, opened at its exact edge by interpolation."""
    edge = float(time[-1]) - window
    inside = time > edge
    return (np.concatenate(([edge], time[inside])),
            np.concatenate(([_value_at(time, value, edge)], value[inside])))


def _trapezoid_weights(time: np.ndarray) -> np.ndarray:
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def final_value(time, value, start: float, window: float, least_run: float) -> float:
    """Time-weighted mean of the last window of the run."""
    time, value = _record(time, value, start, window, least_run)
    part_time, part_value = _window(time, value, window)
    return float(np.sum(_trapezoid_weights(part_time) * part_value) / window)


def settle(time, value, start: float, window: float, least_run: float, band: float,
           hold: float | None = None) -> Settling:
    """Settling time from start into +/-band of the final value, or SettleError if it has not settled.

    The final value is the mean of the last window. Every sample of the last hold (the window if not
    given) must lie inside the band, and the waveform may not drift by more than the band across it.
    """
    time, value = _record(time, value, start, window, least_run)
    band = _positive("the band", band)
    final = final_value(time, value, start, window, least_run)
    hold = window if hold is None else _positive("the hold window", hold)
    if time[-1] - hold < start:
        raise SettleError(f"the hold window of {hold:.6e} s reaches back before the start")

    # hold every sample of the last part inside the band
    last = time >= time[-1] - hold
    error = np.abs(value[last] - final)
    worst = int(np.argmax(error))
    if error[worst] > band:
        raise SettleError(f"not settled: at {time[last][worst]:.6e} s the value {value[last][worst]:.9g} lies "
                          f"{error[worst]:.4g} from the final value {final:.9g}, outside the band of {band:.4g}")

    # refuse a slow tail that moves by more than the band across the last part
    part_time, part_value = _window(time, value, hold)
    weights = _trapezoid_weights(part_time)
    centre = np.sum(weights * part_time) / hold
    slope = (np.sum(weights * (part_time - centre) * part_value)
             / np.sum(weights * (part_time - centre) ** 2))
    drift = float(slope * hold)
    if abs(drift) > band:
        raise SettleError(f"not settled: the last {hold:.6e} s still drift by {drift:.4g}, "
                          f"more than the band of {band:.4g}")

    # open the waveform at the start instant
    after = time > start
    trace_time = np.concatenate(([start], time[after]))
    trace_value = np.concatenate(([_value_at(time, value, start)], value[after]))
    outside = np.flatnonzero(np.abs(trace_value - final) > band)
    if outside.size == 0:
        return Settling(final, band, 0.0, drift)

    # The last sample outside is followed by one inside, and the edge is taken between them by
    # linear interpolation so that the figure does not move with the simulator's step.
    index = int(outside[-1])
    edge = final + math.copysign(band, trace_value[index] - final)
    fraction = (trace_value[index] - edge) / (trace_value[index] - trace_value[index + 1])
    crossing = trace_time[index] + fraction * (trace_time[index + 1] - trace_time[index])
    return Settling(final, band, float(crossing - start), drift)
