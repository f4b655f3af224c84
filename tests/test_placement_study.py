"""Placement study: gradients, fixed fields, worst codes and the sequence_swap fault"""

import dataclasses
import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomat.design import fields, linearity
from diomat.design.sizes import UNIT_CURRENT
from diomat.primitives import placer
from diomat.studies import placement_study
from diomat.studies.placement_study import PEAK, Case, Pitch, StudyError
from patched import run_patched

ROOT = Path(__file__).resolve().parent.parent
SWAP_PATCH = ROOT / "tests" / "faults" / "sequence_swap.patch"
CHECKED = "split and shift"

# corner unit centre from the array centre, in unit pitches
ACROSS_HALF = 15.5
UP_HALF = 16.0

GENERATE = """
import json
import diomat
from diomat.primitives import placer
print(json.dumps({"package": diomat.__file__, "units": placer.generate("split and shift").units()}))
"""


@pytest.fixture(scope="module")
def pitch() -> Pitch:
    return placement_study.drawn_pitch()


@pytest.fixture(scope="module")
def tree_owners() -> list:
    """Unit owners of split and shift as this tree generates it."""
    return placement_study.owners_of(placer.generate(CHECKED))


@pytest.fixture(scope="module")
def tree_cases(pitch) -> list:
    return placement_study.run_study(pitch)


def field_id(name: str) -> str:
    return name.replace(" ", "_")


def checked_cases(cases: list) -> list:
    return [case for case in cases if case.sequence == CHECKED]


def owner_totals(owners, currents: np.ndarray) -> dict:
    """Sum of the unit currents of every owner, walked slot by slot."""
    totals = dict.fromkeys(placer.UNITS, 0.0)
    for row, line in enumerate(owners):
        for unit, owner in enumerate(line):
            totals[owner] += currents[row, unit]
    return totals


# own limits of split and shift

@pytest.mark.parametrize("name", placement_study.FIELDS, ids=field_id)
def test_split_and_shift_holds_own_limit(name, pitch, tree_owners, report):
    case = placement_study.run_case(tree_owners, CHECKED, name, pitch)
    dnl, code, limit = case.dnl_lsb, case.dnl_code, placement_study.OWN_LIMIT
    report(f"split and shift under {name}: |DNL| {dnl:.4f} LSB at code {code}, own limit {limit} LSB")
    assert dnl <= limit, f"split and shift misses the {limit} LSB limit under {name}: {dnl:.4f} LSB at code {code}"


@pytest.mark.parametrize("name", placement_study.FIELDS, ids=field_id)
def test_replica_holds_shift_limit(name, pitch, tree_owners, report):
    case = placement_study.run_case(tree_owners, CHECKED, name, pitch)
    shift, limit = case.shift_abs, placement_study.SHIFT_LIMIT
    report(f"split and shift under {name}: full-scale shift {100 * case.shift:+.4f} %, "
           f"own limit {100 * limit:g} %")
    assert shift <= limit, (f"the replica misses the {100 * limit:g} % full-scale shift limit under {name}: "
                            f"{100 * case.shift:+.4f} %")


# geometry and fields

def test_drawn_pitch_follows_the_layout(pitch, report):
    report(f"checking the unit pitch {pitch.across} um by {pitch.up} um against the tail array")
    from diomat.primitives.tail_slot import GEOMETRY
    from diomat.cells.tail_array import column_pitch
    assert pitch.across == pytest.approx(column_pitch(placer.generate(CHECKED)) / 2, abs=1e-12)
    assert pitch.up == pytest.approx(GEOMETRY.row_pitch, abs=1e-12)


def test_unit_centres_span_33_rows(pitch, report):
    x, y = placement_study.unit_centres(pitch)
    report(f"unit centres {x.shape[0]} rows by {x.shape[1]} units, corner at "
           f"({x[-1, -1]:.3f}, {y[-1, -1]:.3f}) um")
    assert x.shape == y.shape == (33, 32)
    assert x[-1, -1] == pytest.approx(ACROSS_HALF * pitch.across, abs=1e-12)
    assert y[-1, -1] == pytest.approx(UP_HALF * pitch.up, abs=1e-12)
    assert np.all(y[placer.CENTRE_ROW] == 0.0)


