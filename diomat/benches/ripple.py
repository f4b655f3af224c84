"""Supply ripple through the dac10"""

import math
import re
from pathlib import Path

import numpy as np

from diomat import wrdata
from diomat.cli import FlowError

FILE_NAME = "ripple.txt"
COLUMNS = 4
FREQUENCY = 1e6
RIPPLE = 0.01
PERIODS = 4
HARMONICS = 3
LEAST_SAMPLES = 20
# The bias settles from the start of the sine with a time constant near 60 ns, so 8.5 us leaves
# the 4 periods before the last 4 clear of it at every corner.
STOP = 8.5e-6
MAX_STEP = 10e-9
SOURCE = re.compile(r"^vdd\s", re.I)


class RippleError(FlowError):
    pass


def fundamental(time, wave, frequency: float, periods: int = PERIODS, before: int = 0,
                harmonics: int = HARMONICS) -> tuple[float, float]:
    """Amplitude and phase (rad, against cos(2 pi f t)) of the tone at frequency.

    The fit takes a + b t with a cosine and a sine at frequency and at its lower harmonics over
    whole periods, which end the given number of periods before the end of the record. Each sample
    is weighted by its share of the window, so that uneven steps do not lean the fit towards the
    busy parts of the record.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)

    # check the record
    if time.ndim != 1 or time.shape != wave.shape:
        raise RippleError(f"time and waveform differ in shape ({time.shape} and {wave.shape})")
    if not frequency > 0.0 or periods < 1 or before < 0 or harmonics < 1:
        raise RippleError(f"cannot fit {periods} periods at {frequency:g} Hz, {before} periods before the end")
    if time.size < 2:
        raise RippleError(f"the record holds {time.size} samples")
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        index = int(np.flatnonzero(~(np.isfinite(time) & np.isfinite(wave)))[0])
        raise RippleError(f"sample {index} is not a number")
    steps = np.diff(time)
    if (steps <= 0.0).any():
        index = int(np.flatnonzero(steps <= 0.0)[0]) + 1
        raise RippleError(f"time does not increase at sample {index} ({time[index]:.9e} s)")
    period = 1.0 / frequency
    end = time[-1] - before * period
    start = end - periods * period
    if start < time[0] - 1e-9 * period:
        span = (time[-1] - time[0]) / period
        raise RippleError(f"the record spans {span:.3g} periods of {frequency:g} Hz, "
                          f"less than the {periods + before} that the fit needs")

    # cut the window, with the waveform interpolated at both edges
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, wave)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_wave = np.concatenate((edges[:1], wave[inside], edges[1:]))
    largest = float(np.diff(window_time).max())
    if largest > period / LEAST_SAMPLES:
        raise RippleError(f"a step of {largest:.3g} s leaves fewer than {LEAST_SAMPLES} samples a period "
                          f"of {frequency:g} Hz")

    # weight each sample by half of its two steps, as the trapezoid rule does
    widths = np.diff(window_time)
    weights = np.sqrt(np.concatenate(([0.0], widths)) / 2 + np.concatenate((widths, [0.0])) / 2)

    # fit the harmonics too, because the ramp is not orthogonal to a sine over whole periods
    # and would otherwise pass a share of the 2nd harmonic into the fundamental
    angle = 2 * math.pi * frequency * window_time
    ramp = (window_time - (start + end) / 2) / period
    columns = [np.ones_like(ramp), ramp]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix * weights[:, None], window_wave * weights, rcond=None)
    if rank < matrix.shape[1]:
        raise RippleError(f"the fit at {frequency:g} Hz is singular")
    cosine, sine = float(solution[2]), float(solution[3])
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def transient_deck(text: str, stop: float = STOP, max_step: float = MAX_STEP, ripple: float = RIPPLE,
                   frequency: float = FREQUENCY) -> str:
    """The psrr deck with a sine on VDD and a transient that writes IOUTP and VDD."""
    lines = text.splitlines()

    # find the supply source and its continuation lines
    found = [index for index, line in enumerate(lines) if SOURCE.match(line)]
    if len(found) != 1:
        raise RippleError(f"the deck holds {len(found)} VDD source lines, not one")
    first = found[0]
    last = first + 1
    while last < len(lines) and lines[last].startswith("+"):
        last += 1
    source = f"vdd vdd 0 dc {{vdd}} sin({{vdd}} {ripple:g} {frequency:g})"

    # replace the control block's contents
    opens = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    closes = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(opens) != 1 or len(closes) != 1 or not opens[0] < closes[0]:
        raise RippleError(f"the deck holds {len(opens)} .control and {len(closes)} .endc lines, not one of each "
                          "in order")
    control = [f"tran {max_step / 10:g} {stop:g} 0 {max_step:g}", f"wrdata {FILE_NAME} v(ioutp) v(vdd)"]
    lines[opens[0] + 1:closes[0]] = control
    lines[first:last] = [source]
    return "\n".join(lines) + "\n"


def read_waveforms(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, IOUTP and VDD from the deck's wrdata file."""
    data = wrdata.read(path, COLUMNS, RippleError)
    return wrdata.scale(data, path, "time", RippleError), data[:, 1], data[:, 3]


def measure(path: Path, frequency: float = FREQUENCY, periods: int = PERIODS) -> dict[str, float]:
    """psrr_tran_db over the last periods, and over the periods before them to show the bias has settled."""
    time, output, supply = read_waveforms(path)
    figures = {}
    for name, before in (("psrr_tran_db", 0), ("psrr_tran_before_db", periods)):
        supply_amplitude, supply_phase = fundamental(time, supply, frequency, periods, before)
        output_amplitude, output_phase = fundamental(time, output, frequency, periods, before)
        if not supply_amplitude > 0.0 or not output_amplitude > 0.0:
            raise RippleError(f"{path}: no tone at {frequency:g} Hz on VDD or IOUTP")
        figures[name] = 20 * math.log10(supply_amplitude / output_amplitude)
        if not before:
            turn = math.degrees(output_phase - supply_phase)
            figures["phase_deg"] = (turn + 180.0) % 360.0 - 180.0
    return figures
