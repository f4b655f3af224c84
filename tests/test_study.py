"""Placement study: gradient models, worst codes and the sequence_swap fault"""

import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomat import linearity, study
from diomat.primitives import placer
from diomat.sizes import UNIT_CURRENT
from diomat.study import PEAK, Case, Pitch, StudyError

ROOT = Path(__file__).resolve().parent.parent
SWAP_PATCH = ROOT / "tests" / "faults" / "sequence_swap.patch"
HALF = 15.5     # corner unit centre from the array centre, in unit pitches

GENERATE = """
import json
import diomat
from diomat.primitives import placer
print(json.dumps({"package": diomat.__file__, "units": placer.generate("split and shift").units()}))
"""


@pytest.fixture(scope="module")
def pitch() -> Pitch:
    return study.drawn_pitch()


@pytest.fixture(scope="module")
def tree_owners() -> list:
    """Unit owners of split and shift as this tree generates it."""
    return study.owners_of(placer.generate("split and shift"))


def gradient_id(gradient: str) -> str:
    return gradient.replace(" ", "_")


@pytest.mark.parametrize("gradient", study.GRADIENTS, ids=gradient_id)
def test_split_and_shift_holds_own_limit(gradient, pitch, tree_owners, report):
    case = study.run_case(tree_owners, "split and shift", gradient, pitch)
    dnl, code, limit = case.dnl_lsb, case.dnl_code, study.OWN_LIMIT
    report(f"split and shift under {gradient}: |DNL| {dnl:.4f} LSB at code {code}, own limit {limit} LSB")
    assert dnl <= limit, f"split and shift misses the {limit} LSB limit under {gradient}: {dnl:.4f} LSB at code {code}"


def test_drawn_pitch_follows_the_layout(pitch, report):
    report(f"checking the unit pitch {pitch.across} um by {pitch.up} um against the tail array")
    from diomat.primitives.tail_slot import GEOMETRY
    from diomat.tail_array import column_pitch
    assert pitch.across == pytest.approx(column_pitch(placer.generate("split and shift")) / 2, abs=1e-12)
    assert pitch.up == pytest.approx(GEOMETRY.row_pitch, abs=1e-12)


def hand_errors(pitch: Pitch) -> dict:
    """Relative errors at named unit slots (row, unit), worked from the pitch alone."""
    corner_x, corner_y = HALF * pitch.across, HALF * pitch.up
    reach = corner_x**2 + corner_y**2
    edge = (HALF * pitch.across) ** 2 + (0.5 * pitch.up) ** 2
    tilt = (corner_y**2 - corner_x**2) / reach
    return {
        "symmetrical linear": {(31, 31): PEAK, (0, 0): PEAK, (31, 0): PEAK, (16, 16): PEAK / 31,
                               (16, 31): PEAK * math.sqrt(edge / reach)},
        "symmetrical square": {(31, 31): PEAK, (0, 31): PEAK, (16, 16): PEAK / 961,
                               (16, 31): PEAK * edge / reach},
        "directional linear": {(31, 31): PEAK, (0, 0): -PEAK, (16, 16): PEAK / 31, (15, 15): -PEAK / 31,
                               (31, 0): PEAK * tilt, (0, 31): -PEAK * tilt},
    }


