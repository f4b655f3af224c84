"""Settling measurement on synthetic waveforms"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from diomat.benches.transient import SettleError, final_value, settle

import postrun

START = 1.1e-6
LEAST_RUN = 3e-6
WINDOW = 0.5e-6
END = START + LEAST_RUN
SPAN = dict(start=START, window=WINDOW, least_run=LEAST_RUN)


def even_grid(step=1e-9, end=END):
    return np.linspace(0.0, end, int(round(end / step)) + 1)


def uneven_grid(seed=1, end=END, mean_step=1e-9):
    """Steps from 0.3 to 1.7 times the mean, stretched to end exactly at end."""
    return postrun.uneven_grid(end, seed, mean_step)


def first_order(time, step=1.0, tau=100e-9, start=START):
    elapsed = np.clip(time - start, 0.0, None)
    return step * (1.0 - np.exp(-elapsed / tau))


def damped(time, step=1.0, tau=150e-9, period=200e-9, start=START):
    elapsed = np.clip(time - start, 0.0, None)
    return step * (1.0 - np.exp(-elapsed / tau) * np.cos(2 * math.pi * elapsed / period))


def flat_with(time, level, spikes):
    """A step to level at the start with single samples moved by the given amounts."""
    value = np.where(time >= START, level, 0.0)
    for instant, amount in spikes:
        value[int(np.argmin(np.abs(time - instant)))] += amount
    return value


# compare a first-order edge with its hand calculation
@pytest.mark.parametrize("grid", ["even", "uneven"])
def test_first_order_edge(report, grid):
    time = even_grid() if grid == "even" else uneven_grid()
    tau, step, band = 100e-9, 1.0, 0.5e-3
    expected = tau * math.log(step / band)
    result = settle(time, first_order(time, step, tau), band=band, **SPAN)
    spacing = float(np.diff(time).max())
    report(f"{grid} grid: tau ln(step/band) = 100 ns x ln(2000) = {expected * 1e9:.3f} ns, "
           f"measured {result.seconds * 1e9:.3f} ns, largest step {spacing * 1e9:.2f} ns")
    assert result.final == pytest.approx(step, abs=1e-9)
    assert abs(result.seconds - expected) <= spacing


# compare a ringing edge with a root found on the analytic waveform
def test_overshoot_set_by_last_excursion(report):
    tau, period, band = 150e-9, 200e-9, 1e-3

    def error(elapsed):
        return math.exp(-elapsed / tau) * math.cos(2 * math.pi * elapsed / period)

    # find the last excursion on a 1 ps grid, then its exit by root finding
    fine = np.arange(0.0, 2e-6, 1e-12)
    outside = np.flatnonzero(np.abs(np.exp(-fine / tau) * np.cos(2 * math.pi * fine / period)) > band)
    last = fine[outside[-1]]
    exit_time = brentq(lambda x: abs(error(x)) - band, last, last + 1e-12)
    envelope = tau * math.log(1.0 / band)

    time = uneven_grid(seed=3)
    result = settle(time, damped(time, tau=tau, period=period), band=band, **SPAN)
    spacing = float(np.diff(time).max())
    report(f"envelope reaches the band at {envelope * 1e9:.2f} ns, last excursion leaves it at "
           f"{exit_time * 1e9:.2f} ns, measured {result.seconds * 1e9:.2f} ns")
    assert abs(result.seconds - exit_time) <= spacing
    assert result.seconds < envelope - 10e-9


# refuse edges still moving at the end
def test_long_tail_refused(report):
    time = even_grid()
    with pytest.raises(SettleError, match="not settled"):
        settle(time, first_order(time, tau=1e-6), band=1e-3, **SPAN)
    report("tau 1 us over a 3 us run refused")


def test_slow_ramp_refused(report):
    time = even_grid()
    value = np.where(time >= START, 1.0 + 10e-3 * (time - START) / 1e-6, 0.0)
    with pytest.raises(SettleError, match="outside the band"):
        settle(time, value, band=1e-3, **SPAN)
    report("10 mV/us ramp against a 1 mV band refused")


@pytest.mark.parametrize("span_in_bands, settled", [(0.98, True), (1.02, False)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_limit(report, span_in_bands, settled, sign):
    time = uneven_grid(seed=5)
    band = 1e-3
    slope = sign * span_in_bands * band / WINDOW
    value = np.where(time >= START, 1.0 + slope * (time - START), 0.0)
    if settled:
        result = settle(time, value, band=band, **SPAN)
        assert result.drift == pytest.approx(sign * span_in_bands * band, rel=1e-6)
    else:
        with pytest.raises(SettleError, match="drift"):
            settle(time, value, band=band, **SPAN)
    report(f"ramp of {sign * span_in_bands:+.2f} band across the window: {'accepted' if settled else 'refused'}")


# hold a single sample against the band
@pytest.mark.parametrize("scale, settled", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sample_at_band_edge(report, scale, settled, sign):
    step, band = 1e-9, 1e-3
    time = even_grid(step)

    # move one sample so that it lies scale bands from the mean it shifts
    amount = sign * scale * band / (1.0 - step / WINDOW)
    value = flat_with(time, 1.0, [(END - 0.2e-6, amount)])
    mean = 1.0 + amount * step / WINDOW
    assert final_value(time, value, **SPAN) == pytest.approx(mean, abs=1e-12)
    if settled:
        assert settle(time, value, band=band, **SPAN).final == pytest.approx(mean, abs=1e-12)
    else:
        with pytest.raises(SettleError, match="outside the band"):
            settle(time, value, band=band, **SPAN)
    report(f"sample {sign * scale:+.2f} band from the final value: {'accepted' if settled else 'refused'}")


# take the later of two excursions in either order
@pytest.mark.parametrize("early, late", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_last_excursion_wins(report, early, late):
    time = even_grid()
    value = flat_with(time, 1.0, [(START + 0.3e-6, early), (START + 0.9e-6, late)])
    result = settle(time, value, band=1e-3, **SPAN)

    # the sample after the late spike is inside, so the crossing lies within one step
    late_index = int(np.argmin(np.abs(time - (START + 0.9e-6))))
    fraction = (late - 1e-3) / late
    expected = time[late_index] + fraction * (time[late_index + 1] - time[late_index]) - START
    report(f"spikes of {early * 1e3:g} then {late * 1e3:g} mV: {result.seconds * 1e9:.3f} ns, "
           f"closed form {expected * 1e9:.3f} ns")
    assert result.seconds == pytest.approx(expected, abs=1e-15)


# settle at zero when the band is never left after the start
def test_never_leaves_band(report):
    time = uneven_grid(seed=7)
    value = np.full_like(time, 2.3)
    value[time < START - 0.2e-6] = 3.3
    result = settle(time, value, band=1e-3, **SPAN)
    report(f"flat from before the start: {result.seconds} s")
    assert result.seconds == 0.0 and result.final == pytest.approx(2.3)


def test_inside_at_start_then_leaves(report):
    time = even_grid()
    value = np.full_like(time, 1.0)
    value[1500:1600] = 1.01
    result = settle(time, value, band=1e-3, **SPAN)

    # the last sample out is 10 mV high, so the edge is crossed 0.9 of the way to the next one
    expected = time[1599] + 0.9 * (time[1600] - time[1599]) - START
    report(f"inside at the start, out from 400 to 500 ns: {result.seconds * 1e9:.3f} ns, closed form {expected * 1e9:.3f} ns")
    assert result.seconds == pytest.approx(expected, abs=1e-15)


def test_start_between_samples(report):
    time = np.array([0.0, 1.0e-6, 1.2e-6, 2e-6, 3e-6, 3.7e-6, 3.9e-6, 4.1e-6])
    value = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    result = settle(time, value, band=0.1, **SPAN)

    # the edge runs from 0 at 1.0 us to 1 at 1.2 us, so it is 0.5 at the start and enters at 0.9
    expected = 1.0e-6 + 0.9 * 0.2e-6 - START
    report(f"start between samples: {result.seconds * 1e9:.3f} ns, closed form {expected * 1e9:.3f} ns")
    assert result.seconds == pytest.approx(expected, abs=1e-15)


# weight the final value by time
def test_final_value_weighted_by_time(report):
    end_part = np.concatenate((np.linspace(END - WINDOW, END - 0.45e-6, 200, endpoint=False), [END]))
    time = np.concatenate((np.linspace(0.0, END - WINDOW, 50, endpoint=False), end_part))
    value = np.where(time >= END - WINDOW, 1.0 + (time - (END - WINDOW)) / WINDOW, 0.0)
    found = final_value(time, value, **SPAN)
    plain = float(value[time >= END - WINDOW].mean())
    report(f"ramp 1 to 2 across the window: time-weighted {found:.6f}, plain sample mean {plain:.6f}")
    assert found == pytest.approx(1.5, abs=1e-9)
    assert abs(plain - 1.5) > 0.4


# refuse records that cannot be judged
def test_times_not_increasing(report):
    time = even_grid()
    value = first_order(time)
    for label, bad in (("repeated", time[1000]), ("falling", time[1000] - 0.5e-9)):
        broken = time.copy()
        broken[1001] = bad
        with pytest.raises(SettleError, match="time does not increase at sample 1001"):
            settle(broken, value, band=1e-3, **SPAN)
        report(f"{label} time refused")


@pytest.mark.parametrize("column", ["time", "value"])
def test_nan_refused(report, column):
    time = even_grid()
    value = first_order(time)
    (time if column == "time" else value)[2000] = float("nan")
    with pytest.raises(SettleError, match="sample 2000 is not a number"):
        settle(time, value, band=1e-3, **SPAN)
    report(f"NaN in {column} refused")


def test_no_sample_after_start(report):
    time = np.linspace(0.0, START, 101)
    with pytest.raises(SettleError, match="no sample after the start"):
        settle(time, np.ones_like(time), band=1e-3, **SPAN)
    report("record ending at the start refused")


@pytest.mark.parametrize("short, settled", [(0.0, True), (2.9e-12, True), (3.1e-12, False), (0.3e-9, False)])
def test_least_run(report, short, settled):
    time = even_grid()
    time[-1] = END - short
    value = first_order(time)
    if settled:
        settle(time, value, band=1e-3, **SPAN)
    else:
        with pytest.raises(SettleError, match="least run"):
            settle(time, value, band=1e-3, **SPAN)
    report(f"run ending {short * 1e12:g} ps short of 3 us after the start: {'accepted' if settled else 'refused'}")


def test_window_reaching_before_start(report):
    time = even_grid()
    with pytest.raises(SettleError, match="reaches back before the start"):
        settle(time, first_order(time), start=START, window=LEAST_RUN * 1.001, least_run=LEAST_RUN, band=1e-3)
    report("window longer than the run after the start refused")


def test_window_with_one_sample(report):
    time = np.concatenate((np.linspace(0.0, END - 0.6e-6, 500), [END]))
    with pytest.raises(SettleError, match="fewer than two samples"):
        settle(time, np.ones_like(time), band=1e-3, **SPAN)
    report("window holding only the last sample refused")


def test_record_beginning_after_start(report):
    time = np.linspace(START + 1e-9, END, 1000)
    with pytest.raises(SettleError, match="after the start"):
        settle(time, np.ones_like(time), band=1e-3, **SPAN)
    report("record starting after the start instant refused")


@pytest.mark.parametrize("band", [0.0, -1e-3, float("nan")])
def test_band_must_be_positive(report, band):
    time = even_grid()
    with pytest.raises(SettleError, match="band must be a positive number"):
        settle(time, first_order(time), band=band, **SPAN)
    report(f"band {band!r} refused")


def test_shapes_must_match(report):
    time = even_grid()
    with pytest.raises(SettleError, match="differ in shape"):
        settle(time, first_order(time)[:-1], band=1e-3, **SPAN)
    report("value column one short refused")
