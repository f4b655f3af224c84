"""Cell currents post script on synthetic DC sweeps"""

import numpy as np
import pytest

from diomat.benches import cell_currents
from diomat.design import linearity
from diomat.design.sizes import LOAD_OHM

import postrun

NAMES = ["dnl_ok", "inl_ok", "dnl_max_lsb", "inl_max_lsb", "dnl_worst_code", "inl_worst_code", "sfdr_db",
         "full_scale_ma", "gout_us"]
UNIT = 26.07e-6
UNITS = linearity.CELL_UNITS
LEAKAGE = 4.3e-10
FAINT_CONDUCTANCE = 1e-12
POINTS = cell_currents.POINTS
FILE_NAME = cell_currents.FILE_NAME


def ideal_cells():
    return UNITS * UNIT


def columns(cells, leakage=LEAKAGE, conductance=FAINT_CONDUCTANCE):
    """IOUTP current, IOUTN current and IOUTP hold at every point of the sweep."""
    total = cells.sum()

    # Leak the same current into both outputs, so that their sum stays at total + 2 leakage up to point 38.
    positive = np.concatenate(([0.0], cells, [total, total - conductance * cell_currents.HIGH_VOLTS])) + leakage
    negative = np.concatenate(([total], total - cells, [0.0, 0.0])) + leakage
    volts = np.array(cell_currents.ioutp_volts())
    return positive, negative, volts


def write(path, positive, negative, volts, index=None):
    """Write the sweep as ngspice's wrdata does: each vector beside its own copy of the index."""
    index = np.arange(len(positive)) if index is None else index

    # write 16 digits to keep the rounding of wrdata's default 9 off the closed forms
    lines = []
    for point, current_p, current_n, hold in zip(index, positive, negative, volts):
        fields = [point, current_p, point, current_n, point, hold]
        lines.append("".join(f" {field:.15e} " for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(path, cells=None, **options):
    return write(path, *columns(ideal_cells() if cells is None else cells, **options))


def with_errors(errors):
    """Ideal cells with errors in LSB added to chosen cells."""
    cells = ideal_cells()
    for cell, error in errors.items():
        cells[cell] += error * UNIT
    return cells


def msb_dnl(errors, cell):
    """Endpoint DNL where an MSB cell turns on, with errors in LSB on MSB cells alone."""
    lsb = 1 + sum(errors.values()) / 1023
    return (1 + errors.get(cell, 0.0)) / lsb - 1


def msb_inl(errors, code):
    """Endpoint INL at one code, with errors in LSB on MSB cells alone."""
    total = sum(errors.values())
    offset = sum(error for cell, error in errors.items() if cell < code >> 5)
    return (offset - code * total / 1023) / (1 + total / 1023)


def edit_line(path, index, change):
    """Rewrite one line of the file, its fields given to change as a list of strings."""
    lines = path.read_text().splitlines()
    lines[index] = " ".join(change(lines[index].split()))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, argv):
    return postrun.figures(cell_currents.main, capsys, argv, NAMES)


def refused(capsys, argv, match):
    return postrun.refused(cell_currents.main, capsys, argv, match)


@pytest.fixture
def good(tmp_path):
    return sweep(tmp_path / FILE_NAME)


# check equal cells against the load bow
def test_equal_cells(report, capsys, tmp_path):
    conductance = 20e-9
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, conductance=conductance))])

    # Every cell gets its units' share of the conductance, so the levels are c / (1 + r c) with r = R g / 1023.
    ratio = LOAD_OHM * conductance / 1023
    codes = np.arange(1024)
    bow = codes * ratio * (1023 - codes) / (1 + ratio * codes)
    report(f"equal cells, {1e9 * conductance:g} nS: dnl_max_lsb {found['dnl_max_lsb']:.4g}, inl_max_lsb "
           f"{found['inl_max_lsb']:.4g} at {found['inl_worst_code']:g}, closed form {bow.max():.4g} at "
           f"{bow.argmax()}, sfdr {found['sfdr_db']:.1f} dB")
    assert found["dnl_ok"] == 1 and found["inl_ok"] == 1
    assert found["dnl_max_lsb"] < 1e-5 and found["inl_max_lsb"] < 1e-3
    assert found["dnl_max_lsb"] == pytest.approx(1022 * ratio / (1 + ratio), rel=1e-4)
    assert found["dnl_worst_code"] == 1
    assert found["inl_max_lsb"] == pytest.approx(bow.max(), rel=1e-4)
    assert found["inl_worst_code"] == bow.argmax()
    assert found["full_scale_ma"] == pytest.approx(1023 * UNIT * 1e3, rel=1e-6)
    assert found["gout_us"] == pytest.approx(1e6 * conductance, rel=1e-5)