@pytest.mark.parametrize("gradient", study.GRADIENTS, ids=gradient_id)
def test_gradient_matches_hand_values_at_named_slots(gradient, pitch, report):
    currents = study.unit_currents(gradient, pitch)
    for (row, unit), error in hand_errors(pitch)[gradient].items():
        expected = UNIT_CURRENT * (1.0 + error)
        report(f"{gradient}, unit ({row}, {unit}): {currents[row, unit] * 1e6:.6f} uA, "
               f"closed form {expected * 1e6:.6f} uA")
        assert currents[row, unit] == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_row_order_square_cell_current_closed_form(pitch, report):
    # sum the squares over row 0, which m0 fills: 32 (32**2 - 1) / 12 unit pitches across
    across = 32 * (32**2 - 1) / 12 * pitch.across**2
    up = 32 * (HALF * pitch.up) ** 2
    reach = HALF**2 * (pitch.across**2 + pitch.up**2)
    expected = UNIT_CURRENT * (32 + PEAK * (across + up) / reach)
    owners = study.owners_of(placer.generate("row order"))
    currents = study.cell_currents(owners, study.unit_currents("symmetrical square", pitch))
    report(f"row order m0 under symmetrical square: {currents[0] * 1e6:.4f} uA, closed form {expected * 1e6:.4f} uA")
    assert currents[0] == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_row_order_directional_dnl_closed_form(pitch, report):
    corner_x, corner_y = HALF * pitch.across, HALF * pitch.up
    reach = corner_x**2 + corner_y**2

    # mean error of a row: the x terms of its 32 units cancel
    def row_error(row: int) -> float:
        return PEAK * corner_y * (row - HALF) * pitch.up / reach

    # cells in units of one unit current
    owners = study.owners_of(placer.generate("row order"))
    currents = study.cell_currents(owners, study.unit_currents("directional linear", pitch)) / UNIT_CURRENT
    for index in range(len(placer.MSB)):
        assert currents[index] == pytest.approx(32 * (1 + row_error(index)), rel=1e-12, abs=0.0)

    # Step 31 to 32 turns m0 (row 0) on and the other 31 units of row 31 off. The spare is
    # the corner unit of row 31, so those 31 units lack its x term, and full scale lacks
    # its whole current while the errors of the full grid sum to zero.
    lower_units = 31 * (1 + row_error(31)) - PEAK * corner_x**2 / reach
    full_scale = 1023 - PEAK
    expected = (32 * (1 + row_error(0)) - lower_units) * 1023 / full_scale - 1

    case = study.run_case(owners, "row order", "directional linear", pitch)
    report(f"row order under directional linear: DNL at code 32 {case.result.dnl[31]:+.6f} LSB, "
           f"closed form {expected:+.6f} LSB, worst at code {case.dnl_code}")
    assert case.result.dnl[31] == pytest.approx(expected, abs=1e-9)
    assert case.dnl_code == 32
    assert case.dnl_lsb == pytest.approx(abs(expected), abs=1e-9)


def levels_with(changes: dict) -> np.ndarray:
    """Output levels whose steps are 1 LSB, plus changes by step index; they must sum to zero."""
    steps = np.ones(linearity.CODES - 1)
    for index, change in changes.items():
        steps[index] += change
    return np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("changes, dnl, inl", [
    ({200: 0.5, 600: -0.2, 900: -0.3}, (0.5, 201), (0.5, 201)),
    ({200: -0.3, 600: -0.2, 900: 0.5}, (0.5, 901), (0.5, 601)),
], ids=["largest_first", "largest_last"])
def test_case_picks_worst_codes(changes, dnl, inl, report):
    case = Case("row order", "symmetrical linear", linearity.linearity(levels_with(changes)))
    report(f"steps changed {changes}: |DNL| {case.dnl_lsb:.3f} at code {case.dnl_code}, "
           f"|INL| {case.inl_lsb:.3f} at code {case.inl_code}")
    assert (round(case.dnl_lsb, 9), case.dnl_code) == dnl
    assert (round(case.inl_lsb, 9), case.inl_code) == inl


def test_worst_index_takes_first_of_ties(report):
    report("checking that ties within 1e-9 LSB give the lower index, and that a gap does not tie")
    assert study.worst_index([0.1, -0.3, 0.3 + 1e-12, -0.2]) == 1
    assert study.worst_index([0.1, 0.3 - 1e-6, -0.3, -0.2]) == 2
    with pytest.raises(StudyError):
        study.worst_index([])
    with pytest.raises(StudyError):
        study.worst_index([0.1, float("nan")])


