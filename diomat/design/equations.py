"""Design equations"""

import math
import numbers


def _positive(name: str, value: float) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return number


def _not_negative(name: str, value: float) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number < 0.0:
        raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return number


def _bits(value: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"bits must be a positive integer, got {value!r}")
    return int(value)


def sfdr_db(r_cell: float, r_load: float, bits: int) -> float:
    """SFDR in dB set by the output impedance of one cell, equation (1) of the paper.

    SFDR = 20 log10(4 R_cell / (2^N R_load)), the same as
    20 log10(R_cell / R_load) - 6.02 (N - 2).
    """
    r_cell = _positive("r_cell", r_cell)
    r_load = _positive("r_load", r_load)
    bits = _bits(bits)
    return 20.0 * math.log10(4.0 * r_cell / (2.0**bits * r_load))


def r_cell_for_sfdr(sfdr_db: float, bits: int, r_load: float) -> float:
    """Least cell output impedance in ohm for an SFDR in dB, equation (1) inverted."""
    sfdr_db = _positive("sfdr_db", sfdr_db)
    bits = _bits(bits)
    r_load = _positive("r_load", r_load)
    return 2.0**bits * r_load / 4.0 * 10.0 ** (sfdr_db / 20.0)


def effective_overdrive(gm: float, current: float) -> float:
    """Overdrive 2 I / gm in V from a simulated operating point."""
    return 2.0 * _positive("current", current) / _positive("gm", gm)


def _variance_area(a_vt_mv_um: float, overdrive_v: float, a_beta_pct_um: float) -> float:
    a_vt = _positive("a_vt_mv_um", a_vt_mv_um) * 1e-3
    overdrive = _positive("overdrive_v", overdrive_v)
    a_beta = _not_negative("a_beta_pct_um", a_beta_pct_um) * 1e-2
    return (a_beta**2 + 4.0 * a_vt**2 / overdrive**2) / 2.0


def least_area(sigma_rel: float, a_vt_mv_um: float, overdrive_v: float,
               a_beta_pct_um: float = 0.0) -> float:
    """Least W*L in um^2 of one current source for a relative current sigma, equation (2) of the paper.

    sigma_rel is a fraction (0.01 for 1 %). a_vt_mv_um is the pair constant, so that one
    device has sigma(VT) = A_VT / sqrt(2 W L), and a_beta_pct_um is the pair current-factor
    constant in % um.
    overdrive_v is VGS - VT, or the effective 2 I / gm of a simulation, which keeps the VT term right outside square law.
    """
    sigma_rel = _positive("sigma_rel", sigma_rel)
    return _variance_area(a_vt_mv_um, overdrive_v, a_beta_pct_um) / sigma_rel**2


def unit_sigma(a_vt_mv_um: float, width_um: float, length_um: float, overdrive_v: float,
               a_beta_pct_um: float = 0.0) -> float:
    """Relative current sigma (a fraction) of one device of W by L in um, equation (2) inverted."""
    area = _positive("width_um", width_um) * _positive("length_um", length_um)
    return math.sqrt(_variance_area(a_vt_mv_um, overdrive_v, a_beta_pct_um) / area)
