"""Settle post script on synthetic wrdata files"""

import math

import numpy as np
import pytest

from diomat import cli
from diomat.benches import settle
from diomat.spice import FIGURE

import postrun

NAMES = ["settle_ns", "final_v", "edge_ns", "least_v", "peak_v"]
FULL = settle.IDEAL_FULL_SCALE
BAND = settle.BAND_LSB / settle.CODES
EDGE_START = 1e-9
EDGE = 200e-12
MIDPOINT = EDGE_START + EDGE / 2
END = MIDPOINT + 14e-9
TAU = 0.5e-9


def grid(end=END, seed=21, mean_step=5e-12):
    """Steps from 0.3 to 1.7 times the mean, stretched to end exactly at end."""
    return postrun.uneven_grid(end, seed, mean_step)


def gate(time):
    """The on gate falls from 3.3 V to 0 V in 200 ps, as the settle bench drives it."""
    return 3.3 * np.clip(1.0 - (time - EDGE_START) / EDGE, 0.0, 1.0)


def first_order(time, tau=TAU, final=FULL):
    elapsed = np.clip(time - MIDPOINT, 0.0, None)
    return final * (1.0 - np.exp(-elapsed / tau))


def second_order(time, damping, natural, final=FULL):
    """Step response of an underdamped second-order output from the gate midpoint."""
    elapsed = np.clip(time - MIDPOINT, 0.0, None)
    root = math.sqrt(1.0 - damping ** 2)
    ringing = natural * root * elapsed
    decay = np.exp(-damping * natural * elapsed)
    return final * (1.0 - decay * (np.cos(ringing) + damping / root * np.sin(ringing)))


