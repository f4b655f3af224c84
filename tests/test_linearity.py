"""Behavioural linearity loop"""

import numpy as np
import pytest

from diomat.design import linearity
from diomat.design.linearity import CELL_UNITS, CELLS

UNIT = 26.07e-6


def ideal_currents():
    return CELL_UNITS * UNIT


def ramp_levels(errors):
    """Levels in LSB with exact binary fractions, so that the limits are hit exactly."""
    return np.arange(1024, dtype=float) + errors


# check the segmentation
def test_code_table_counts_units():
    table = linearity.code_table()
    assert table.shape == (1024, 37)
    assert np.array_equal(table.astype(int) @ CELL_UNITS, np.arange(1024))
    assert linearity.cells_on(1023).all() and not linearity.cells_on(0).any()
    assert list(np.flatnonzero(linearity.cells_on(32 * 5 + 8 * 2 + 4 + 1))) == [0, 1, 2, 3, 4, 31, 32, 34, 36]


# check DNL and INL on hand cases
def test_equal_cells_give_zero():
    result = linearity.linearity(linearity.output_levels(ideal_currents()))
    assert np.abs(result.dnl).max() < 1e-9 and np.abs(result.inl).max() < 1e-9
    assert result.dnl_ok and result.inl_ok


@pytest.mark.parametrize("cell", [0, 15, 30])
def test_msb_cell_3_percent_high(cell):
    currents = ideal_currents()
    currents[cell] *= 1.03
    result = linearity.linearity(linearity.output_levels(currents))
    assert result.dnl_worst_code == 32 * (cell + 1)
    assert result.dnl_worst_lsb == pytest.approx((1 + 0.96) / (1 + 0.96 / 1023) - 1, abs=1e-9)
    assert result.dnl_worst_lsb == pytest.approx(0.96, abs=0.005)
    assert not result.dnl_ok


def test_dnl_limit_exact_and_past():
    errors = np.zeros(1024)
    errors[512:1023] = 0.5
    assert linearity.linearity(ramp_levels(errors)).dnl_ok
    errors[512:1023] = 0.5 + 1e-6
    result = linearity.linearity(ramp_levels(errors))
    assert not result.dnl_ok and result.inl_ok


def test_inl_limit_exact_and_past():
    codes = np.arange(1024)
    errors = np.minimum(0.25 * np.minimum(codes, 1023 - codes), 1.0)
    result = linearity.linearity(ramp_levels(errors))
    assert result.inl_max_lsb == 1.0 and result.inl_ok and result.dnl_ok
    errors[500] += 1e-6
    result = linearity.linearity(ramp_levels(errors))
    assert not result.inl_ok and result.dnl_ok
    assert result.inl_worst_code == 500


@pytest.mark.parametrize("high, low, code, sign", [(0.03, -0.02, 128, 1), (0.02, -0.03, 672, -1)])
def test_worst_dnl_in_both_orders(high, low, code, sign):
    currents = ideal_currents()
    currents[3] *= 1 + high
    currents[20] *= 1 + low
    result = linearity.linearity(linearity.output_levels(currents))
    assert result.dnl_worst_code == code
    assert np.sign(result.dnl_worst_lsb) == sign
    assert result.dnl_max_lsb == pytest.approx(0.96, abs=0.01)


# check the load solution
def test_conductance_solves_against_load():
    currents = ideal_currents()
    plain = linearity.output_levels(currents)
    assert np.allclose(linearity.output_levels(currents, np.zeros(CELLS)), plain, rtol=0, atol=1e-15)
    assert plain[1023] == pytest.approx(1023 * UNIT * 37.5)

    unit_conductance = 1 / (32 * 10e6)
    codes = np.arange(1024)
    loaded = linearity.output_levels(currents, CELL_UNITS * unit_conductance)
    hand = codes * UNIT / (1 / 37.5 + codes * unit_conductance)
    assert np.allclose(loaded, hand, rtol=1e-12, atol=0)
    bow = 37.5 * unit_conductance * 512 * (1023 - 512)
    assert linearity.linearity(loaded).inl[512] == pytest.approx(bow, rel=0.01)


# reject bad input
@pytest.mark.parametrize("currents", [
    np.full(36, UNIT),
    np.append(np.full(36, UNIT), np.nan),
    np.append(np.full(36, UNIT), -UNIT),
    np.append(np.full(36, UNIT), 0.0),
    np.full((37, 2), UNIT),
    "thirty-seven",
])
def test_bad_currents_rejected(currents):
    with pytest.raises(ValueError):
        linearity.output_levels(currents)


def test_bad_conductances_rejected():
    with pytest.raises(ValueError, match="cell 4"):
        linearity.output_levels(ideal_currents(), np.where(np.arange(CELLS) == 4, -1e-9, 0.0))


@pytest.mark.parametrize("levels", [np.arange(1023.0), np.append(np.arange(1023.0), np.nan),
                                    np.zeros(1024), np.arange(1024.0)[::-1]])
def test_bad_levels_rejected(levels):
    with pytest.raises(ValueError):
        linearity.dnl_inl(levels)


# check the Monte Carlo
def test_draws_sum_units_into_cells():
    assert np.allclose(linearity.draw_cell_currents(0.0, seed=3, draws=2), ideal_currents(), rtol=1e-12)
    currents = linearity.draw_cell_currents(0.01, seed=3, draws=4000)
    assert currents.shape == (4000, 37)
    spread = currents[:, 0].std() / currents[:, 0].mean()
    assert spread == pytest.approx(0.01 / np.sqrt(32), rel=0.05)


def test_vectorised_yield_matches_single_draws():
    draws, seed, sigma = 60, 7, 0.02
    batch = linearity.yield_for_sigma(sigma, draws=draws, seed=seed)
    single = [linearity.linearity(linearity.output_levels(currents))
              for currents in linearity.draw_cell_currents(sigma, seed=seed, draws=draws)]
    assert batch.dnl == np.mean([result.dnl_ok for result in single])
    assert batch.inl == np.mean([result.inl_ok for result in single])
    assert batch.both == np.mean([result.dnl_ok and result.inl_ok for result in single])
    assert 0 < batch.both < 1


def test_largest_sigma_for_99_percent():
    sigma = linearity.largest_sigma(0.99, draws=10000)
    print(f"largest unit sigma {100 * sigma:.3f} %")
    assert 0.014 < sigma < 0.020
    assert linearity.yield_for_sigma(sigma, draws=10000).both >= 0.99


def test_largest_sigma_repeats():
    assert linearity.largest_sigma(0.99, draws=1000, seed=11) == linearity.largest_sigma(0.99, draws=1000, seed=11)


def test_largest_sigma_rejects_bad_target():
    with pytest.raises(ValueError):
        linearity.largest_sigma(1.5, draws=10)
