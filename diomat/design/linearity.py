"""Behavioural linearity of the segmented array"""

import argparse
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from diomat.design import segmentation
from diomat.design.sizes import LOAD_OHM, UNIT_CURRENT

BITS = 10
CODES = 2**BITS
FULL_SCALE_CODE = CODES - 1
MSB_CELLS = len(segmentation.MSB)
SUB_CELLS = len(segmentation.SUB)
CELL_UNITS = np.array([segmentation.CELL_UNITS[name] for name in segmentation.CELL_NAMES])
CELLS = len(CELL_UNITS)
UNITS = int(CELL_UNITS.sum())
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
DEFAULT_SEED = 1023
SFDR_POINTS = 4096
SFDR_CYCLES = 127


@lru_cache(maxsize=None)
def _code_table() -> np.ndarray:
    codes = np.arange(CODES)[:, None]
    cell = np.arange(CELLS)[None, :]
    msb = (cell < MSB_CELLS) & (cell < (codes >> 5))
    sub = (cell >= MSB_CELLS) & (cell < MSB_CELLS + SUB_CELLS) & (cell - MSB_CELLS < ((codes >> 3) & 3))
    weight = 1 << (CELLS - 1 - cell).clip(0, 2)
    binary = (cell >= MSB_CELLS + SUB_CELLS) & ((codes & weight) != 0)
    table = msb | sub | binary
    table.setflags(write=False)
    return table


def code_table() -> np.ndarray:
    """Switch states by code, shape (1024, 37), True where the cell is steered to IOUTP."""
    return _code_table().copy()


