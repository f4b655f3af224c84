"""Second-order fields over the tail array

A field gives every unit slot a relative current error. It is a sum of the five terms
u, v, u^2, v^2 and uv, where u and v are the unit centre's coordinates normalised to run
from -1 to 1 across the array (u along a row, v up a column). Each field is scaled so
that the unit farthest from the centre value (every term is 0 at the centre) deviates by
PEAK. The fixed list holds each term alone and the sum and the difference of every two of
them, 25 fields in all. Random fields draw the five coefficients from a normal
distribution with a fixed seed.
"""

import itertools

import numpy as np

from diomat.cli import FlowError

TERMS = ("u", "v", "u^2", "v^2", "uv")
PEAK = 0.02


class FieldError(FlowError, ValueError):
    pass


def _fixed() -> dict:
    fields = {}
    for index, term in enumerate(TERMS):
        coefficients = np.zeros(len(TERMS))
        coefficients[index] = 1.0
        fields[term] = coefficients
    for first, second in itertools.combinations(range(len(TERMS)), 2):
        for sign, mark in ((1.0, "+"), (-1.0, "-")):
            coefficients = np.zeros(len(TERMS))
            coefficients[first], coefficients[second] = 1.0, sign
            fields[f"{TERMS[first]}{mark}{TERMS[second]}"] = coefficients
    return fields


FIXED = _fixed()


def fixed_names() -> list[str]:
    return list(FIXED)


def coefficients(name) -> np.ndarray:
    """Coefficients of one field of the fixed list, by name."""
    if not isinstance(name, str) or name not in FIXED:
        raise FieldError(f"unknown field {name!r}; the fixed list holds {', '.join(FIXED)}")
    return FIXED[name].copy()


def coordinates(rows: int, units: int) -> tuple[np.ndarray, np.ndarray]:
    """u and v of every unit centre, indexed [row][unit], each from -1 to 1."""
    if rows < 2 or units < 2:
        raise FieldError(f"an array needs at least 2 rows and 2 units a row, got {rows} by {units}")
    across = np.linspace(-1.0, 1.0, units)
    up = np.linspace(-1.0, 1.0, rows)
    u, v = np.meshgrid(across, up)
    return u, v


def terms(u: np.ndarray, v: np.ndarray) -> np.ndarray:
    """The five terms at every unit, shape (5, rows, units)."""
    return np.stack([u, v, u * u, v * v, u * v])


def scaled(coefficient_rows, u: np.ndarray, v: np.ndarray, peak: float = PEAK) -> np.ndarray:
    """Each row of coefficients scaled so that its field reaches peak at the farthest unit, shape (fields, 5)."""
    rows = np.atleast_2d(np.asarray(coefficient_rows, dtype=float))
    if rows.ndim != 2 or rows.shape[1] != len(TERMS) or not np.all(np.isfinite(rows)):
        raise FieldError(f"a field needs {len(TERMS)} finite coefficients, got shape {rows.shape}")
    raw = np.tensordot(rows, terms(u, v), axes=1)
    reach = np.abs(raw).reshape(len(rows), -1).max(axis=1)
    if np.any(reach <= 0.0):
        raise FieldError("a field with all coefficients zero cannot be scaled")
    return peak * rows / reach[:, None]


def errors(coefficient_rows, u: np.ndarray, v: np.ndarray, peak: float = PEAK) -> np.ndarray:
    """Relative error of every unit for each row of coefficients, shape (fields, rows, units)."""
    return np.tensordot(scaled(coefficient_rows, u, v, peak), terms(u, v), axes=1)


def random_coefficients(count: int, seed: int) -> np.ndarray:
    """count rows of normal coefficients from a fixed seed."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise FieldError(f"the number of random fields must be a positive integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise FieldError(f"the seed must be a whole number, got {seed!r}")
    return np.random.default_rng(seed).standard_normal((count, len(TERMS)))


def parse_seed(text: str) -> int:
    """A seed from the command line: a whole number."""
    try:
        seed = int(text, 10)
    except (TypeError, ValueError):
        raise FieldError(f"the seed must be a whole number, got {text!r}") from None
    if seed < 0:
        raise FieldError(f"the seed must be a whole number, got {text!r}")
    return seed
