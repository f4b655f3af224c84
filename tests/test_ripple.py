"""Supply ripple fit and transient deck"""

import math
import time as clock
from pathlib import Path

import numpy as np
import pytest

from diomat import spice
from diomat.benches import ripple

import postrun

ROOT = Path(__file__).resolve().parent.parent
PSRR_DECK = ROOT / "build" / "xschem" / "tb_psrr.spice"
FREQUENCY = 1e6
OMEGA = 2 * math.pi * FREQUENCY
END = 8e-6
AMPLITUDE = 0.85e-3
PHASE = 0.7
SOURCE = "vdd vdd 0 dc {vdd} ac 1"
SMALL_DECK = ["* small psrr deck", SOURCE, "iref vdd iref dc 0.00010427 ac 0", "rlp ioutp 0 37.5",
              ".options klu", ".control", "ac dec 1 10000 1e+06", "let psrr_db = -db(v(ioutp)[2])",
              "print psrr_db", ".endc", ".end"]


def grid(end=END, seed=7, mean_step=5e-9):
    return postrun.uneven_grid(end, seed, mean_step)


def drifting(time):
    """A 0.85 mV tone on 1 V that drifts by 2 mV a microsecond."""
    return 1.0 + 2e3 * time + AMPLITUDE * np.cos(OMEGA * time + PHASE)


def write(path, time, output, supply):
    """Write the file as ngspice's wrdata does: each vector beside its own copy of time."""
    lines = ["".join(f" {field:.12e} " for field in (instant, value, instant, level))
             for instant, value, level in zip(time, output, supply)]
    path.write_text("\n".join(lines) + "\n")
    return path


def header(corner: str = "tt") -> list[str]:
    chosen = spice.corner(corner)
    return [spice.corner_header(chosen).rstrip(), f".param vdd={chosen.vdd:g}"]


# fit a drifting tone on uneven steps
def test_tone_with_drift(report):
    time = grid()
    amplitude, phase = ripple.fundamental(time, drifting(time), FREQUENCY)
    report(f"{time.size} uneven samples: amplitude {amplitude * 1e3:.7f} mV against {AMPLITUDE * 1e3:g} mV, "
           f"phase {phase:.6f} rad against {PHASE:g} rad")
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert phase == pytest.approx(PHASE, abs=1e-4)


# read the phase of a sine against cos(2 pi f t)
def test_sine_phase(report):
    time = grid()
    amplitude, phase = ripple.fundamental(time, 3.3 + 0.01 * np.sin(OMEGA * time), FREQUENCY)
    report(f"10 mV sine on 3.3 V: amplitude {amplitude * 1e3:.6f} mV, phase {math.degrees(phase):.4f} deg")
    assert amplitude == pytest.approx(0.01, rel=1e-4)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-4)


# keep a 2 MHz harmonic out of the 1 MHz amplitude
@pytest.mark.parametrize("harmonic_phase", [0.0, math.pi / 2])
def test_harmonic_left_out(report, harmonic_phase):
    time = grid()
    wave = drifting(time) + 0.5 * AMPLITUDE * np.cos(2 * OMEGA * time + harmonic_phase)
    amplitude, phase = ripple.fundamental(time, wave, FREQUENCY)
    report(f"2 MHz at half the amplitude, phase {harmonic_phase:.4f} rad: 1 MHz amplitude "
           f"{amplitude * 1e3:.7f} mV, phase {phase:.6f} rad")
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert phase == pytest.approx(PHASE, abs=1e-4)


# fit only the periods at the end of the record
def test_window_at_the_end(report):
    time = grid()
    early = time < END - 4 / FREQUENCY
    wave = drifting(time) + np.where(early, 0.3 * AMPLITUDE * np.sin(OMEGA * time), 0.0)
    last, _ = ripple.fundamental(time, wave, FREQUENCY)
    before, _ = ripple.fundamental(time, wave, FREQUENCY, before=4)
    report(f"tone changed 4 periods before the end: last 4 periods {last * 1e3:.6f} mV, "
           f"4 before them {before * 1e3:.6f} mV")
    assert last == pytest.approx(AMPLITUDE, rel=1e-4)
    assert abs(before - AMPLITUDE) > 0.1 * AMPLITUDE


# refuse a record that cannot give the tone
@pytest.mark.parametrize("case, match", [
    ("short", "less than the 4"),
    ("before", "less than the 9"),
    ("nan", "not a number"),
    ("repeated", "does not increase"),
    ("backwards", "does not increase"),
    ("sparse", "fewer than 20 samples"),
    ("shape", "differ in shape"),
])
def test_bad_record(report, case, match):
    time = grid()
    wave = drifting(time)
    before = 0
    if case == "short":
        time = grid(3.5 / FREQUENCY)
        wave = drifting(time)
    elif case == "before":
        before = 5
    elif case == "nan":
        wave[time.size // 2] = np.nan
    elif case == "repeated":
        time[100] = time[99]
    elif case == "backwards":
        time[100], time[101] = time[101], time[100]
    elif case == "sparse":
        time = np.linspace(0.0, END, 80)
        wave = drifting(time)
    elif case == "shape":
        wave = wave[:-1]
    with pytest.raises(ripple.RippleError, match=match) as error:
        ripple.fundamental(time, wave, FREQUENCY, before=before)
    report(f"{case}: {error.value}")


# read the psrr of a wrdata file in both windows
def test_measure(report, tmp_path):
    time = grid(8.5e-6)
    supply = 3.3 + 0.01 * np.sin(OMEGA * time)
    output = drifting(time)
    found = ripple.measure(write(tmp_path / ripple.FILE_NAME, time, output, supply))
    expected = 20 * math.log10(0.01 / AMPLITUDE)
    turn = math.degrees(PHASE + math.pi / 2)
    report(f"psrr_tran_db {found['psrr_tran_db']:.5f}, before {found['psrr_tran_before_db']:.5f}, "
           f"closed form {expected:.5f} dB, phase {found['phase_deg']:.4f} deg against {turn:.4f}")
    assert found["psrr_tran_db"] == pytest.approx(expected, abs=1e-3)
    assert found["psrr_tran_before_db"] == pytest.approx(expected, abs=1e-3)
    assert found["phase_deg"] == pytest.approx(turn, abs=1e-2)


# refuse a file whose time columns differ
def test_measure_refuses_unequal_time(report, tmp_path):
    time = grid(8.5e-6)
    path = write(tmp_path / ripple.FILE_NAME, time, drifting(time), 3.3 + 0.01 * np.sin(OMEGA * time))
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    fields[2] = f"{float(fields[2]) * 1.001:.12e}"
    lines[50] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ripple.RippleError, match="time columns differ") as error:
        ripple.measure(path)
    report(str(error.value))