def cells_on(code: int) -> np.ndarray:
    """Switch states of the 37 cells at one code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {FULL_SCALE_CODE}, got {code!r}")
    return _code_table()[code].copy()


def _cell_vector(name: str, values, allow_zero: bool) -> np.ndarray:
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be {CELLS} numbers") from error
    if vector.shape != (CELLS,):
        raise ValueError(f"{name} must hold exactly {CELLS} values (31 MSB, 3 sub-MSB, 3 binary), "
                         f"got shape {vector.shape}")
    bad = np.flatnonzero(~np.isfinite(vector) | (vector < 0.0 if allow_zero else vector <= 0.0))
    if bad.size:
        kind = "finite and not negative" if allow_zero else "finite and positive"
        raise ValueError(f"{name} must be {kind}, cell {bad[0]} is {vector[bad[0]]!r}")
    return vector


def output_levels(currents, conductances=None, load_ohm: float = LOAD_OHM) -> np.ndarray:
    """Output voltage in V at every code from the 37 cell currents in A.

    Without conductances the on currents are summed into the load. With the output
    conductance of each cell in S, every on cell is placed in parallel with the load,
    so V = sum(I_on) / (1 / R_load + sum(g_on)).
    """
    currents = _cell_vector("cell currents", currents, allow_zero=False)
    try:
        load_ohm = float(load_ohm)
    except (TypeError, ValueError) as error:
        raise ValueError(f"load_ohm must be a number, got {load_ohm!r}") from error
    if not (math.isfinite(load_ohm) and load_ohm > 0.0):
        raise ValueError(f"load_ohm must be finite and positive, got {load_ohm!r}")
    table = _code_table().astype(float)
    total = table @ currents
    if conductances is None:
        return total * load_ohm
    conductances = _cell_vector("cell conductances", conductances, allow_zero=True)
    return total / (1.0 / load_ohm + table @ conductances)


def _finite_vector(name: str, values, length: int, item: str) -> np.ndarray:
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be {length} numbers") from error
    if vector.shape != (length,):
        raise ValueError(f"{name} must hold exactly {length} {item}s, got shape {vector.shape}")
    bad = np.flatnonzero(~np.isfinite(vector))
    if bad.size:
        raise ValueError(f"{name} must be finite, {item} {bad[0]} is {vector[bad[0]]!r}")
    return vector


def _levels_vector(levels) -> np.ndarray:
    vector = _finite_vector("levels", levels, CODES, "code")
    if not vector[-1] > vector[0]:
        raise ValueError("full-scale level must lie above the level of code 0")
    return vector


def _dnl_inl(levels: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    lsb = (levels[..., -1:] - levels[..., :1]) / FULL_SCALE_CODE
    dnl = np.diff(levels, axis=-1) / lsb - 1.0
    inl = (levels - levels[..., :1]) / lsb - np.arange(CODES)
    return dnl, inl


def dnl_inl(levels) -> tuple[np.ndarray, np.ndarray]:
    """Endpoint DNL (1023 steps, step k from code k to k + 1) and INL (1024 codes) in LSB."""
    return _dnl_inl(_levels_vector(levels))


def _worst(values: np.ndarray) -> int:
    return int(np.argmax(np.abs(values)))


@dataclass(frozen=True)
class Linearity:
    """Endpoint DNL and INL of one transfer curve, in LSB."""
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def dnl_worst_code(self) -> int:
        """Upper code of the step with the largest |DNL|."""
        return _worst(self.dnl) + 1

    @property
    def dnl_worst_lsb(self) -> float:
        return float(self.dnl[self.dnl_worst_code - 1])

    @property
    def inl_worst_code(self) -> int:
        return _worst(self.inl)

    @property
    def inl_worst_lsb(self) -> float:
        return float(self.inl[self.inl_worst_code])

    @property
    def dnl_max_lsb(self) -> float:
        return abs(self.dnl_worst_lsb)

    @property
    def inl_max_lsb(self) -> float:
        return abs(self.inl_worst_lsb)

    @property
    def dnl_ok(self) -> bool:
        return self.dnl_max_lsb <= DNL_LIMIT

    @property
    def inl_ok(self) -> bool:
        return self.inl_max_lsb <= INL_LIMIT

    def figures(self) -> dict[str, float]:
        """Figures under the names of the linearity bench."""
        return {"dnl_ok": float(self.dnl_ok), "inl_ok": float(self.inl_ok),
                "dnl_max_lsb": self.dnl_max_lsb, "inl_max_lsb": self.inl_max_lsb}


def linearity(levels) -> Linearity:
    """DNL and INL of 1024 output levels with their worst codes and pass flags."""
    dnl, inl = dnl_inl(levels)
    return Linearity(dnl, inl)


def _whole(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def sine_codes(points: int = SFDR_POINTS, cycles: int = SFDR_CYCLES) -> np.ndarray:
    """Codes of a full-scale sine of cycles periods over points samples."""
    points = _whole("points", points, 1)
    cycles = _whole("cycles", cycles, 1)
    middle = FULL_SCALE_CODE / 2
    phase = 2.0 * np.pi * cycles * np.arange(points) / points
    return np.clip(np.rint(middle + middle * np.sin(phase)), 0, FULL_SCALE_CODE).astype(int)


def _spectrum(record, cycles: int) -> np.ndarray:
    vector = _finite_vector("record", record, SFDR_POINTS, "sample")
    cycles = _whole("cycles", cycles, 2)
    if any(cycles % divisor == 0 for divisor in range(2, math.isqrt(cycles) + 1)):
        raise ValueError(f"cycles must be prime, got {cycles}")
    if not cycles < SFDR_POINTS // 2:
        raise ValueError(f"cycles must lie below {SFDR_POINTS // 2}, got {cycles}")

    # find the carrier
    power = np.abs(np.fft.rfft(vector)) ** 2
    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise ValueError(f"largest bin is {largest}, not the carrier bin {cycles} "
                         "(tone not coherent or wrong cycle count)")

    # Refuse a largest spur next to the carrier, because that is the leakage skirt of a tone
    # that is not coherent. At 127 cycles only the 128th and 130th harmonics fold there.
    spurs = power.copy()
    spurs[[0, cycles]] = 0.0
    spur = int(np.argmax(spurs))
    if abs(spur - cycles) == 1:
        raise ValueError(f"largest spur sits at bin {spur} next to the carrier bin {cycles} "
                         "(tone not coherent)")
    return power


def sfdr_db(record, cycles: int = SFDR_CYCLES) -> float:
    """SFDR in dB of one coherent record without a window, DC excluded."""
    power = _spectrum(record, cycles)
    spurs = power.copy()
    spurs[[0, cycles]] = 0.0
    spur = spurs.max()
    if spur == 0.0:
        return math.inf
    return float(10.0 * np.log10(power[cycles] / spur))


def harmonic_dbc(record, order: int, cycles: int = SFDR_CYCLES) -> float:
    """Level in dB of one harmonic against the carrier, folded into the first Nyquist zone."""
    power = _spectrum(record, cycles)
    order = _whole("order", order, 2)
    folded = order * cycles % SFDR_POINTS
    folded = min(folded, SFDR_POINTS - folded)
    if folded in (0, cycles):
        raise ValueError(f"harmonic {order} folds onto bin {folded}")
    if power[folded] == 0.0:
        return -math.inf
    return float(10.0 * np.log10(power[folded] / power[cycles]))


def loop_sfdr_db(currents, conductances=None, cycles: int = SFDR_CYCLES) -> float:
    """SFDR in dB of the full-scale sine from the 37 cell currents and, optionally, conductances."""
    levels = output_levels(currents, conductances)
    return sfdr_db(levels[sine_codes(SFDR_POINTS, cycles)], cycles)


def _unit_normals(draws: int, seed: int) -> np.ndarray:
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise ValueError(f"draws must be a positive integer, got {draws!r}")
    return np.random.default_rng(seed).standard_normal((draws, UNITS))


def _cell_sums(normals: np.ndarray) -> np.ndarray:
    starts = np.concatenate(([0], np.cumsum(CELL_UNITS)[:-1]))
    return np.add.reduceat(normals, starts, axis=1)


def _sigma(sigma_rel: float) -> float:
    try:
        sigma = float(sigma_rel)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sigma_rel must be a number, got {sigma_rel!r}") from error
    if not (math.isfinite(sigma) and sigma >= 0.0):
        raise ValueError(f"sigma_rel must be finite and not negative, got {sigma_rel!r}")
    return sigma


def draw_cell_currents(sigma_rel: float, seed: int = DEFAULT_SEED, draws: int = 1,
                       unit_current: float = UNIT_CURRENT) -> np.ndarray:
    """Cell currents in A, shape (draws, 37), each unit drawn with relative sigma sigma_rel.

    Draw d uses the same normals as draw d of yield_for_sigma with the same seed.
    """
    sigma = _sigma(sigma_rel)
    units = 1.0 + sigma * _unit_normals(draws, seed)
    return _cell_sums(units) * unit_current


class _Ensemble:
    """Fixed normals of many arrays, scaled by the unit sigma on demand."""

    CHUNK = 500

    def __init__(self, draws: int, seed: int):
        table = _code_table().astype(float)
        errors = _cell_sums(_unit_normals(draws, seed)) @ table.T
        self.steps = np.diff(errors, axis=1)
        self.offsets = errors - errors[:, :1]
        self.codes = np.arange(CODES, dtype=float)

    def maxima(self, sigma: float) -> tuple[np.ndarray, np.ndarray]:
        draws = len(self.steps)
        dnl_max = np.empty(draws)
        inl_max = np.empty(draws)

        # work in chunks that stay in cache
        for start in range(0, draws, self.CHUNK):
            part = slice(start, start + self.CHUNK)
            offsets = sigma * self.offsets[part]
            lsb = 1.0 + offsets[:, -1:] / FULL_SCALE_CODE
            dnl = (1.0 + sigma * self.steps[part]) / lsb - 1.0
            inl = (self.codes + offsets) / lsb - self.codes
            dnl_max[part] = np.abs(dnl).max(axis=1)
            inl_max[part] = np.abs(inl).max(axis=1)
        return dnl_max, inl_max

    def yields(self, sigma: float) -> "Yield":
        dnl_max, inl_max = self.maxima(sigma)
        dnl_ok = dnl_max <= DNL_LIMIT
        inl_ok = inl_max <= INL_LIMIT
        return Yield(sigma, float(dnl_ok.mean()), float(inl_ok.mean()), float((dnl_ok & inl_ok).mean()))


@dataclass(frozen=True)
class Yield:
    """Fractions of draws inside |DNL| <= 0.5 LSB, |INL| <= 1 LSB and both."""
    sigma_rel: float
    dnl: float
    inl: float
    both: float


def yield_for_sigma(sigma_rel: float, draws: int = 10000, seed: int = DEFAULT_SEED) -> Yield:
    """Linearity yield of the array at a unit relative sigma."""
    return _Ensemble(draws, seed).yields(_sigma(sigma_rel))


def largest_sigma(target: float = 0.99, draws: int = 10000, seed: int = DEFAULT_SEED,
                  tolerance: float = 1e-5) -> float:
    """Largest unit relative sigma whose joint yield is at least target.

    Every trial sigma scales the same normals, so the joint yield is a repeatable step
    function of sigma and the bisection settles on one of its steps within tolerance
    (absolute, as a fraction).
    """
    if not (math.isfinite(target) and 0.0 < target < 1.0):
        raise ValueError(f"target must lie between 0 and 1, got {target!r}")
    if not (math.isfinite(tolerance) and tolerance > 0.0):
        raise ValueError(f"tolerance must be finite and positive, got {tolerance!r}")
    ensemble = _Ensemble(draws, seed)

    # bracket the step
    low, high = 0.0, 0.01
    while ensemble.yields(high).both >= target:
        low, high = high, 2.0 * high
        if high > 1.0:
            raise ValueError(f"joint yield stays above {target} at a unit sigma of 100 %")

    # bisect it
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if ensemble.yields(middle).both >= target:
            low = middle
        else:
            high = middle
    return low


def main() -> None:
    parser = argparse.ArgumentParser(description="Linearity yield of the dac10 array against the unit sigma")
    parser.add_argument("--target", type=float, default=0.99, help="joint yield to hold (fraction)")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    arguments = parser.parse_args()

    # find the largest sigma
    print(f"bisecting the unit sigma over {arguments.draws} draws, seed {arguments.seed}", flush=True)
    sigma = largest_sigma(arguments.target, arguments.draws, arguments.seed)
    print(f"largest unit sigma for {100 * arguments.target:g} % joint yield: {100 * sigma:.3f} %")

    # print the yields around it
    ensemble = _Ensemble(arguments.draws, arguments.seed)
    print(f"{'sigma(I)/I':>12} {'DNL yield':>10} {'INL yield':>10} {'joint':>10}")
    for trial in sorted({0.005, 0.01, round(sigma, 5), 0.02, 0.025}):
        result = ensemble.yields(trial)
        print(f"{100 * trial:10.3f} % {100 * result.dnl:8.2f} % {100 * result.inl:8.2f} % "
              f"{100 * result.both:8.2f} %")


if __name__ == "__main__":
    main()