def hand_errors(pitch: Pitch) -> dict:
    """Relative errors at named unit slots (row, unit), worked from the pitch alone."""
    corner_x, corner_y = ACROSS_HALF * pitch.across, UP_HALF * pitch.up
    reach = corner_x**2 + corner_y**2
    half = 0.5 * pitch.across
    tilt = (corner_y**2 - corner_x**2) / reach
    return {
        "symmetrical linear": {(32, 31): PEAK, (0, 0): PEAK, (32, 0): PEAK, (0, 31): PEAK,
                               (16, 16): PEAK * half / math.sqrt(reach),
                               (16, 31): PEAK * corner_x / math.sqrt(reach),
                               (0, 16): PEAK * math.sqrt((half**2 + corner_y**2) / reach)},
        "symmetrical square": {(32, 31): PEAK, (0, 31): PEAK, (16, 16): PEAK * half**2 / reach,
                               (16, 31): PEAK * corner_x**2 / reach,
                               (32, 16): PEAK * (half**2 + corner_y**2) / reach},
        "directional linear": {(32, 31): PEAK, (0, 0): -PEAK, (16, 16): PEAK * half * corner_x / reach,
                               (16, 15): -PEAK * half * corner_x / reach,
                               (32, 0): PEAK * tilt, (0, 31): -PEAK * tilt},
    }


@pytest.mark.parametrize("gradient", placement_study.GRADIENTS, ids=field_id)
def test_gradient_matches_hand_values_at_named_slots(gradient, pitch, report):
    currents = placement_study.unit_currents(gradient, pitch)
    assert np.array_equal(placement_study.field_currents(gradient, pitch), currents)
    for (row, unit), error in hand_errors(pitch)[gradient].items():
        expected = UNIT_CURRENT * (1.0 + error)
        report(f"{gradient}, unit ({row}, {unit}): {currents[row, unit] * 1e6:.6f} uA, "
               f"closed form {expected * 1e6:.6f} uA")
        assert currents[row, unit] == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_fixed_field_matches_hand_values_at_named_slots(pitch, report):
    currents = placement_study.field_currents("u+v", pitch)

    # halve u + v, which reaches 2 at the corner unit
    for row, unit in ((32, 31), (16, 0), (20, 10), (0, 0)):
        u = (unit - ACROSS_HALF) / ACROSS_HALF
        v = (row - UP_HALF) / UP_HALF
        expected = UNIT_CURRENT * (1.0 + PEAK * (u + v) / 2)
        report(f"u+v, unit ({row}, {unit}) at u {u:+.4f}, v {v:+.4f}: {currents[row, unit] * 1e6:.6f} uA, "
               f"hand {expected * 1e6:.6f} uA")
        assert currents[row, unit] == pytest.approx(expected, rel=1e-12, abs=0.0)
    assert currents[32, 31] == pytest.approx(1.02 * UNIT_CURRENT, rel=1e-12)
    assert currents[16, 0] == pytest.approx(0.99 * UNIT_CURRENT, rel=1e-12)


def test_fixed_field_dnl_and_shift_from_the_unit_sums(pitch, tree_owners, report):
    # walk the grid under v^2, which peaks at 1 on the bottom and top rows
    rows, units = len(tree_owners), len(tree_owners[0])
    currents = np.empty((rows, units))
    for row in range(rows):
        v = (row - UP_HALF) / UP_HALF
        currents[row, :] = UNIT_CURRENT * (1.0 + PEAK * v**2)
    totals = owner_totals(tree_owners, currents)

    # take step 7 to 8, which turns s0 on and b4, b2 and b1 off
    full_scale = sum(totals[name] for name in placer.CELLS)
    lsb = full_scale / 1023
    dnl = (totals["s0"] - totals["b4"] - totals["b2"] - totals["b1"]) / lsb - 1
    shift = (full_scale / 1023) / (totals[placer.REPLICA] / 8) - 1

    case = placement_study.run_case(tree_owners, CHECKED, "v^2", pitch)
    report(f"v^2: DNL at code 8 {case.result.dnl[7]:+.9f} LSB, hand {dnl:+.9f} LSB; "
           f"full-scale shift {100 * case.shift:+.6f} %, hand {100 * shift:+.6f} %")
    assert np.allclose(placement_study.field_currents("v^2", pitch), currents, rtol=1e-12, atol=0.0)
    assert case.result.dnl[7] == pytest.approx(dnl, abs=1e-9)
    assert case.shift == pytest.approx(shift, abs=1e-12)