def test_worst_case_in_both_orders(report):
    small = Case("split and shift", "symmetrical linear", linearity.linearity(levels_with({300: 0.04, 700: -0.04})))
    large = Case("split and shift", "symmetrical square", linearity.linearity(levels_with({300: -0.09, 700: 0.09})))
    report(f"|DNL| {small.dnl_lsb:.3f} and {large.dnl_lsb:.3f} in both orders")
    assert study.worst_case([small, large]) is large
    assert study.worst_case([large, small]) is large
    with pytest.raises(StudyError):
        study.worst_case([])


def test_verdict_just_past_the_limit(pitch, report):
    cases = study.run_study(pitch)
    worst = study.worst_case([case for case in cases if case.sequence == "split and shift"])
    report(f"split and shift worst {worst.dnl_lsb:.6f} LSB ({worst.gradient}), judged at limits 1e-6 LSB either side")
    assert study.verdict(cases, worst.dnl_lsb + 1e-6) == (True, worst)
    assert study.verdict(cases, worst.dnl_lsb - 1e-6) == (False, worst)


def test_verdict_needs_every_gradient(pitch, report):
    report("checking that a study without one split-and-shift gradient is refused")
    cases = [case for case in study.run_study(pitch)
             if not (case.sequence == "split and shift" and case.gradient == "directional linear")]
    with pytest.raises(StudyError, match="one case for each gradient"):
        study.verdict(cases, study.OWN_LIMIT)


def test_unknown_gradient_fails(pitch, tree_owners, report):
    report("checking that an unknown gradient name is refused")
    with pytest.raises(StudyError, match="unknown gradient 'bowl'"):
        study.unit_currents("bowl", pitch)
    with pytest.raises(StudyError):
        study.run_case(tree_owners, "split and shift", "symmetrical Linear", pitch)


@pytest.mark.parametrize("across", [0.0, -3.0, float("nan"), "3.0"])
def test_garbled_pitch_fails(across, report):
    report(f"checking that a unit pitch across of {across!r} is refused")
    with pytest.raises(StudyError, match="unit pitch"):
        study.unit_centres(Pitch(across, 6.35))


def test_placement_with_a_missing_slot_fails(report):
    report("checking that a placement with one pair slot dropped is refused")
    placement = placer.generate("split and shift")
    slots = dict(placement.slots)
    del slots[(16, 8)]
    with pytest.raises(StudyError, match="no pair slot at"):
        study.owners_of(dataclasses.replace(placement, slots=slots))


@pytest.mark.parametrize("garble, message", [
    (lambda owners: owners[5].pop(), "32 rows of 32 owners"),
    (lambda owners: owners.pop(), "32 rows of 32 owners"),
    (lambda owners: owners[0].__setitem__(0, "m31"), "unknown owner 'm31'"),
    (lambda owners: owners[0].__setitem__(0, None), "unknown owner None"),
    (lambda owners: owners[0].__setitem__(0, owners[0][2]), "unit counts differ"),
], ids=["short_row", "missing_row", "unknown_cell", "empty_unit", "wrong_count"])
def test_garbled_unit_grid_fails(garble, message, pitch, tree_owners, report):
    owners = [list(line) for line in tree_owners]
    garble(owners)
    report(f"checking that a garbled unit grid is refused with '{message}'")
    with pytest.raises(StudyError, match=message):
        study.cell_currents(owners, study.unit_currents("symmetrical linear", pitch))


def test_spare_joins_no_cell(pitch, report):
    report("checking that the cells carry all the current but the spare unit's")
    for name in study.SEQUENCES:
        owners = study.owners_of(placer.generate(name))
        units = study.unit_currents("symmetrical linear", pitch)
        spare = sum(units[row, unit] for row, line in enumerate(owners)
                    for unit, owner in enumerate(line) if owner == placer.SPARE)
        assert study.cell_currents(owners, units).sum() == pytest.approx(units.sum() - spare, rel=1e-12)