def write(path, time, output, on_gate=None):
    """Write the file as ngspice's wrdata does: each vector beside its own copy of time."""
    on_gate = gate(time) if on_gate is None else on_gate
    lines = ["".join(f" {field:.8e} " for field in (instant, value, instant, level))
             for instant, value, level in zip(time, output, on_gate)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_back(path):
    """The columns as the script reads them, after wrdata's rounding."""
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def run_main(argv):
    return cli.run(settle.main, argv)


def figures(capsys, argv):
    return postrun.figures(settle.main, capsys, argv, NAMES)


def refused(capsys, argv, match):
    return postrun.refused(settle.main, capsys, argv, match)


@pytest.fixture
def good(tmp_path):
    time = grid()
    return write(tmp_path / settle.FILE_NAME, time, first_order(time))


# compare a first-order edge with its closed form
@pytest.mark.parametrize("tau", [0.5e-9, 1.0e-9])
def test_first_order_edge(report, capsys, tmp_path, tau):
    time = grid()
    path = write(tmp_path / "settle.txt", time, first_order(time, tau))
    found = figures(capsys, [str(path)])

    # The band is half of final/1023, so the edge enters it at tau ln(2046). The plan's
    # tau ln(2048) is 0.1 % longer.
    expected = tau * math.log(2 * settle.CODES) * 1e9
    report(f"tau {tau * 1e9:g} ns: settle_ns {found['settle_ns']:.4f}, closed form tau ln(2046) = {expected:.4f} ns")
    assert found["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert found["edge_ns"] == pytest.approx(MIDPOINT * 1e9, abs=1e-6)
    assert found["final_v"] == pytest.approx(FULL, rel=1e-5)
    assert found["peak_v"] == pytest.approx(FULL, rel=1e-5)
    assert found["least_v"] == pytest.approx(0.0, abs=FULL * 0.02)


# compare a ringing edge with its last exit from the band on a fine grid
def test_overshoot_set_by_last_exit(report, capsys, tmp_path):
    damping, natural = 0.3, 2 * math.pi * 1e9
    time = grid(seed=23)
    path = write(tmp_path / "settle.txt", time, second_order(time, damping, natural))
    found = figures(capsys, [str(path)])

    # find the last fine point outside the band
    fine = MIDPOINT + np.arange(0.0, 14e-9, 0.01e-12)
    error = np.abs(second_order(fine, damping, natural) - FULL)
    outside = np.flatnonzero(error > BAND * FULL)
    exit_ns = (fine[outside[-1]] - MIDPOINT) * 1e9
    envelope_ns = math.log(1 / (BAND * math.sqrt(1 - damping ** 2))) / (damping * natural) * 1e9
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    spacing_ns = float(np.diff(time).max()) * 1e9
    report(f"zeta 0.3 at 1 GHz: last exit {exit_ns:.4f} ns on a 0.01 ps grid, envelope {envelope_ns:.4f} ns, "
           f"settle_ns {found['settle_ns']:.4f}")
    report(f"peak_v {found['peak_v']:.6f}, closed form {FULL * (1 + overshoot):.6f} V")
    assert abs(found["settle_ns"] - exit_ns) <= spacing_ns
    assert found["settle_ns"] < envelope_ns
    assert found["peak_v"] == pytest.approx(FULL * (1 + overshoot), rel=1e-3)


# refuse an edge still moving over the last 2 ns
def test_slow_edge_refused(report, capsys, tmp_path):
    time = grid()
    path = write(tmp_path / "settle.txt", time, first_order(time, tau=3e-9))
    report(f"tau 3 ns: {refused(capsys, [str(path)], 'IOUTP: not settled')}")


# hold every sample of the last 2 ns inside the band
def test_sample_inside_hold_refused(report, capsys, tmp_path):
    time = grid()
    output = first_order(time)
    index = int(np.flatnonzero(time >= END - settle.HOLD_WINDOW)[0])
    output[index] += 2 * BAND * FULL
    path = write(tmp_path / "settle.txt", time, output)
    report(f"sample at {time[index] * 1e9:.4f} ns, 2 bands high: "
           f"{refused(capsys, [str(path)], 'IOUTP: not settled')}")


def test_sample_before_hold_sets_settling(report, capsys, tmp_path):
    time = grid()
    output = first_order(time)
    index = int(np.flatnonzero(time < END - settle.HOLD_WINDOW)[-1])
    output[index] += 2 * BAND * FULL
    path = write(tmp_path / "settle.txt", time, output)
    found = figures(capsys, [str(path)])

    # the band edge lies between the raised sample and the next one
    time, output = read_back(path)
    final = found["final_v"]
    edge = final * (1 + BAND)
    fraction = (output[index] - edge) / (output[index] - output[index + 1])
    expected = (time[index] + fraction * (time[index + 1] - time[index]) - MIDPOINT) * 1e9
    report(f"sample at {time[index] * 1e9:.4f} ns, 2 bands high: settle_ns {found['settle_ns']:.4f}, "
           f"closed form {expected:.4f} ns")
    assert found["settle_ns"] == pytest.approx(expected, abs=1e-3)


# hold the final value to +/-3 % of the ideal
@pytest.mark.parametrize("gain, accepted", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_gain_limit(report, capsys, tmp_path, gain, accepted):
    time = grid()
    path = write(tmp_path / "settle.txt", time, first_order(time, final=FULL * (1 + gain)))
    if accepted:
        found = figures(capsys, [str(path)])
        report(f"{100 * gain:+.2f} %: accepted, final_v {found['final_v']:.6f}")
        assert found["final_v"] == pytest.approx(FULL * (1 + gain), rel=1e-5)
    else:
        report(f"{100 * gain:+.2f} %: {refused(capsys, [str(path)], 'from the ideal')}")


def test_no_output(report, capsys, tmp_path):
    time = grid()
    report(refused(capsys, [str(write(tmp_path / "settle.txt", time, np.zeros_like(time)))], "no output"))


# need 12 ns of run after the gate midpoint
@pytest.mark.parametrize("margin, accepted", [(-0.1e-12, False), (0.1e-12, True)])
def test_least_run(report, capsys, tmp_path, margin, accepted):
    time = grid(end=MIDPOINT + settle.LEAST_RUN + margin)
    path = write(tmp_path / "settle.txt", time, first_order(time))
    label = f"run ending {margin * 1e12:+g} ps from 12 ns past the midpoint"
    if accepted:
        found = figures(capsys, [str(path)])
        report(f"{label}: accepted, settle_ns {found['settle_ns']:.4f}")
    else:
        report(f"{label}: {refused(capsys, [str(path)], 'IOUTP: the record ends')}")


# find exactly one falling gate edge
def test_gate_never_falls(report, capsys, tmp_path):
    time = grid()
    path = write(tmp_path / "settle.txt", time, first_order(time), np.full_like(time, 3.3))
    report(refused(capsys, [str(path)], "does not fall"))


def bounce(time, start, length):
    """3.3 V from start for length, with 200 ps edges."""
    rise = np.clip((time - start) / EDGE, 0.0, 1.0)
    return 3.3 * rise * np.clip(1.0 - (time - start - length) / EDGE, 0.0, 1.0)


@pytest.mark.parametrize("shape, match", [("falls and comes back", "does not fall"),
                                          ("falls twice", "passes its midpoint 3 times")])
def test_gate_crossing_midpoint_again(report, capsys, tmp_path, shape, match):
    time = grid()
    on_gate = gate(time) + bounce(time, 3e-9, 20e-9 if shape == "falls and comes back" else 1e-9)
    path = write(tmp_path / "settle.txt", time, first_order(time), on_gate)
    report(f"gate {shape}: {refused(capsys, [str(path)], match)}")


# refuse files that do not parse
def test_missing_file(report, capsys, tmp_path):
    report(refused(capsys, [str(tmp_path / "settle.txt")], "is missing"))


def test_empty_file(report, capsys, tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("")
    report(refused(capsys, [str(path)], "holds no data"))


def test_garbled_number(report, capsys, good):
    postrun.edit_line(good, 700, postrun.garbled)
    report(refused(capsys, [str(good)], "line 701 does not parse"))


def test_three_fields(report, capsys, good):
    postrun.edit_line(good, 40, postrun.three_fields)
    report(refused(capsys, [str(good)], "line 41 holds 3 fields, not 4"))


def test_unequal_time_columns(report, capsys, good):
    lines = good.read_text().splitlines()
    numbers = lines[900].split()
    numbers[2] = f"{float(numbers[2]) * (1 + 1e-7):.8e}"
    lines[900] = " ".join(numbers)
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "line 901: the time columns differ"))


# read the file from the sign-off folder
def test_signoff_dir(report, capsys, good, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good.parent))
    found = figures(capsys, [])
    report(f"$SIGNOFF_DIR/settle.txt: settle_ns {found['settle_ns']:.4f}")
    assert found["settle_ns"] == pytest.approx(TAU * math.log(2 * settle.CODES) * 1e9, rel=0.01)


def test_signoff_dir_unset(report, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    report(refused(capsys, [], "SIGNOFF_DIR is not set"))
