"""Second-order fields over the tail array"""

import itertools

import numpy as np
import pytest

from diomat.cli import FlowError
from diomat.design import fields
from diomat.design.fields import PEAK, TERMS, FieldError
from diomat.primitives import placer

ROWS, UNITS = placer.ROWS, 2 * placer.PAIR_COLUMNS


@pytest.fixture(scope="module")
def grid() -> tuple:
    return fields.coordinates(ROWS, UNITS)


def test_fixed_list_holds_each_term_and_every_sum_and_difference(report):
    names = fields.fixed_names()
    report(f"checking {len(names)} fixed fields: {', '.join(names)}")
    assert len(names) == len(set(names)) == 25
    for index, term in enumerate(TERMS):
        assert np.array_equal(fields.coefficients(term), np.eye(len(TERMS))[index])
    for first, second in itertools.combinations(range(len(TERMS)), 2):
        for sign, mark in ((1.0, "+"), (-1.0, "-")):
            wanted = np.zeros(len(TERMS))
            wanted[first], wanted[second] = 1.0, sign
            assert np.array_equal(fields.coefficients(f"{TERMS[first]}{mark}{TERMS[second]}"), wanted)


def test_coefficients_are_a_copy(report):
    report("checking that changing the returned coefficients leaves the fixed list alone")
    taken = fields.coefficients("u+v")
    taken[:] = 7.0
    assert np.array_equal(fields.coefficients("u+v"), [1.0, 1.0, 0.0, 0.0, 0.0])


@pytest.mark.parametrize("name", ["bowl", "u^3", "", "U+V", "v^2+u^2", None],
                         ids=["bowl", "cube", "empty", "capitals", "upper_term_first", "none"])
def test_unknown_name_fails(name, report):
    report(f"checking that the field name {name!r} is refused")
    with pytest.raises(FieldError, match="unknown field"):
        fields.coefficients(name)


def test_field_error_is_a_flow_error(report):
    report("checking that a field error is printed as a flow error and caught as a value error")
    assert issubclass(FieldError, FlowError) and issubclass(FieldError, ValueError)


def test_coordinates_run_from_minus_1_to_1(grid, report):
    u, v = grid
    report(f"u from {u.min():g} to {u.max():g} along a row, v from {v.min():g} to {v.max():g} up a column, "
           f"shape {u.shape}")
    assert u.shape == v.shape == (ROWS, UNITS)
    assert np.all(u[:, 0] == -1.0) and np.all(u[:, -1] == 1.0)
    assert np.all(v[0] == -1.0) and np.all(v[-1] == 1.0)
    assert np.all(u == u[0]) and np.all(v == v[:, :1])
    assert np.all(v[placer.CENTRE_ROW] == 0.0)
    assert np.allclose(u + u[:, ::-1], 0.0, atol=1e-15) and np.allclose(v + v[::-1], 0.0, atol=1e-15)


@pytest.mark.parametrize("rows, units", [(1, 32), (33, 1), (0, 0)])
def test_coordinates_need_two_of_each(rows, units, report):
    report(f"checking that a {rows} by {units} array is refused")
    with pytest.raises(FieldError, match="at least 2 rows"):
        fields.coordinates(rows, units)


@pytest.mark.parametrize("name", list(fields.FIXED))
def test_fixed_field_reaches_the_peak(name, grid, report):
    error = fields.errors(fields.coefficients(name), *grid)
    assert error.shape == (1, ROWS, UNITS)
    largest = np.abs(error).max()
    row, unit = np.unravel_index(np.abs(error[0]).argmax(), error[0].shape)
    report(f"{name}: largest |error| {100 * largest:.12f} % at unit ({row}, {unit})")
    assert largest == pytest.approx(PEAK, rel=1e-12, abs=0.0)


def test_errors_scale_each_row_alone(grid, report):
    report("checking that a row of coefficients gives the same field scaled by any factor, and one a row")
    rows = np.array([fields.coefficients("u^2-uv"), 3.0 * fields.coefficients("u^2-uv"), fields.coefficients("v")])
    error = fields.errors(rows, *grid, peak=0.01)
    assert error.shape == (3, ROWS, UNITS)
    assert np.allclose(error[0], error[1], rtol=0.0, atol=1e-15)
    assert np.abs(error).reshape(3, -1).max(axis=1) == pytest.approx([0.01] * 3, rel=1e-12)
    assert np.allclose(error[2], 0.01 * grid[1], rtol=0.0, atol=1e-15)


@pytest.mark.parametrize("rows, message", [
    ([0.0] * 5, "all coefficients zero"),
    ([[1.0, 0.0, 0.0, 0.0, 0.0], [0.0] * 5], "all coefficients zero"),
    ([1.0, float("nan"), 0.0, 0.0, 0.0], "finite coefficients"),
    ([1.0, 0.0, float("inf"), 0.0, 0.0], "finite coefficients"),
    ([1.0, 0.0, 0.0, 0.0], "5 finite coefficients"),
    ([1.0] * 6, "5 finite coefficients"),
    (np.ones((2, 2, 5)), "5 finite coefficients"),
], ids=["zero", "zero_among_others", "nan", "infinite", "four", "six", "three_axes"])
def test_garbled_coefficients_fail(rows, message, grid, report):
    report(f"checking that coefficients of shape {np.shape(rows)} are refused with '{message}'")
    with pytest.raises(FieldError, match=message):
        fields.errors(rows, *grid)


def test_random_coefficients_repeat_by_seed(report):
    first = fields.random_coefficients(4, 17)
    again = fields.random_coefficients(4, 17)
    other = fields.random_coefficients(4, 18)
    report(f"seed 17 first row {np.round(first[0], 4)}, seed 18 first row {np.round(other[0], 4)}")
    assert first.shape == (4, len(TERMS))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(fields.random_coefficients(1, 17), first[:1])


@pytest.mark.parametrize("count, seed", [(0, 1), (True, 1), (-2, 1), (2.0, 1), (3, -1), (3, True), (3, 1.5), (3, "1")],
                         ids=["count_0", "count_bool", "count_negative", "count_float",
                              "seed_negative", "seed_bool", "seed_float", "seed_text"])
def test_random_coefficients_refuse_garbled_arguments(count, seed, report):
    report(f"checking that {count!r} random fields from seed {seed!r} are refused")
    with pytest.raises(FieldError):
        fields.random_coefficients(count, seed)


@pytest.mark.parametrize("text, seed", [("0", 0), ("17", 17)])
def test_parse_seed_takes_whole_numbers(text, seed, report):
    report(f"checking that the seed {text!r} reads as {seed}")
    assert fields.parse_seed(text) == seed


@pytest.mark.parametrize("text", ["1.5", "x", "-1", "", "1x", None], ids=["fraction", "letter", "negative", "empty",
                                                                        "trailing_letter", "none"])
def test_parse_seed_refuses_garbled_text(text, report):
    report(f"checking that the seed {text!r} is refused")
    with pytest.raises(FieldError, match="seed must be a whole number"):
        fields.parse_seed(text)
