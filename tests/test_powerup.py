"""Power-up post script on synthetic wrdata files"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomat import cli
from diomat.benches import powerup
from diomat.spice import FIGURE

import postrun

ROOT = Path(__file__).resolve().parent.parent
START = powerup.IREF_STEP
END = START + powerup.LEAST_RUN
NAMES = ["powerup_us", "vbp_settle_us", "vbc_settle_us", "final_v", "powerup_peak_v"]
TAU_OUT, TAU_VBP, TAU_VBC = 50e-9, 80e-9, 60e-9
VBP_FINAL, VBC_FINAL = 2.3, 1.6


def grid(end=END, seed=11):
    return postrun.uneven_grid(end, seed, 1e-9)


def waveforms(time, gain=0.0):
    """VDD ramps to 3.3 V in 1 us, the bias lines follow it until IREF steps on at START."""
    vdd = 3.3 * np.minimum(time / 1e-6, 1.0)
    elapsed = np.clip(time - START, 0.0, None)
    on = time > START
    ioutp = np.where(on, powerup.IDEAL_FULL_SCALE * (1 + gain) * (1 - np.exp(-elapsed / TAU_OUT)), 0.0)
    vbp = np.where(on, VBP_FINAL + (3.3 - VBP_FINAL) * np.exp(-elapsed / TAU_VBP), vdd)
    vbc = np.where(on, VBC_FINAL + (3.3 - VBC_FINAL) * np.exp(-elapsed / TAU_VBC), vdd)
    return {"ioutp": ioutp, "vbp": vbp, "vbc": vbc}


def write(path, time, waves):
    """Write the file as ngspice's wrdata does: each vector beside its own copy of time."""
    lines = []
    for index, instant in enumerate(time):
        fields = []
        for name in ("ioutp", "vbp", "vbc"):
            fields += [instant, waves[name][index]]
        lines.append("".join(f" {field:.8e} " for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(argv):
    """Run the command line in this process and return its status."""
    return cli.run(powerup.main, argv)


def refused(capsys, argv, match):
    return postrun.refused(powerup.main, capsys, argv, match)


@pytest.fixture
def good(tmp_path):
    time = grid()
    return write(tmp_path / powerup.FILE_NAME, time, waveforms(time))


# compare the printed figures with the hand calculation
def test_figures_against_hand(report, capsys, good):
    status = run_main([str(good)])
    out = capsys.readouterr().out
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, out.splitlines()) if match}
    assert status == 0 and list(figures) == NAMES

    final = powerup.IDEAL_FULL_SCALE
    expected = {"powerup_us": TAU_OUT * math.log(final / (0.5 * final / 1023)) * 1e6,
                "vbp_settle_us": TAU_VBP * math.log((3.3 - VBP_FINAL) / 1e-3) * 1e6,
                "vbc_settle_us": TAU_VBC * math.log((3.3 - VBC_FINAL) / 1e-3) * 1e6,
                "final_v": final,
                "powerup_peak_v": final}
    report(f"ideal full scale 255.75 x 104.27 uA x 37.5 ohm = {final:.6f} V")
    report("in closed form: 50 ns x ln(2046), 80 ns x ln(1.0 V / 1 mV), 60 ns x ln(1.7 V / 1 mV), "
           "and a monotonic edge peaks at its final value")
    for name in NAMES:
        report(f"{name}: printed {figures[name]:.6f}, closed form {expected[name]:.6f}")
        assert figures[name] == pytest.approx(expected[name], abs=2e-3)


