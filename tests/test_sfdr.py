"""SFDR of the behavioural loop"""

import numpy as np
import pytest

from diomat.design import equations, linearity
from diomat.design.linearity import CELL_UNITS, SFDR_CYCLES, SFDR_POINTS
from diomat.design.sizes import LOAD_OHM

UNIT = 26.07e-6
MSB_ZOUT_TT = 45.31e6
MSB_ZOUT_LIMIT = 9.6e6


def ideal_currents():
    return CELL_UNITS * UNIT


def tone(cycles, points=SFDR_POINTS, phase=0.0):
    return np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def quantised_sine():
    """Codes of the full-scale sine, rounded here rather than by sine_codes."""
    return np.clip(np.rint(511.5 + 511.5 * tone(SFDR_CYCLES)), 0, 1023)


def carrier_amplitude(record):
    return 2 * abs(np.fft.rfft(record)[SFDR_CYCLES]) / SFDR_POINTS


# check the ideal quantiser
def test_equal_cells_give_ideal_quantiser(report):
    power = np.abs(np.fft.rfft(quantised_sine())) ** 2
    spurs = np.delete(power[1:], SFDR_CYCLES - 1)
    expected = 10 * np.log10(power[SFDR_CYCLES] / spurs.max())
    figure = linearity.loop_sfdr_db(ideal_currents())
    report(f"ideal 10-bit quantiser, {SFDR_CYCLES} cycles in {SFDR_POINTS} points: "
           f"loop {figure:.6f} dB, numpy {expected:.6f} dB")
    assert figure == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order, folded", [(2, 254), (17, 1937)])
def test_harmonic_folds_into_first_zone(order, folded, report):
    record = quantised_sine()
    power = np.abs(np.fft.rfft(record)) ** 2
    level = linearity.harmonic_dbc(record, order)
    report(f"harmonic {order} read at bin {folded}: {level:.2f} dBc")
    assert level == pytest.approx(10 * np.log10(power[folded] / power[SFDR_CYCLES]), abs=1e-9)


# compare HD2 with equation (1)
def conductance_hd2_dbc(msb_ohm):
    """HD2 of the cell conductance alone, the quantisation spur at 2f taken out as a complex difference."""
    codes = linearity.sine_codes()
    conductances = CELL_UNITS / 32 / msb_ohm
    plain = np.fft.rfft(linearity.output_levels(ideal_currents())[codes])
    loaded = np.fft.rfft(linearity.output_levels(ideal_currents(), conductances)[codes])
    second = 2 * SFDR_CYCLES
    return 20 * np.log10(abs(loaded[second] - plain[second]) / abs(loaded[SFDR_CYCLES]))


# With x = code / 1023 and a = 1023 R_load / R_unit, the output goes as x / (1 + a x), about x - a x^2.
# A full-scale sine is x = (1 + sin wt) / 2, so x^2 holds (1 - cos 2wt) / 8 and the second harmonic
# is a / 8 against 1 / 2 at the fundamental. HD2 is then a / 4 = 2^N R_load / (4 R_unit), the
# inverse of equation (1), apart from 1023 against 1024.
@pytest.mark.parametrize("msb_ohm", [MSB_ZOUT_TT, MSB_ZOUT_LIMIT], ids=["tt", "limit"])
def test_hd2_matches_equation_1(msb_ohm, report):
    figure = conductance_hd2_dbc(msb_ohm)
    estimate = -equations.sfdr_db(32 * msb_ohm, LOAD_OHM, 10)
    report(f"MSB cell {msb_ohm / 1e6:.2f} MOhm (unit {32 * msb_ohm / 1e9:.3f} GOhm): "
           f"HD2 {figure:.2f} dBc, equation (1) {estimate:.2f} dBc")
    assert figure == pytest.approx(estimate, abs=0.5)


# reject records that cannot be read
@pytest.mark.parametrize("record, cycles, reason", [
    (511.5 + 511.5 * tone(SFDR_CYCLES, 4095), SFDR_CYCLES, "4096 samples"),
    (511.5 + 511.5 * tone(SFDR_CYCLES, 8192), SFDR_CYCLES, "4096 samples"),
    (511.5 + 511.5 * tone(127.5), SFDR_CYCLES, "next to the carrier"),
    (511.5 + 511.5 * tone(131), SFDR_CYCLES, "not the carrier bin"),
    (quantised_sine(), 126, "prime"),
    (quantised_sine(), 2053, "below 2048"),
    (np.where(np.arange(SFDR_POINTS) == 900, np.nan, quantised_sine()), SFDR_CYCLES, "finite"),
], ids=["4095_points", "8192_points", "127.5_cycles", "131_cycles", "126_cycles", "2053_cycles", "nan"])
def test_bad_record_refused(record, cycles, reason, report):
    report(f"checking that {np.size(record)} samples read at {cycles} cycles are refused ({reason})")
    with pytest.raises(ValueError, match=reason):
        linearity.sfdr_db(record, cycles)
    with pytest.raises(ValueError, match=reason):
        linearity.harmonic_dbc(record, 2, cycles)


# follow an added spur
def with_spurs(levels_dbc):
    """Ideal quantiser record with a tone added at each bin, levels in dB below the carrier."""
    record = quantised_sine()
    amplitude = carrier_amplitude(record)
    for spur_bin, level in levels_dbc.items():
        record = record + amplitude * 10 ** (-level / 20) * tone(spur_bin, phase=0.7)
    return record


@pytest.mark.parametrize("margin", [0.1, -0.1], ids=["just_past", "just_short"])
def test_spur_sets_sfdr(margin, report):
    level = 70.0
    figure = linearity.sfdr_db(with_spurs({300: level + margin}))
    report(f"spur at bin 300, {level + margin:.1f} dB below the carrier: SFDR {figure:.3f} dB")
    assert figure == pytest.approx(level + margin, abs=0.03)
    assert (figure > level) == (margin > 0)


def test_larger_spur_wins_in_both_orders(report):
    first = linearity.sfdr_db(with_spurs({300: 66.0, 500: 72.0}))
    second = linearity.sfdr_db(with_spurs({300: 72.0, 500: 66.0}))
    report(f"66 dBc spur at bin 300: SFDR {first:.3f} dB, at bin 500: {second:.3f} dB")
    assert first == pytest.approx(66.0, abs=0.03)
    assert second == pytest.approx(66.0, abs=0.03)
