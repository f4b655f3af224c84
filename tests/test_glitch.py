"""Glitch post script on synthetic wrdata files"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomat.benches import glitch
from diomat.spice import FIGURE

import postrun

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["glitch_area_pvs", "glitch_positive_pvs", "glitch_negative_pvs", "glitch_net_pvs",
         "glitch_peak_mv", "glitch_peak_ns", "edge_ns", "step_lsb"]
LSB = glitch.LSB
INITIAL = 511 * LSB
FINAL = 512 * LSB
EDGE_START = 1e-9
EDGE = 200e-12
MIDPOINT = EDGE_START + EDGE / 2
END = MIDPOINT + 14e-9
TAU = 37.5 * 10e-12
# The lobe cases step over 20 ps centred on the midpoint, which leaves LSB * 20 ps / 8 in each lobe.
RAMP = 20e-12
RAMP_AREA = LSB * RAMP / 8 * 1e12


def grid(end=END, seed=31):
    return postrun.uneven_grid(end, seed, 5e-12)


def gate(time, start=EDGE_START):
    """The on gate falls from 3.3 V to 0 V in 200 ps."""
    return 3.3 * np.clip(1.0 - (time - start) / EDGE, 0.0, 1.0)


def pole(time, tau=TAU, initial=INITIAL, final=FINAL):
    elapsed = np.clip(time - MIDPOINT, 0.0, None)
    return initial + (final - initial) * (1.0 - np.exp(-elapsed / tau))


def step(time):
    return INITIAL + LSB * np.clip((time - MIDPOINT) / RAMP + 0.5, 0.0, 1.0)


def bump(time, delay, area, width):
    """A Gaussian lobe of the given area in pV s, delay after the midpoint."""
    height = area * 1e-12 / (width * math.sqrt(2 * math.pi))
    return height * np.exp(-((time - MIDPOINT - delay) / width) ** 2 / 2)


def write(path, time, output, on_gate=None):
    """Write the file as ngspice's wrdata does: each vector beside its own copy of time."""
    on_gate = gate(time) if on_gate is None else on_gate
    lines = ["".join(f" {field:.8e} " for field in (instant, value, instant, level))
             for instant, value, level in zip(time, output, on_gate)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, argv):
    return postrun.figures(glitch.main, capsys, argv, NAMES)


def refused(capsys, argv, match):
    return postrun.refused(glitch.main, capsys, argv, match)


@pytest.fixture
def good(tmp_path):
    time = grid()
    return write(tmp_path / glitch.FILE_NAME, time, step(time) + bump(time, 1.5e-9, 2.0, 0.2e-9))