def test_study_writes_table_and_plots(tmp_path, capsys, report):
    report(f"running the study into {tmp_path}")
    assert study.main(["--output", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    names = sorted(path.name for path in tmp_path.glob("*.png"))
    report(f"wrote {len(names)} plots; last line: {printed.splitlines()[-1]}")
    assert len(names) == 7 and "placements.png" in names
    assert all(path.stat().st_size > 0 for path in tmp_path.glob("*.png"))
    assert sum(line.startswith(("row order ", "split and shift ")) for line in printed.splitlines()) == 6
    assert printed.splitlines()[-1].startswith("PASS  split and shift")


def test_study_exits_1_past_the_limit(tmp_path, monkeypatch, capsys, pitch, report):
    worst = study.worst_case([case for case in study.run_study(pitch) if case.sequence == "split and shift"])
    monkeypatch.setattr(study, "OWN_LIMIT", worst.dnl_lsb - 1e-6)
    report(f"running the study with the limit 1e-6 LSB under {worst.dnl_lsb:.6f} LSB")
    assert study.main(["--output", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("FAIL  split and shift")


def test_study_fails_on_an_output_that_is_a_file(tmp_path, report):
    report("checking that an output path taken by a file stops the study")
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    with pytest.raises(OSError):
        study.main(["--output", str(taken)])


@pytest.fixture(scope="module")
def patched_owners(tmp_path_factory) -> list:
    """Unit owners of split and shift from a patched copy of the package, generated there."""
    copy = tmp_path_factory.mktemp("sequence_swap")
    shutil.copytree(ROOT / "diomat", copy / "diomat", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(SWAP_PATCH)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"patch failed:\n{applied.stdout}{applied.stderr}"

    # run the patched generator with the copy first on the path
    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-c", GENERATE], cwd=copy, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"patched generator failed:\n{run.stderr}"
    found = json.loads(run.stdout)
    assert Path(found["package"]).resolve().is_relative_to(copy.resolve()), found["package"]
    return found["units"]


def test_sequence_swap_patch_says_it_is_a_test_bug(report):
    report(f"reading the first line of {SWAP_PATCH.name}")
    assert SWAP_PATCH.read_text().splitlines()[0].startswith("Deliberate test bug:")


def test_sequence_swap_is_not_a_relabelling(patched_owners, tree_owners, pitch, report):
    units = study.unit_currents("symmetrical linear", pitch)
    clean = np.sort(study.cell_currents(tree_owners, units))
    patched = np.sort(study.cell_currents(patched_owners, units))
    moved = sum(a != b for line_a, line_b in zip(tree_owners, patched_owners) for a, b in zip(line_a, line_b))
    change = np.abs(patched - clean).max() / UNIT_CURRENT
    report(f"sequence_swap moves {moved} units; sorted cell currents under symmetrical linear change by "
           f"up to {change:.4f} unit currents")
    assert moved == 16
    assert change > 0.05


def test_sequence_swap_breaks_the_own_limit(patched_owners, tree_owners, pitch, report):
    patched_cases = []
    for gradient in study.GRADIENTS:
        clean = study.run_case(tree_owners, "split and shift", gradient, pitch)
        patched = study.run_case(patched_owners, "split and shift", gradient, pitch)
        patched_cases.append(patched)
        report(f"{gradient}: |DNL| {clean.dnl_lsb:.4f} LSB clean (code {clean.dnl_code}), "
               f"{patched.dnl_lsb:.4f} LSB patched (code {patched.dnl_code})")

        # The swap lands in all four mirrored quadrants, where a plane cancels, so the
        # directional gradient cannot see it.
        if gradient != "directional linear":
            assert np.abs(clean.result.dnl - patched.result.dnl).max() > 0.05
    worst = study.worst_case(patched_cases)
    assert worst.dnl_lsb > study.OWN_LIMIT