# put the sine on VDD and a transient in the control block
def test_deck_on_small_deck(report):
    deck = ripple.transient_deck("\n".join(SMALL_DECK) + "\n", stop=8.5e-6, max_step=10e-9)
    lines = deck.splitlines()
    report("\n  ".join(lines))
    assert lines.count("vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+06)") == 1
    assert SOURCE not in lines
    assert [line for line in lines if line.lower().startswith("vdd")] == ["vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+06)"]
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["tran 1e-09 8.5e-06 0 1e-08", "wrdata ripple.txt v(ioutp) v(vdd)"]
    kept = [line for line in SMALL_DECK if line != SOURCE and line not in SMALL_DECK[6:9]]
    assert [line for line in lines if line not in control and not line.startswith("vdd ")] == kept


# drop the continuation lines of the VDD source
def test_deck_with_continued_source(report):
    text = "\n".join(["* deck", "VDD vdd 0", "+ dc {vdd}", "+ ac 1", "rlp ioutp 0 37.5", ".control", "ac dec 1 1 2",
                      ".endc", ".end"])
    lines = ripple.transient_deck(text).splitlines()
    report(f"{len(lines)} lines: {lines[1]!r}, then {lines[2]!r}")
    assert lines[1] == "vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+06)"
    assert lines[2] == "rlp ioutp 0 37.5"
    assert not any(line.startswith("+") for line in lines)


# refuse a deck with no VDD source, two or no control block
@pytest.mark.parametrize("case, match", [
    ("none", "0 VDD source lines"),
    ("two", "2 VDD source lines"),
    ("no control", "0 .control"),
])
def test_deck_refused(report, case, match):
    lines = list(SMALL_DECK)
    if case == "none":
        lines.remove(SOURCE)
    elif case == "two":
        lines.insert(2, "vdd vdd 0 dc 3.3")
    else:
        lines = [line for line in lines if line not in (".control", ".endc")]
    with pytest.raises(ripple.RippleError, match=match) as error:
        ripple.transient_deck("\n".join(lines))
    report(f"{case}: {error.value}")


# build the transient from the netlisted psrr deck
def test_deck_from_psrr_deck(report):
    if not PSRR_DECK.is_file():
        pytest.fail(f"no {PSRR_DECK}, run make netlist first")
    before = PSRR_DECK.read_text().splitlines()
    after = ripple.transient_deck("\n".join(before)).splitlines()
    removed = [line for line in before if line not in after]
    added = [line for line in after if line not in before]
    report(f"removed {removed}")
    report(f"added {added}")
    assert removed[0] == SOURCE
    assert all(line.startswith(("ac ", "let ", "print ")) for line in removed[1:])
    assert added == ["vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+06)", "tran 1e-09 8.5e-06 0 1e-08",
                     "wrdata ripple.txt v(ioutp) v(vdd)"]


# compare the transient psrr at 1 MHz with the AC figure
@pytest.mark.spice
def test_transient_against_ac(tmp_path, report):
    if not PSRR_DECK.is_file():
        pytest.fail(f"no {PSRR_DECK}, run make netlist first")
    deck = PSRR_DECK.read_text().splitlines()
    text = "\n".join([deck[0], *header(), *deck[1:]]) + "\n"

    # run the AC deck
    report("running the psrr deck at tt")
    start = clock.monotonic()
    ac = spice.run(text, tmp_path / "ac", "psrr")["psrr_db"]
    ac_seconds = clock.monotonic() - start
    report(f"AC psrr_db {ac:.3f} dB in {ac_seconds:.1f} s")

    # run the transient deck
    report(f"running 10 mV at 1 MHz on VDD for {ripple.STOP * 1e6:g} us at tt")
    start = clock.monotonic()
    spice.run(ripple.transient_deck(text), tmp_path / "tran", "ripple")
    found = ripple.measure(tmp_path / "tran" / ripple.FILE_NAME)
    tran_seconds = clock.monotonic() - start
    report(f"transient psrr_tran_db {found['psrr_tran_db']:.3f} dB over the last 4 periods, "
           f"{found['psrr_tran_before_db']:.3f} dB over the 4 before, phase {found['phase_deg']:.2f} deg, "
           f"in {tran_seconds:.1f} s")
    report(f"transient minus AC {found['psrr_tran_db'] - ac:+.4f} dB")

    assert found["psrr_tran_db"] == pytest.approx(found["psrr_tran_before_db"], abs=0.1)
    assert found["psrr_tran_db"] == pytest.approx(ac, abs=1.0)