# read the tt sweep of the dac10 schematic without mismatch
def test_schematic_sweep(report, capsys, tmp_path):
    positive = np.array([4.292444354e-10] + [8.341486088e-04] * 31 + [2.085374741e-04] * 3
                        + [1.042689628e-04, 5.213518415e-05, 2.606834458e-05, 2.666667633e-02, 2.666621889e-02])
    negative = np.array([2.666667633e-02] + [2.583252815e-02] * 31 + [2.645813929e-02] * 3
                        + [2.656240780e-02, 2.661454158e-02, 2.664060842e-02, 4.292444354e-10, 4.292444354e-10])
    path = write(tmp_path / FILE_NAME, positive, negative, np.array(cell_currents.ioutp_volts()))
    found = figures(capsys, [str(path)])
    report(f"tt sweep: {found['full_scale_ma']:.6f} mA, {found['gout_us']:.4f} uS, dnl_max_lsb "
           f"{found['dnl_max_lsb']:.3g}, inl_max_lsb {found['inl_max_lsb']:.3g}, sfdr {found['sfdr_db']:.1f} dB")
    assert found["dnl_ok"] == 1 and found["inl_ok"] == 1
    assert found["full_scale_ma"] == pytest.approx(26.6667, abs=1e-4)
    assert found["gout_us"] == pytest.approx(0.45744, rel=1e-4)
    assert found["inl_max_lsb"] < 0.01


# compare a high cell with its closed form
@pytest.mark.parametrize("cell, code", [(0, 32), (15, 512), (30, 992)])
def test_msb_cell_high(report, capsys, tmp_path, cell, code):
    errors = {cell: 0.03 * 32}
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, with_errors(errors)))])
    expected = msb_dnl(errors, cell)
    report(f"m{cell} 3 % high: dnl_max_lsb {found['dnl_max_lsb']:.6f} at {found['dnl_worst_code']:g}, "
           f"closed form {expected:.6f} at {code}")
    assert expected == pytest.approx((1 + 0.96) / (1 + 0.96 / 1023) - 1, abs=1e-12)
    assert found["dnl_worst_code"] == code
    assert found["dnl_max_lsb"] == pytest.approx(expected, abs=1e-5)
    assert found["dnl_ok"] == 0


def test_b1_high(report, capsys, tmp_path):
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, with_errors({36: 0.03})))])

    # b1 leaves at every even code, so those steps come out 0.97 LSB and tie for the worst
    expected = 1 - 0.97 / (1 + 0.03 / 1023)
    report(f"b1 3 % high: dnl_max_lsb {found['dnl_max_lsb']:.6f} at {found['dnl_worst_code']:g}, "
           f"closed form {expected:.6f} at an even code")
    assert found["dnl_max_lsb"] == pytest.approx(expected, abs=1e-6)
    assert found["dnl_worst_code"] % 2 == 0
    assert found["inl_max_lsb"] == pytest.approx(0.03 * 1022 / 1023.03, abs=1e-6)


