"""Carry post script on synthetic DC sweeps"""

import numpy as np
import pytest

from diomat import cli
from diomat.benches import carry
from diomat.spice import FIGURE

import postrun

NAMES = ["dnl_max_lsb", "dnl_worst_code", "dnl_worst_lsb", "msb_dnl_max_lsb", "sub_dnl_max_lsb"]
UNIT = 104.27e-6 / 4
CODES = carry.carry_codes()


def currents(extra=None, codes=CODES):
    """IOUTP and IOUTN currents of every code of the sweep, with extra current in A at chosen codes."""
    extra = extra or {}
    top = max(extra.values(), default=0.0)

    # steer the extra current to IOUTN where it is not on IOUTP, so that both outputs together stay constant
    positive = np.array([UNIT * code + extra.get(code, 0.0) for code in codes])
    negative = np.array([UNIT * (1023 - code) + top - extra.get(code, 0.0) for code in codes])
    return positive, negative


def rises(steps):
    """Extra current that raises every code from each carry of steps (code: LSB) upward, setting its DNL."""
    return {code: UNIT * sum(size for start, size in steps.items() if code >= start) for code in CODES}


def write(path, positive, negative, codes=CODES):
    """Write the sweep as ngspice's wrdata does: each vector beside its own copy of the index."""

    # Write 16 digits, because wrdata's default 9 would put rounding of about 4e-6 LSB on every DNL.
    lines = []
    for index, code in enumerate(codes):
        fields = []
        for value in (positive[index], negative[index], code):
            fields += [index, value]
        lines.append("".join(f" {field:.15e} " for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(path, steps=None):
    return write(path, *currents(rises(steps or {})))


def closed_form(steps):
    """DNL at each stepped carry, the LSB taken from codes 0 and 1023 as the script does."""
    lsb = 1 + sum(steps.values()) / 1023
    return {code: (1 + size) / lsb - 1 for code, size in steps.items()}


def run_main(argv):
    return cli.run(carry.main, argv)


def figures(capsys, argv):
    return postrun.figures(carry.main, capsys, argv, NAMES)


def refused(capsys, argv, match):
    return postrun.refused(carry.main, capsys, argv, match)


def edit_line(path, index, change):
    """Rewrite one line of the file, its fields given to change as a list of strings."""
    lines = path.read_text().splitlines()
    lines[index] = " ".join(change(lines[index].split()))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def good(tmp_path):
    return sweep(tmp_path / carry.FILE_NAME)


# check the codes of the sweep
def test_carry_codes(report):
    carries = [code for code in CODES if code % 8 == 0 and code > 0 and code - 1 in CODES]
    report(f"{len(CODES)} codes from {CODES[0]} to {CODES[-1]}, {len(carries)} carries, "
           f"{sum(code % 32 == 0 for code in carries)} at multiples of 32")
    assert len(CODES) == 256 and CODES == sorted(set(CODES))
    assert CODES[0] == 0 and CODES[-1] == 1023
    assert CODES[1:-1] == [code for k in range(1, 128) for code in (8 * k - 1, 8 * k)]
    assert len(carries) == 127
    assert sum(code % 32 == 0 for code in carries) == 31


# compare the DNL with its closed form
def test_ideal_levels(report, capsys, good):
    found = figures(capsys, [str(good)])
    report(f"ideal levels: dnl_max_lsb {found['dnl_max_lsb']:.3g}, worst code {found['dnl_worst_code']:g}")
    assert found["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["msb_dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["sub_dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_step_at_midscale(report, capsys, tmp_path):
    steps = {512: 0.51}
    found = figures(capsys, [str(sweep(tmp_path / "carry.txt", steps))])

    # the step also raises code 1023, so the LSB grows by 0.51/1023
    expected = closed_form(steps)[512]
    report(f"+0.51 LSB at 512: dnl_max_lsb {found['dnl_max_lsb']:.6f}, closed form {expected:.6f}")
    assert found["dnl_max_lsb"] == pytest.approx(0.51, abs=1e-3)
    assert found["dnl_max_lsb"] == pytest.approx(expected, abs=1e-6)
    assert found["dnl_worst_code"] == 512
    assert found["dnl_worst_lsb"] == pytest.approx(expected, abs=1e-6)
    assert found["msb_dnl_max_lsb"] == pytest.approx(expected, abs=1e-6)

    # every other carry sees the larger LSB alone
    assert found["sub_dnl_max_lsb"] == pytest.approx(1 - 1 / (1 + 0.51 / 1023), abs=1e-6)


# pick the worst carry whatever the order
@pytest.mark.parametrize("steps, worst", [({200: 0.3, 600: 0.4}, 600), ({200: 0.4, 600: 0.3}, 200)])
def test_worst_carry(report, capsys, tmp_path, steps, worst):
    found = figures(capsys, [str(sweep(tmp_path / "carry.txt", steps))])
    expected = closed_form(steps)[worst]
    report(f"DNL {steps[200]:g} at 200 and {steps[600]:g} at 600: worst code {found['dnl_worst_code']:g}, "
           f"{found['dnl_worst_lsb']:.6f} LSB, closed form {expected:.6f}")
    assert found["dnl_worst_code"] == worst
    assert found["dnl_worst_lsb"] == pytest.approx(expected, abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(expected, abs=1e-6)


def test_negative_worst_keeps_sign(report, capsys, tmp_path):
    steps = {304: -0.45, 440: 0.4}
    found = figures(capsys, [str(sweep(tmp_path / "carry.txt", steps))])
    expected = closed_form(steps)[304]
    report(f"DNL -0.45 at 304 and +0.4 at 440: worst code {found['dnl_worst_code']:g}, "
           f"{found['dnl_worst_lsb']:.6f} LSB, closed form {expected:.6f}")
    assert found["dnl_worst_code"] == 304
    assert found["dnl_worst_lsb"] == pytest.approx(expected, abs=1e-6) and found["dnl_worst_lsb"] < 0
    assert found["dnl_max_lsb"] == pytest.approx(-expected, abs=1e-6)


# split the carries at multiples of 32 from the others
@pytest.mark.parametrize("msb, sub", [(0.2, 0.35), (0.35, 0.2)])
def test_msb_and_sub_carries(report, capsys, tmp_path, msb, sub):
    steps = {256: msb, 104: sub}
    found = figures(capsys, [str(sweep(tmp_path / "carry.txt", steps))])
    expected = closed_form(steps)
    report(f"DNL {msb:g} at 256 and {sub:g} at 104: msb {found['msb_dnl_max_lsb']:.6f}, "
           f"sub {found['sub_dnl_max_lsb']:.6f}, worst code {found['dnl_worst_code']:g}")
    assert found["msb_dnl_max_lsb"] == pytest.approx(expected[256], abs=1e-6)
    assert found["sub_dnl_max_lsb"] == pytest.approx(expected[104], abs=1e-6)
    assert found["dnl_worst_code"] == (256 if msb > sub else 104)
    assert found["dnl_max_lsb"] == pytest.approx(max(expected.values()), abs=1e-6)


# hold the sum of both output currents to a smooth curve
@pytest.mark.parametrize("shift, accepted", [(1.1 * carry.SUM_TOLERANCE, False), (0.9 * carry.SUM_TOLERANCE, True),
                                             (-1.1 * carry.SUM_TOLERANCE, False)])
def test_output_sum_off_its_curve(report, capsys, tmp_path, shift, accepted):
    positive, negative = currents()

    # bend the sum as the cells' output conductance does, then move one point off it
    negative = negative + 2e-8 * (np.array(CODES) / 1023) ** 2
    negative[130] += shift
    path = write(tmp_path / "carry.txt", positive, negative)
    if accepted:
        found = figures(capsys, [str(path)])
        report(f"sum moved by {shift:g} A at one point: accepted, dnl_max_lsb {found['dnl_max_lsb']:.3g}")
    else:
        report(f"sum moved by {shift:g} A: {refused(capsys, [str(path)], 'line 131: the sum of the output currents')}")


def test_too_few_points(report, capsys, tmp_path):
    codes = [0, 512, 1023]
    path = write(tmp_path / "carry.txt", *currents(codes=codes), codes=codes)
    report(refused(capsys, [str(path)], "too few"))


# refuse a sweep over the wrong codes
def test_code_not_integer(report, capsys, good):
    edit_line(good, 100, lambda fields: fields[:5] + [f"{float(fields[5]) + 0.01:.15e}"])
    report(refused(capsys, [str(good)], "line 101: the code"))


def test_code_missing(report, capsys, good):
    lines = good.read_text().splitlines()
    del lines[61]
    good.write_text("\n".join(lines) + "\n")
    report(refused(capsys, [str(good)], "255 codes where 256 are expected"))


def test_codes_out_of_order(report, capsys, tmp_path):
    codes = list(CODES)
    codes[40], codes[41] = codes[41], codes[40]
    positive, negative = currents(codes=codes)
    report(refused(capsys, [str(write(tmp_path / "carry.txt", positive, negative, codes))],
                   "they differ first at point 40"))


@pytest.mark.parametrize("above", [0.0, -UNIT])
def test_full_code_not_above_zero(report, capsys, tmp_path, above):
    positive, negative = currents()
    positive[-1] = positive[0] + above
    negative[-1] = negative[0] - above
    path = write(tmp_path / "carry.txt", positive, negative)
    report(f"code 1023 {above / UNIT:+g} LSB from code 0: {refused(capsys, [str(path)], 'is not above')}")


# refuse files that do not parse
def test_missing_file(report, capsys, tmp_path):
    report(refused(capsys, [str(tmp_path / "carry.txt")], "is missing"))


def test_empty_file(report, capsys, tmp_path):
    path = tmp_path / "carry.txt"
    path.write_text("")
    report(refused(capsys, [str(path)], "holds no data"))


def test_garbled_number(report, capsys, good):
    edit_line(good, 20, lambda fields: fields[:3] + [fields[3].replace("e", "x", 1)] + fields[4:])
    report(refused(capsys, [str(good)], "line 21 does not parse"))


@pytest.mark.parametrize("count", [4, 5])
def test_wrong_column_count(report, capsys, good, count):
    edit_line(good, 9, lambda fields: fields[:count])
    report(refused(capsys, [str(good)], f"line 10 holds {count} fields, not 6"))


@pytest.mark.parametrize("column", [2, 4])
def test_unequal_sweep_columns(report, capsys, good, column):
    edit_line(good, 50, lambda fields: fields[:column] + ["5.1e+01"] + fields[column + 1:])
    report(refused(capsys, [str(good)], "line 51: the sweep columns differ"))


# read the file from the sign-off folder
def test_signoff_dir(report, capsys, good, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good.parent))
    found = figures(capsys, [])
    report(f"$SIGNOFF_DIR/carry.txt: dnl_max_lsb {found['dnl_max_lsb']:.3g}")
    assert found["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_signoff_dir_unset(report, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    report(refused(capsys, [], "SIGNOFF_DIR is not set"))