# compare the load pole alone with its closed form
def test_pole_alone(report, capsys, tmp_path):
    time = grid()
    path = write(tmp_path / "glitch.txt", time, pole(time))
    found = figures(capsys, [str(path)])

    # The output lags the ideal step, so the whole area lies in the negative lobe. With the drain
    # capacitance added to the pole, the plan's figure is about 0.5 pV s.
    expected = LSB * TAU * 1e12
    report(f"tau {TAU * 1e12:g} ps: glitch_area_pvs {found['glitch_area_pvs']:.5f}, "
           f"closed form 1 LSB * tau = {expected:.5f} pV s")
    assert found["glitch_area_pvs"] == pytest.approx(expected, rel=0.01)
    assert found["glitch_negative_pvs"] == pytest.approx(expected, rel=0.01)
    assert found["glitch_positive_pvs"] < 1e-3 * expected
    assert found["step_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert found["edge_ns"] == pytest.approx(MIDPOINT * 1e9, abs=1e-6)
    assert found["glitch_peak_mv"] == pytest.approx(-LSB * 1e3, rel=0.01)
    assert found["glitch_peak_ns"] == pytest.approx(MIDPOINT * 1e9, abs=1e-6)


# take the larger lobe in either order and either size
@pytest.mark.parametrize("negative_first", [False, True])
@pytest.mark.parametrize("positive, negative", [(3.0, 1.5), (1.5, 3.0)])
def test_two_lobes(report, capsys, tmp_path, negative_first, positive, negative):
    time = grid()
    delays = (3.5e-9, 1.5e-9) if negative_first else (1.5e-9, 3.5e-9)
    output = step(time) + bump(time, delays[0], positive, 0.2e-9) - bump(time, delays[1], negative, 0.2e-9)
    path = write(tmp_path / "glitch.txt", time, output)
    found = figures(capsys, [str(path)])

    order = "negative first" if negative_first else "positive first"
    report(f"{order}, +{positive:g} and -{negative:g} pV s: area {found['glitch_area_pvs']:.4f}, "
           f"positive {found['glitch_positive_pvs']:.4f}, negative {found['glitch_negative_pvs']:.4f} pV s")
    assert found["glitch_positive_pvs"] == pytest.approx(positive + RAMP_AREA, rel=1e-3)
    assert found["glitch_negative_pvs"] == pytest.approx(negative + RAMP_AREA, rel=1e-3)
    assert found["glitch_area_pvs"] == pytest.approx(max(positive, negative) + RAMP_AREA, rel=1e-3)
    assert found["glitch_net_pvs"] == pytest.approx(positive - negative, abs=1e-3)


# print a lobe either side of the 5 pV s limit as it is
@pytest.mark.parametrize("area", [5.02, 4.98])
def test_lobe_at_limit(report, capsys, tmp_path, area):
    time = grid()
    path = write(tmp_path / "glitch.txt", time, step(time) + bump(time, 2e-9, area, 0.3e-9))
    found = figures(capsys, [str(path)])
    report(f"lobe of {area:g} pV s: glitch_area_pvs {found['glitch_area_pvs']:.5f}")
    assert found["glitch_area_pvs"] == pytest.approx(area + RAMP_AREA, abs=2e-3)
    assert (found["glitch_area_pvs"] > 5.0) == (area > 5.0)


# find the largest deviation with its sign and time
def test_peak_of_asymmetric_glitch(report, capsys, tmp_path):
    time = grid()
    width = 0.1e-9
    output = step(time) + bump(time, 1.5e-9, 2.0, 0.5e-9) - bump(time, 4e-9, 1.0, width)
    path = write(tmp_path / "glitch.txt", time, output)
    found = figures(capsys, [str(path)])

    height = 1.0e-12 / (width * math.sqrt(2 * math.pi)) * 1e3
    report(f"wide 2 pV s lobe and narrow -1 pV s lobe: peak {found['glitch_peak_mv']:.4f} mV at "
           f"{found['glitch_peak_ns']:.4f} ns, closed form {-height:.4f} mV at {(MIDPOINT + 4e-9) * 1e9:.4f} ns")
    assert found["glitch_peak_mv"] == pytest.approx(-height, rel=0.01)
    assert found["glitch_peak_ns"] == pytest.approx((MIDPOINT + 4e-9) * 1e9, abs=0.01)
    assert found["glitch_area_pvs"] == pytest.approx(2.0 + RAMP_AREA, rel=1e-3)


# refuse a run that has not settled
def test_still_ringing(report, capsys, tmp_path):
    time = grid()
    elapsed = np.clip(time - MIDPOINT, 0.0, None)
    ringing = 5 * LSB * np.exp(-elapsed / 10e-9) * np.sin(2 * math.pi * 1e9 * elapsed)
    path = write(tmp_path / "glitch.txt", time, pole(time) + ringing)
    report(f"ringing 5 LSB decaying in 10 ns: {refused(capsys, [str(path)], 'IOUTP: not settled')}")


def test_short_run(report, capsys, tmp_path):
    time = grid(end=MIDPOINT + 8e-9)
    path = write(tmp_path / "glitch.txt", time, pole(time))
    report(f"run ending 8 ns past the edge: {refused(capsys, [str(path)], 'IOUTP: the record ends')}")


# hold the final value near code 512 and the step to one code
@pytest.mark.parametrize("initial, final, match", [(510 * LSB, FINAL, "steps by 2.000 LSB"),
                                                   (INITIAL, INITIAL, "not one code"),
                                                   (511 * LSB * 1.05, 512 * LSB * 1.05, "from the ideal code 512")])
def test_wrong_codes(report, capsys, tmp_path, initial, final, match):
    time = grid()
    path = write(tmp_path / "glitch.txt", time, pole(time, initial=initial, final=final))
    report(refused(capsys, [str(path)], match))


# need the initial value before the gate edge begins
@pytest.mark.parametrize("start, match", [(0.3e-9, "less than the 0.5 ns"), (3e-12, "too few")])
def test_short_initial_value(report, capsys, tmp_path, start, match):
    time = grid()
    path = write(tmp_path / "glitch.txt", time, pole(time), gate(time, start))
    report(f"gate edge from {start * 1e9:g} ns: {refused(capsys, [str(path)], match)}")


def test_gate_never_falls(report, capsys, tmp_path):
    time = grid()
    path = write(tmp_path / "glitch.txt", time, pole(time), np.full_like(time, 3.3))
    report(refused(capsys, [str(path)], "does not fall"))


# refuse files that do not parse
def test_missing_file(report, capsys, tmp_path):
    report(refused(capsys, [str(tmp_path / "glitch.txt")], "is missing"))


def test_garbled_number(report, capsys, good):
    postrun.edit_line(good, 700, postrun.garbled)
    report(refused(capsys, [str(good)], "line 701 does not parse"))


def test_three_fields(report, capsys, good):
    postrun.edit_line(good, 40, postrun.three_fields)
    report(refused(capsys, [str(good)], "line 41 holds 3 fields, not 4"))


def test_not_a_number(report, capsys, good):
    postrun.edit_line(good, 1200, postrun.not_a_number)
    report(refused(capsys, [str(good)], "line 1201 holds a value that is not a number"))


def test_time_not_increasing(report, capsys, good):
    postrun.edit_line(good, 500, None)
    report(refused(capsys, [str(good)], "line 502: time does not increase"))


# read the file from the sign-off folder
def test_signoff_dir(report, capsys, good, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good.parent))
    found = figures(capsys, [])
    report(f"$SIGNOFF_DIR/glitch.txt: glitch_area_pvs {found['glitch_area_pvs']:.4f}")
    assert found["glitch_area_pvs"] == pytest.approx(2.0 + RAMP_AREA, rel=1e-3)


# run the command line as the sign-off does
def test_command_line(report, good):
    command = [sys.executable, "-m", "diomat.benches.glitch", str(good)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    printed = [match.group(1) for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    report(f"good file: exit {done.returncode}, {', '.join(printed)}")
    assert done.returncode == 0, done.stderr
    assert printed == NAMES

    good.write_text(good.read_text().replace("e-", "x-", 1))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    report(f"garbled file: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and not FIGURE.search(done.stdout)
