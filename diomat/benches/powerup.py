"""Power-up settling of the DAC"""

import sys
from pathlib import Path

import numpy as np

from diomat import cli, wrdata
from diomat.benches.transient import SettleError, Settling, final_value, settle
from diomat.cli import FlowError
from diomat.design.conditions import FULL_CODE as CODES, GAIN_LIMIT, IDEAL_FULL_SCALE

IREF_STEP = 1.1e-6
LEAST_RUN = 3e-6
FINAL_WINDOW = 0.5e-6
OUTPUT_BAND_LSB = 0.5
BIAS_BAND = 1e-3
FILE_NAME = "powerup.txt"
COLUMNS = 6


class PowerupError(FlowError):
    pass


def read_waveforms(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and the waveforms of IOUTP, VBP and VBC from the deck's wrdata file."""
    data = wrdata.read(path, COLUMNS, PowerupError)
    time = wrdata.scale(data, path, "time", PowerupError)
    return time, {"ioutp": data[:, 1], "vbp": data[:, 3], "vbc": data[:, 5]}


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

    # settle both bias lines to their own band
    vbp = settle_named("VBP", time, waves["vbp"], BIAS_BAND)
    vbc = settle_named("VBC", time, waves["vbc"], BIAS_BAND)

    # keep the output's peak over the whole run, ramp included, which shows a race of the two lines
    return {"powerup_us": output.seconds * 1e6,
            "vbp_settle_us": vbp.seconds * 1e6,
            "vbc_settle_us": vbc.seconds * 1e6,
            "final_v": output.final,
            "powerup_peak_v": float(waves["ioutp"].max())}


def main(argv=None) -> int:
    return wrdata.post(argv, "python3 -m diomat.benches.powerup", "Settling figures of the power-up bench", FILE_NAME,
                       measure, PowerupError, ".6f")


if __name__ == "__main__":
    sys.exit(cli.run(main))
