"""Power-up settling of the DAC"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from diomat import cli
from diomat.cli import FlowError
from diomat.settling import SettleError, Settling, final_value, settle

IREF_STEP = 1.1e-6
LEAST_RUN = 3e-6
FINAL_WINDOW = 0.5e-6
IREF = 104.27e-6
LOAD = 37.5
IDEAL_FULL_SCALE = 255.75 * IREF * LOAD
GAIN_LIMIT = 0.03
CODES = 1023
OUTPUT_BAND_LSB = 0.5
BIAS_BAND = 1e-3
FILE_NAME = "powerup.txt"
COLUMNS = 6


class PowerupError(FlowError):
    pass


def read_waveforms(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and the waveforms of IOUTP, VBP and VBC from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PowerupError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PowerupError(f"cannot read {path}: {error}") from error

    # parse six numbers a line
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise PowerupError(f"{path} line {number} holds {len(fields)} fields, not {COLUMNS}: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PowerupError(f"{path} line {number} does not parse: {line.strip()!r}") from error
    if not rows:
        raise PowerupError(f"{path} holds no data")
    data = np.array(rows)

    # require one time scale for all three vectors
    unequal = np.flatnonzero((data[:, 0] != data[:, 2]) | (data[:, 0] != data[:, 4]))
    if unequal.size:
        line = int(unequal[0]) + 1
        raise PowerupError(f"{path} line {line}: the time columns differ "
                           f"({data[line - 1, 0]:.9e}, {data[line - 1, 2]:.9e}, {data[line - 1, 4]:.9e} s)")
    return data[:, 0], {"ioutp": data[:, 1], "vbp": data[:, 3], "vbc": data[:, 5]}


def settle_named(name: str, time: np.ndarray, value: np.ndarray, band: float) -> Settling:
    try:
        return settle(time, value, start=IREF_STEP, window=FINAL_WINDOW, least_run=LEAST_RUN, band=band)
    except SettleError as error:
        raise PowerupError(f"{name}: {error}") from error


def measure(path: Path) -> dict[str, float]:
    """The power-up figures, or PowerupError when the run cannot be judged."""
    time, waves = read_waveforms(path)
    print(f"read {time.size} points from {path}, {time[0] * 1e6:g} to {time[-1] * 1e6:g} us", flush=True)

    # set the output band from the final full-scale value
    try:
        final = final_value(time, waves["ioutp"], start=IREF_STEP, window=FINAL_WINDOW, least_run=LEAST_RUN)
    except SettleError as error:
        raise PowerupError(f"IOUTP: {error}") from error
    if final <= 0.0:
        raise PowerupError(f"final IOUTP is {final:.6g} V, the DAC gives no output")
    output = settle_named("IOUTP", time, waves["ioutp"], OUTPUT_BAND_LSB * final / CODES)
    gain = output.final / IDEAL_FULL_SCALE - 1.0
    if abs(gain) > GAIN_LIMIT:
        raise PowerupError(f"final IOUTP {output.final:.6f} V lies {100 * gain:+.2f} % from the ideal "
                           f"{IDEAL_FULL_SCALE:.4f} V, beyond +/-{100 * GAIN_LIMIT:g} %")

    # settle both bias lines to their own band, and keep the output's peak, which shows a race of the two
    vbp = settle_named("VBP", time, waves["vbp"], BIAS_BAND)
    vbc = settle_named("VBC", time, waves["vbc"], BIAS_BAND)
    return {"powerup_us": output.seconds * 1e6,
            "vbp_settle_us": vbp.seconds * 1e6,
            "vbc_settle_us": vbc.seconds * 1e6,
            "final_v": output.final,
            "peak_v": float(waves["ioutp"][time >= IREF_STEP].max())}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.powerup",
                                     description="Settling figures of the power-up bench")
    parser.add_argument("file", type=Path, nargs="?",
                        help=f"the wrdata file to read instead of $SIGNOFF_DIR/{FILE_NAME}")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PowerupError("SIGNOFF_DIR is not set")
        path = Path(folder) / FILE_NAME
    figures = measure(path)
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