# step across the DNL limit
@pytest.mark.parametrize("dnl", [0.4999, 0.5001, -0.4999, -0.5001])
def test_dnl_limit(report, capsys, tmp_path, dnl):
    # solve (1 + x) / (1 + x / 1023) = 1 + dnl for the error x of m15
    error = dnl / (1 - (1 + dnl) / 1023)
    errors = {15: error}
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, with_errors(errors)))])
    report(f"m15 {error:+.6f} LSB: dnl_max_lsb {found['dnl_max_lsb']:.6f}, dnl_ok {found['dnl_ok']:g}, "
           f"inl_max_lsb {found['inl_max_lsb']:.4f}")
    assert msb_dnl(errors, 15) == pytest.approx(dnl, abs=1e-12)
    assert found["dnl_max_lsb"] == pytest.approx(abs(dnl), abs=1e-6)
    assert found["dnl_worst_code"] == 512
    assert found["dnl_ok"] == (abs(dnl) <= 0.5)
    assert found["inl_ok"] == 1


# step across the INL limit
@pytest.mark.parametrize("inl", [0.9999, 1.0001])
def test_inl_limit(report, capsys, tmp_path, inl):
    # Raise m0 to m2 and lower m28 to m30 by the same amount, so the endpoints keep a 1 LSB step and the INL
    # holds at three errors from code 96 to 895.
    step = inl / 3
    errors = {0: step, 1: step, 2: step, 28: -step, 29: -step, 30: -step}
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, with_errors(errors)))])
    report(f"three cells {step:+.6f} LSB each way: inl_max_lsb {found['inl_max_lsb']:.6f}, inl_ok "
           f"{found['inl_ok']:g}, dnl_max_lsb {found['dnl_max_lsb']:.6f}")
    assert msb_inl(errors, 500) == pytest.approx(inl, abs=1e-12)
    assert found["inl_max_lsb"] == pytest.approx(inl, abs=1e-6)
    assert 96 <= found["inl_worst_code"] <= 895
    assert found["inl_ok"] == (inl <= 1.0)
    assert found["dnl_max_lsb"] == pytest.approx(step, abs=1e-6)
    assert found["dnl_ok"] == 1


# pick the worst code whatever the order
@pytest.mark.parametrize("m3, m20, dnl_code, inl_code", [(0.02, -0.03, 672, 671), (-0.03, 0.02, 128, 128)])
def test_worst_codes(report, capsys, tmp_path, m3, m20, dnl_code, inl_code):
    errors = {3: 32 * m3, 20: 32 * m20}
    found = figures(capsys, [str(sweep(tmp_path / FILE_NAME, with_errors(errors)))])
    dnl = {128: msb_dnl(errors, 3), 672: msb_dnl(errors, 20)}
    inl = {128: msb_inl(errors, 128), 671: msb_inl(errors, 671)}
    report(f"m3 {100 * m3:+g} %, m20 {100 * m20:+g} %: DNL worst {found['dnl_worst_code']:g} "
           f"({found['dnl_max_lsb']:.6f}), INL worst {found['inl_worst_code']:g} ({found['inl_max_lsb']:.6f})")
    assert found["dnl_worst_code"] == dnl_code
    assert found["dnl_max_lsb"] == pytest.approx(abs(dnl[dnl_code]), abs=1e-5)
    assert abs(dnl[dnl_code]) > abs(dnl[128 + 672 - dnl_code])
    assert found["inl_worst_code"] == inl_code
    assert found["inl_max_lsb"] == pytest.approx(abs(inl[inl_code]), abs=1e-5)
    assert abs(inl[inl_code]) > abs(inl[128 + 671 - inl_code])


# refuse files that do not parse
def test_missing_file(report, capsys, tmp_path):
    report(refused(capsys, [str(tmp_path / FILE_NAME)], "is missing"))


def test_empty_file(report, capsys, tmp_path):
    path = tmp_path / FILE_NAME
    path.write_text("")
    report(refused(capsys, [str(path)], "holds no data"))


def test_five_fields(report, capsys, good):
    edit_line(good, 7, lambda fields: fields[:5])
    report(refused(capsys, [str(good)], "line 8 holds 5 fields, not 6"))


def test_word_for_number(report, capsys, good):
    edit_line(good, 20, lambda fields: fields[:3] + ["amps"] + fields[4:])
    report(refused(capsys, [str(good)], "line 21 does not parse"))


def test_nan_value(report, capsys, tmp_path):
    positive, negative, volts = columns(ideal_cells())
    positive[12] = np.nan
    report(refused(capsys, [str(write(tmp_path / FILE_NAME, positive, negative, volts))],
                   "line 13 holds a value that is not a number"))