@pytest.mark.parametrize("name", ["bowl", "u^3", "", "U+V", "v^2+u^2", None],
                         ids=["bowl", "cube", "empty", "capitals", "upper_term_first", "none"])
def test_unknown_field_fails(name, pitch, tree_owners, report):
    report(f"checking that the field name {name!r} is refused")
    with pytest.raises(StudyError, match="unknown field"):
        placement_study.field_currents(name, pitch)
    with pytest.raises(StudyError, match="unknown field"):
        placement_study.run_case(tree_owners, CHECKED, name, pitch)


def test_unknown_gradient_fails(pitch, tree_owners, report):
    report("checking that an unknown gradient name is refused")
    with pytest.raises(StudyError, match="unknown gradient 'bowl'"):
        placement_study.unit_currents("bowl", pitch)
    with pytest.raises(StudyError):
        placement_study.run_case(tree_owners, CHECKED, "symmetrical Linear", pitch)


@pytest.mark.parametrize("arguments", [["--field", "bowl"], ["--seed", "1x"], ["--seed", "-3"], ["--seed", ""]],
                         ids=["field_bowl", "seed_1x", "seed_negative", "seed_empty"])
def test_command_refuses_a_garbled_option(arguments, report):
    environment = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    run = subprocess.run([sys.executable, "-m", "diomat.studies.placement_study", *arguments], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    lines = run.stderr.splitlines()
    report(f"diomat.studies.placement_study {' '.join(repr(word) for word in arguments)}: exit {run.returncode}, "
           f"stderr {lines!r}")
    assert run.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("error:"), run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("across", [0.0, -3.0, float("nan"), "3.0"])
def test_garbled_pitch_fails(across, report):
    report(f"checking that a unit pitch across of {across!r} is refused")
    with pytest.raises(StudyError, match="unit pitch"):
        placement_study.unit_centres(Pitch(across, 6.35))


# row order closed forms

def test_row_order_fills_the_top_row_with_replica_and_dummies(report):
    report("checking that row order puts the spare last in row 31 and the replica and dummies in row 32")
    owners = placement_study.owners_of(placer.generate("row order"))
    assert owners[31][-1] == placer.SPARE
    assert owners[32] == [placer.REPLICA] * 8 + [placer.DUMMY] * 24
    assert all(owner in placer.CELLS for line in owners[:31] for owner in line)


def test_row_order_square_cell_current_closed_form(pitch, report):
    # sum the squares over row 0, which m0 fills: 32 (32**2 - 1) / 12 unit pitches across
    across = 32 * (32**2 - 1) / 12 * pitch.across**2
    up = 32 * (UP_HALF * pitch.up) ** 2
    reach = (ACROSS_HALF * pitch.across) ** 2 + (UP_HALF * pitch.up) ** 2
    expected = UNIT_CURRENT * (32 + PEAK * (across + up) / reach)
    owners = placement_study.owners_of(placer.generate("row order"))
    currents = placement_study.cell_currents(owners, placement_study.unit_currents("symmetrical square", pitch))
    report(f"row order m0 under symmetrical square: {currents[0] * 1e6:.4f} uA, closed form {expected * 1e6:.4f} uA")
    assert currents[0] == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_row_order_directional_dnl_and_shift_closed_form(pitch, report):
    corner_x, corner_y = ACROSS_HALF * pitch.across, UP_HALF * pitch.up
    reach = corner_x**2 + corner_y**2

    # mean error of a row: the x terms of its 32 units cancel
    def row_error(row: int) -> float:
        return PEAK * corner_y * (row - UP_HALF) * pitch.up / reach

    # cells in units of one unit current
    owners = placement_study.owners_of(placer.generate("row order"))
    currents = placement_study.cell_currents(owners, placement_study.unit_currents("directional linear", pitch)) / UNIT_CURRENT
    for index in range(len(placer.MSB)):
        assert currents[index] == pytest.approx(32 * (1 + row_error(index)), rel=1e-12, abs=0.0)

    # Step 31 to 32 turns m0 (row 0) on and the other 31 units of row 31 off. The spare is
    # the corner unit of row 31, so those 31 units lack its x term. Full scale is rows 0
    # to 31 less the spare, and row 32 (replica and dummies) stays out of it.
    corner_term = PEAK * corner_x**2 / reach
    lower_units = 31 * (1 + row_error(31)) - corner_term
    spare = 1 + row_error(31) + corner_term
    full_scale = sum(32 * (1 + row_error(row)) for row in range(32)) - spare
    expected = (32 * (1 + row_error(0)) - lower_units) * 1023 / full_scale - 1

    # average the replica's units 0 to 7 of row 32, 12 pitches left of centre
    replica = 1 + row_error(32) + PEAK * corner_x * (-12 * pitch.across) / reach
    shift = (full_scale / 1023) / replica - 1

    case = placement_study.run_case(owners, "row order", "directional linear", pitch)
    report(f"row order under directional linear: DNL at code 32 {case.result.dnl[31]:+.6f} LSB, "
           f"closed form {expected:+.6f} LSB, worst at code {case.dnl_code}; full-scale shift "
           f"{100 * case.shift:+.4f} %, closed form {100 * shift:+.4f} %")
    assert case.result.dnl[31] == pytest.approx(expected, abs=1e-9)
    assert case.dnl_code == 32
    assert case.dnl_lsb == pytest.approx(abs(expected), abs=1e-9)
    assert case.shift == pytest.approx(shift, abs=1e-12)


# worst codes and worst fields

def levels_with(changes: dict) -> np.ndarray:
    """Output levels whose steps are 1 LSB, plus changes by step index; they must sum to zero."""
    steps = np.ones(linearity.CODES - 1)
    for index, change in changes.items():
        steps[index] += change
    return np.concatenate(([0.0], np.cumsum(steps)))


def made_up_case(changes: dict, field: str = "u", shift: float = 0.0) -> Case:
    return Case(CHECKED, field, linearity.linearity(levels_with(changes)), shift)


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
    assert placement_study.worst_index([0.1, -0.3, 0.3 + 1e-12, -0.2]) == 1
    assert placement_study.worst_index([0.1, 0.3 - 1e-6, -0.3, -0.2]) == 2
    with pytest.raises(StudyError):
        placement_study.worst_index([])
    with pytest.raises(StudyError):
        placement_study.worst_index([0.1, float("nan")])


def test_worst_of_picks_each_figure_in_every_order(report):
    # give each figure its own leader, with a negative shift to test the magnitude
    steep = made_up_case({300: 0.09, 301: -0.09}, "u", 0.001)
    bowed = made_up_case({**{step: 0.03 for step in range(100, 105)}, **{step: -0.03 for step in range(600, 605)}},
                         "v^2", -0.002)
    shifted = made_up_case({400: 0.02, 800: -0.02}, "u^2", -0.004)
    leaders = {"dnl_lsb": steep, "inl_lsb": bowed, "shift_abs": shifted}
    for figure, leader in leaders.items():
        values = ", ".join(f"{case.field} {getattr(case, figure):.4f}" for case in (steep, bowed, shifted))
        report(f"{figure}: {values}, picks {leader.field}")
    for order in itertools.permutations((steep, bowed, shifted)):
        for figure, leader in leaders.items():
            assert placement_study.worst_of(list(order), figure) is leader, (figure, [case.field for case in order])
        assert placement_study.worst_case(list(order)) is steep


def test_worst_of_takes_first_of_equals(report):
    report("checking that two cases with equal figures give the first of them in either order")
    first = made_up_case({300: 0.05, 700: -0.05}, "u", 0.003)
    second = made_up_case({300: 0.05, 700: -0.05}, "v", -0.003)
    for figure in ("dnl_lsb", "inl_lsb", "shift_abs"):
        assert placement_study.worst_of([first, second], figure) is first
        assert placement_study.worst_of([second, first], figure) is second


def test_worst_of_refuses_nothing_and_an_unknown_figure(report):
    report("checking that an empty list and an unknown figure are refused")
    with pytest.raises(StudyError, match="no cases"):
        placement_study.worst_of([], "dnl_lsb")
    with pytest.raises(StudyError):
        placement_study.worst_case([])
    with pytest.raises(StudyError, match="unknown figure"):
        placement_study.worst_of([made_up_case({})], "shift")


# verdict

def test_verdict_just_past_the_dnl_limit(tree_cases, report):
    worst = placement_study.worst_of(checked_cases(tree_cases), "dnl_lsb")
    report(f"split and shift worst DNL {worst.dnl_lsb:.6f} LSB ({worst.field}), judged at limits 1e-6 LSB either side")
    above = placement_study.verdict(tree_cases, worst.dnl_lsb + 1e-6)
    below = placement_study.verdict(tree_cases, worst.dnl_lsb - 1e-6)
    assert above.dnl_passed and above.passed and above.dnl_case is worst
    assert not below.dnl_passed and not below.passed and below.dnl_case is worst
    assert above.shift_passed and below.shift_passed


def test_verdict_just_past_the_shift_limit(tree_cases, report):
    worst = placement_study.worst_of(checked_cases(tree_cases), "shift_abs")
    report(f"split and shift worst full-scale shift {100 * worst.shift:+.6f} % ({worst.field}), "
           f"judged at limits 1e-9 either side")
    above = placement_study.verdict(tree_cases, shift_limit=worst.shift_abs + 1e-9)
    below = placement_study.verdict(tree_cases, shift_limit=worst.shift_abs - 1e-9)
    assert above.shift_passed and above.passed and above.shift_case is worst
    assert not below.shift_passed and not below.passed and below.shift_case is worst
    assert above.dnl_passed and below.dnl_passed


def test_verdict_passes_the_tree_at_the_own_limits(tree_cases, report):
    judged = placement_study.verdict(tree_cases)
    report(f"split and shift worst DNL {judged.dnl_case.dnl_lsb:.4f} LSB ({judged.dnl_case.field}), "
           f"worst shift {100 * judged.shift_case.shift:+.3f} % ({judged.shift_case.field})")
    assert judged.passed
    assert judged.dnl_case.sequence == judged.shift_case.sequence == CHECKED


@pytest.mark.parametrize("edit", ["drop", "repeat", "extra"])
def test_verdict_needs_every_field_exactly_once(edit, tree_cases, report):
    report(f"checking that a split-and-shift case list with one field to {edit} is refused")
    cases = list(tree_cases)
    last = next(case for case in cases if case.sequence == CHECKED and case.field == "v^2-uv")
    if edit == "drop":
        cases.remove(last)
    elif edit == "repeat":
        cases.append(last)
    else:
        cases.append(dataclasses.replace(last, field="bowl"))
    with pytest.raises(StudyError, match="one case for each gradient and fixed field"):
        placement_study.verdict(cases)


# owner grid

def test_placement_with_a_missing_slot_fails(report):
    report("checking that a placement with one pair slot dropped is refused")
    placement = placer.generate(CHECKED)
    slots = dict(placement.slots)
    del slots[(16, 8)]
    with pytest.raises(StudyError, match="no pair slot at"):
        placement_study.owners_of(dataclasses.replace(placement, slots=slots))


def replace_first(owners: list, owner: str, other: str) -> None:
    row = next(number for number, line in enumerate(owners) if owner in line)
    owners[row][owners[row].index(owner)] = other


@pytest.mark.parametrize("garble, message", [
    (lambda owners: owners[5].pop(), "33 rows of 32 owners"),
    (lambda owners: owners.pop(), "33 rows of 32 owners"),
    (lambda owners: owners[0].__setitem__(0, "m31"), "unknown owner 'm31'"),
    (lambda owners: owners[0].__setitem__(0, None), "unknown owner None"),
    (lambda owners: owners[0].__setitem__(0, owners[0][2]), "unit counts differ from the owners'"),
    (lambda owners: replace_first(owners, placer.REPLICA, placer.DUMMY), "replica 7 of 8, dummy 25 of 24"),
], ids=["short_row", "missing_row", "unknown_cell", "empty_unit", "wrong_count", "replica_short"])
def test_garbled_unit_grid_fails(garble, message, pitch, tree_owners, report):
    owners = [list(line) for line in tree_owners]
    garble(owners)
    report(f"checking that a garbled unit grid is refused with '{message}'")
    with pytest.raises(StudyError, match=message):
        placement_study.cell_currents(owners, placement_study.unit_currents("symmetrical linear", pitch))


def test_currents_of_another_grid_fail(pitch, tree_owners, report):
    report("checking that unit currents of the old 32-row grid are refused")
    with pytest.raises(StudyError, match="32 rows of 32 owners"):
        placement_study.cell_currents(tree_owners, np.full((32, 32), UNIT_CURRENT))
    index = placement_study.owner_index(tree_owners)
    with pytest.raises(StudyError, match="1024 unit currents for 1056 unit slots"):
        placement_study.owner_sums(index, np.full((32, 32), UNIT_CURRENT))


def test_spare_replica_and_dummies_join_no_cell(pitch, report):
    report("checking that the cells carry all the current but that of the spare, the replica and the dummies")
    for name in placement_study.SEQUENCES:
        owners = placement_study.owners_of(placer.generate(name))
        units = placement_study.unit_currents("symmetrical linear", pitch)
        totals = owner_totals(owners, units)
        outside = sum(totals[owner] for owner in (placer.SPARE, placer.REPLICA, placer.DUMMY))
        cells = placement_study.cell_currents(owners, units)
        assert cells.sum() == pytest.approx(units.sum() - outside, rel=1e-12)
        assert np.allclose(cells, [totals[cell] for cell in placer.CELLS], rtol=1e-12, atol=0.0)


# random score

def test_score_repeats_by_seed(tree_owners, report):
    first = placement_study.score(tree_owners, CHECKED, seed=3, count=5)
    again = placement_study.score(tree_owners, CHECKED, seed=3, count=5)
    other = placement_study.score(tree_owners, CHECKED, seed=4, count=5)
    report(f"score of 5 fields, seed 3: |DNL| {np.round(first.dnl, 4)}, seed 4: {np.round(other.dnl, 4)}")
    for figure in ("dnl", "inl", "shift"):
        assert getattr(first, figure).shape == (5,)
        assert np.array_equal(getattr(first, figure), getattr(again, figure))
        assert not np.array_equal(getattr(first, figure), getattr(other, figure))
    assert (first.sequence, first.seed) == (CHECKED, 3)


def test_score_judges_nothing(report):
    owners = placement_study.owners_of(placer.generate("row order"))
    result = placement_study.score(owners, "row order", seed=1, count=5)
    median, high, worst = placement_study.Score.statistics(result.dnl)
    report(f"row order score of 5 fields: |DNL| median {median:.4f}, 99th percentile {high:.4f}, "
           f"worst {worst:.4f} LSB, past the own limit without a verdict")
    assert worst > placement_study.OWN_LIMIT
    assert median <= high <= worst == result.dnl.max()
    assert not hasattr(result, "passed")


def test_score_refuses_no_fields(tree_owners, report):
    report("checking that a score over 0 fields is refused")
    with pytest.raises(fields.FieldError):
        placement_study.score(tree_owners, CHECKED, seed=1, count=0)


# command

def test_study_writes_table_and_plots(tmp_path, capsys, tree_cases, report):
    report(f"running the study into {tmp_path}")
    assert placement_study.main(["--output", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = sorted(path.name for path in tmp_path.glob("*.png"))
    report(f"wrote {len(names)} plots; last line: {printed[-1]}")

    # expect the six gradient plots, the worst fixed field of each sequence and the placements
    wanted = {f"{placement_study.file_stem(case)}.png" for case in tree_cases if case.field in placement_study.GRADIENTS}
    for sequence in placement_study.SEQUENCES:
        listed = [case for case in tree_cases if case.sequence == sequence and case.field in fields.FIXED]
        wanted.add(f"{placement_study.file_stem(placement_study.worst_of(listed))}.png")
    wanted.add("placements.png")
    assert len(names) == 9 and set(names) == wanted
    assert all(path.stat().st_size > 0 for path in tmp_path.glob("*.png"))

    # count one table line a field, then the fixed-list and score lines
    judged = [line for line in printed if line.endswith(("shift PASS", "shift FAIL"))]
    assert [line.split()[0] for line in judged] == [name.split()[0] for name in placement_study.FIELDS]
    assert sum(line.startswith("fixed list, ") for line in printed) == 2
    assert sum(line.startswith("score, ") for line in printed) == 2
    assert "saved 9 plots" in printed[-2]
    assert printed[-1].startswith("PASS  split and shift worst DNL")


def skip_plots(monkeypatch, folder: Path) -> None:
    monkeypatch.setattr(placement_study, "plot_case", lambda case, output: folder / "case.png")
    monkeypatch.setattr(placement_study, "plot_placements", lambda output, pitch: folder / "placements.png")


@pytest.mark.parametrize("limit, figure, step", [("OWN_LIMIT", "dnl_lsb", 1e-6), ("SHIFT_LIMIT", "shift_abs", 1e-9)],
                         ids=["dnl", "shift"])
def test_study_exits_1_past_a_limit(limit, figure, step, tmp_path, monkeypatch, capsys, tree_cases, report):
    worst = getattr(placement_study.worst_of(checked_cases(tree_cases), figure), figure)
    skip_plots(monkeypatch, tmp_path)
    monkeypatch.setattr(placement_study, limit, worst - step)
    report(f"running the study with {limit} {step:g} under the worst {worst:.6f}, plots skipped")
    status = placement_study.main(["--output", str(tmp_path)])
    last = capsys.readouterr().out.splitlines()[-1]
    report(f"exit {status}; last line: {last}")
    assert status == 1 and last.startswith("FAIL  split and shift worst DNL"), \
        f"the study judges by another limit than the {limit} it prints: exit {status}, {last}"


def test_study_prints_chosen_fields(capsys, report):
    assert placement_study.main(["--field", "v^2", "--field", "u+v"]) == 0
    printed = capsys.readouterr().out.splitlines()
    summaries = [line for line in printed if line.startswith(tuple(f"{sequence}, " for sequence in placement_study.SEQUENCES))
                 and "|DNL|" in line]
    report(f"--field v^2 --field u+v printed {len(summaries)} summaries, the first: {summaries[0]}")
    assert [line.split(":")[0] for line in summaries] == [
        f"{sequence}, {name}" for sequence in placement_study.SEQUENCES for name in ("v^2", "u+v")]
    errors = [line for line in printed if line.startswith("  ")]
    assert sum(line.count(",") + 1 for line in errors) == 4 * len(placer.CELLS)
    assert not any(line.startswith(("PASS", "FAIL")) for line in printed)


def test_study_fails_on_an_output_that_is_a_file(tmp_path, report):
    report("checking that an output path taken by a file stops the study")
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    with pytest.raises(OSError):
        placement_study.main(["--output", str(taken)])


# sequence_swap fault

@pytest.fixture(scope="module")
def patched_owners(tmp_path_factory) -> list:
    """Unit owners of split and shift from a patched copy of the package, generated there."""
    copy = tmp_path_factory.mktemp("sequence_swap")
    found, _ = run_patched(copy, SWAP_PATCH, GENERATE)
    return found["units"]


def test_sequence_swap_patch_says_it_is_a_test_bug(report):
    report(f"reading the first line of {SWAP_PATCH.name}")
    assert SWAP_PATCH.read_text().splitlines()[0].startswith("Deliberate test bug:")


def test_sequence_swap_is_not_a_relabelling(patched_owners, tree_owners, pitch, report):
    units = placement_study.unit_currents("symmetrical linear", pitch)
    clean = np.sort(placement_study.cell_currents(tree_owners, units))
    patched = np.sort(placement_study.cell_currents(patched_owners, units))
    moved = sum(a != b for line_a, line_b in zip(tree_owners, patched_owners) for a, b in zip(line_a, line_b))
    change = np.abs(patched - clean).max() / UNIT_CURRENT
    report(f"sequence_swap moves {moved} units; sorted cell currents under symmetrical linear change by "
           f"up to {change:.4f} unit currents")
    assert moved == 16
    assert change > 0.05


def has_even_term(name: str) -> bool:
    if name in placement_study.GRADIENTS:
        return name.startswith("symmetrical")
    return bool(np.any(fields.coefficients(name)[2:4]))


def test_sequence_swap_breaks_the_own_limit(patched_owners, tree_owners, pitch, report):
    patched_cases = []
    for name in placement_study.FIELDS:
        clean = placement_study.run_case(tree_owners, CHECKED, name, pitch)
        patched = placement_study.run_case(patched_owners, CHECKED, name, pitch)
        patched_cases.append(patched)
        report(f"{name}: |DNL| {clean.dnl_lsb:.4f} LSB clean (code {clean.dnl_code}), "
               f"{patched.dnl_lsb:.4f} LSB patched (code {patched.dnl_code})")

        # The swap lands in all four mirrored quadrants, where the odd terms cancel, so
        # only a field with u^2 or v^2 in it can see it.
        if has_even_term(name):
            assert np.abs(clean.result.dnl - patched.result.dnl).max() > 0.01, name
    judged = placement_study.verdict(patched_cases)
    report(f"patched worst |DNL| {judged.dnl_case.dnl_lsb:.4f} LSB ({judged.dnl_case.field}), "
           f"own limit {placement_study.OWN_LIMIT} LSB")
    assert not judged.dnl_passed
    assert judged.dnl_case.dnl_lsb > placement_study.OWN_LIMIT
