"""Equations (1) and (2)"""

import math

import pytest

from diomat.design import equations


# check equation (1) against the hand values
def test_sfdr_75_db_12_bits():
    assert equations.r_cell_for_sfdr(75.0, 12, 37.5) == pytest.approx(215.9e6, rel=1e-3)


def test_sfdr_60_db_10_bits():
    assert equations.r_cell_for_sfdr(60.0, 10, 37.5) == pytest.approx(9.60e6, rel=1e-6)


def test_sfdr_round_trip_and_6_db_form():
    r_cell = 12.6e6
    sfdr = equations.sfdr_db(r_cell, 37.5, 10)
    assert sfdr == pytest.approx(20 * math.log10(r_cell / 37.5) - 6.02 * (10 - 2), abs=0.01)
    assert equations.r_cell_for_sfdr(sfdr, 10, 37.5) == pytest.approx(r_cell, rel=1e-12)


# check equation (2) against a hand value and round trip
def test_least_area_hand_value():
    assert equations.least_area(0.01, 10.0, 0.2) == pytest.approx(50.0, rel=1e-12)
    assert equations.least_area(0.01, 10.0, 0.2, a_beta_pct_um=1.0) == pytest.approx(50.5, rel=1e-12)


def test_least_area_round_trip():
    sigma = equations.unit_sigma(19.3, 3.75, 2.0, 1.0, a_beta_pct_um=0.5)
    assert equations.least_area(sigma, 19.3, 1.0, a_beta_pct_um=0.5) == pytest.approx(7.5, rel=1e-12)


def test_effective_overdrive_matches_gm_form():
    gm, current, a_vt = 50e-6, 25e-6, 19.3
    overdrive = equations.effective_overdrive(gm, current)
    by_gm = (a_vt * 1e-3) ** 2 * (gm / current) ** 2 / (2 * 0.01**2)
    assert equations.least_area(0.01, a_vt, overdrive) == pytest.approx(by_gm, rel=1e-12)


# reject nonsense
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, "x", None])
def test_bad_numbers_rejected(bad):
    with pytest.raises(ValueError):
        equations.sfdr_db(bad, 37.5, 10)
    with pytest.raises(ValueError):
        equations.r_cell_for_sfdr(60.0, 10, bad)
    with pytest.raises(ValueError):
        equations.least_area(bad, 19.3, 1.0)
    with pytest.raises(ValueError):
        equations.unit_sigma(19.3, bad, 2.0, 1.0)
    with pytest.raises(ValueError):
        equations.least_area(0.01, 19.3, bad)


@pytest.mark.parametrize("bits", [0, -3, 2.5, True])
def test_bad_bits_rejected(bits):
    with pytest.raises(ValueError):
        equations.sfdr_db(10e6, 37.5, bits)


def test_negative_a_beta_rejected():
    with pytest.raises(ValueError):
        equations.least_area(0.01, 19.3, 1.0, a_beta_pct_um=-0.1)