# run the module as signoff does
def test_command_in_signoff_dir(report, good):
    env = dict(os.environ, SIGNOFF_DIR=str(good.parent))
    result = subprocess.run([sys.executable, "-m", "diomat.benches.powerup"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figure_lines = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    for line in result.stdout.splitlines():
        report(f"stdout: {line}")
    assert result.returncode == 0 and result.stderr == ""
    assert [FIGURE.match(line).group(1) for line in figure_lines] == NAMES
    assert all(line == line.strip() and " = " in line for line in figure_lines)


def test_command_without_signoff_dir(report):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "diomat.benches.powerup"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    report(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1 and result.stderr == "error: SIGNOFF_DIR is not set\n"
    assert result.stdout == ""


def test_missing_file(report, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    report(refused(capsys, [], "is missing"))


# hold the final output to +/-3 % of the ideal
@pytest.mark.parametrize("gain, accepted", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_gain_limit(report, capsys, tmp_path, gain, accepted):
    time = grid()
    path = write(tmp_path / "powerup.txt", time, waveforms(time, gain))
    if accepted:
        assert run_main([str(path)]) == 0
        out = capsys.readouterr().out
        report(f"{100 * gain:+.1f} %: accepted, {out.splitlines()[-1]}")
    else:
        report(f"{100 * gain:+.1f} %: {refused(capsys, [str(path)], 'from the ideal')}")


def test_no_output(report, capsys, tmp_path):
    time = grid()
    waves = waveforms(time)
    waves["ioutp"] = np.zeros_like(time)
    report(refused(capsys, [str(write(tmp_path / "powerup.txt", time, waves))], "no output"))


# keep the highest output of the run, a race before or after the step included
def figures_of(capsys, path):
    assert run_main([str(path)]) == 0
    out = capsys.readouterr().out
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, out.splitlines()) if match}


def bump(time, centre, height, width=40e-9):
    return height * np.exp(-((time - centre) / width) ** 2)


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_peak_takes_the_higher_bump(report, capsys, tmp_path, first, second):
    time = grid()
    waves = waveforms(time)
    waves["ioutp"] = waves["ioutp"] + bump(time, 0.6e-6, first * 0.1) + bump(time, 1.5e-6, second * 0.1)
    found = figures_of(capsys, write(tmp_path / "powerup.txt", time, waves))
    highest = float(waves["ioutp"].max())
    report(f"bumps of {first * 0.1:.2f} V before the step and {second * 0.1:.2f} V after it: "
           f"powerup_peak_v {found['powerup_peak_v']:.6f}, highest sample {highest:.6f} V")
    assert found["powerup_peak_v"] == pytest.approx(highest, abs=1e-6)
    assert found["powerup_peak_v"] > 0.11


@pytest.mark.parametrize("over", [0.0299, 0.0301])
def test_peak_near_three_percent(report, capsys, tmp_path, over):
    time = grid()
    waves = waveforms(time)
    final = powerup.IDEAL_FULL_SCALE
    waves["ioutp"] = waves["ioutp"] + bump(time, 1.6e-6, (1 + over) * final - final * (1 - math.exp(-0.5e-6 / TAU_OUT)))
    found = figures_of(capsys, write(tmp_path / "powerup.txt", time, waves))
    report(f"a race {100 * over:.2f} % over the ideal output: powerup_peak_v {found['powerup_peak_v']:.6f} V "
           f"against the row's 1.03 V")
    assert (found["powerup_peak_v"] > 1.03) == (over > 0.03)


# hold the last part of each waveform inside its band
@pytest.mark.parametrize("name", ["ioutp", "vbp", "vbc"])
@pytest.mark.parametrize("scale, accepted", [(0.8, True), (1.2, False)])
def test_last_part_band(report, capsys, tmp_path, name, scale, accepted):
    time = grid()
    waves = waveforms(time)
    band = 0.5 * powerup.IDEAL_FULL_SCALE / 1023 if name == "ioutp" else powerup.BIAS_BAND
    waves[name][int(np.searchsorted(time, END - 0.1e-6))] += scale * band
    path = write(tmp_path / "powerup.txt", time, waves)
    if accepted:
        assert run_main([str(path)]) == 0
        capsys.readouterr()
        report(f"{name} sample {scale:g} band off in the last part: accepted")
    else:
        report(f"{name} sample {scale:g} band off: {refused(capsys, [str(path)], f'{name.upper()}: not settled')}")


def test_bias_still_moving(report, capsys, tmp_path):
    time = grid()
    waves = waveforms(time)
    waves["vbc"] = np.where(time > START, VBC_FINAL + 1.7 * np.exp(-(time - START) / 1e-6), waves["vbc"])
    report(refused(capsys, [str(write(tmp_path / "powerup.txt", time, waves))], "VBC: not settled"))


def test_run_too_short(report, capsys, tmp_path):
    time = grid(end=END - 0.1e-6)
    report(refused(capsys, [str(write(tmp_path / "powerup.txt", time, waveforms(time)))], "IOUTP: the record ends"))


# refuse files that do not parse
def test_garbled_line(report, capsys, good):
    lines = good.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "line 501 does not parse"))


@pytest.mark.parametrize("fields", [5, 7])
def test_wrong_column_count(report, capsys, good, fields):
    lines = good.read_text().splitlines()
    numbers = lines[20].split()
    lines[20] = " ".join((numbers + numbers)[:fields])
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], f"line 21 holds {fields} fields"))


@pytest.mark.parametrize("column", [2, 4])
def test_unequal_time_columns(report, capsys, good, column):
    lines = good.read_text().splitlines()
    numbers = lines[300].split()
    numbers[column] = f"{float(numbers[column]) * (1 + 1e-8):.8e}"
    lines[300] = " ".join(numbers)
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "line 301: the time columns differ"))


def test_blank_line(report, capsys, good):
    lines = good.read_text().splitlines()
    lines.insert(100, "")
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "line 101 holds 0 fields"))


def test_empty_file(report, capsys, tmp_path):
    path = tmp_path / "powerup.txt"
    path.write_text("")
    report(refused(capsys, [str(path)], "holds no data"))


def test_nan_in_file(report, capsys, good):
    lines = good.read_text().splitlines()
    numbers = lines[3000].split()
    numbers[3] = "nan"
    lines[3000] = " ".join(numbers)
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "VBP: sample 3000 is not a number"))