@pytest.mark.parametrize("column", [2, 4])
def test_unequal_sweep_columns(report, capsys, good, column):
    edit_line(good, 10, lambda fields: fields[:column] + ["1.1e+01"] + fields[column + 1:])
    report(refused(capsys, [str(good)], "line 11: the sweep columns differ"))


# refuse a sweep over the wrong points
@pytest.mark.parametrize("count", [POINTS - 1, POINTS + 1])
def test_point_count(report, capsys, tmp_path, count):
    positive, negative, volts = columns(ideal_cells())
    take = np.minimum(np.arange(count), POINTS - 1)
    path = write(tmp_path / FILE_NAME, positive[take], negative[take], volts[take])
    report(refused(capsys, [str(path)], f"holds a sweep of {count} points"))


@pytest.mark.parametrize("index", [np.arange(1, POINTS + 1), np.where(np.arange(POINTS) == 25, 25.5, np.arange(POINTS))],
                         ids=["from one", "half step"])
def test_index_not_from_zero(report, capsys, tmp_path, index):
    path = write(tmp_path / FILE_NAME, *columns(ideal_cells()), index=index)
    report(refused(capsys, [str(path)], f"not the indices 0 to {POINTS - 1}"))


# refuse IOUTP away from its hold
@pytest.mark.parametrize("point, hold, match", [(5, 0.01, "line 6: IOUTP is at 0.01 V, not 0 V"),
                                                (39, 0.8, "line 40: IOUTP is at 0.8 V, not 1 V")])
def test_ioutp_hold(report, capsys, tmp_path, point, hold, match):
    positive, negative, volts = columns(ideal_cells())
    volts[point] = hold
    report(refused(capsys, [str(write(tmp_path / FILE_NAME, positive, negative, volts))], match))


# hold the sum of both output currents
@pytest.mark.parametrize("shift, accepted", [(2e-7, False), (-2e-7, False), (5e-8, True), (-5e-8, True)])
def test_output_sum(report, capsys, tmp_path, shift, accepted):
    positive, negative, volts = columns(ideal_cells())
    negative[20] += shift
    path = write(tmp_path / FILE_NAME, positive, negative, volts)
    if accepted:
        found = figures(capsys, [str(path)])
        report(f"sum moved by {shift:g} A at point 20: accepted, dnl_max_lsb {found['dnl_max_lsb']:.3g}")
        assert found["dnl_max_lsb"] < 1e-6
    else:
        error = refused(capsys, [str(path)], "line 21: the sum of the output currents")
        report(f"sum moved by {shift:g} A at point 20: {error}")


# refuse cell currents that cannot be
@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_cell_not_positive(report, capsys, tmp_path, current):
    cells = ideal_cells()
    cells[5] = current
    report(refused(capsys, [str(sweep(tmp_path / FILE_NAME, cells))], "cell 5 alone adds"))


def test_cells_miss_all_on(report, capsys, tmp_path):
    positive, negative, volts = columns(ideal_cells())
    positive[38] += 2e-7
    negative[38] -= 2e-7
    report(refused(capsys, [str(write(tmp_path / FILE_NAME, positive, negative, volts))],
                   "the cells alone add up to"))


def test_negative_conductance(report, capsys, tmp_path):
    positive, negative, volts = columns(ideal_cells())
    positive[39] = positive[38] + 1e-7
    report(refused(capsys, [str(write(tmp_path / FILE_NAME, positive, negative, volts))],
                   "output conductance comes out at"))


# read the file from the sign-off folder
def test_signoff_dir(report, capsys, good, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good.parent))
    found = figures(capsys, [])
    report(f"$SIGNOFF_DIR/{FILE_NAME}: full_scale_ma {found['full_scale_ma']:.6g}")
    assert found["full_scale_ma"] == pytest.approx(1023 * UNIT * 1e3, rel=1e-6)


def test_signoff_dir_unset(report, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    report(refused(capsys, [], "SIGNOFF_DIR is not set"))
