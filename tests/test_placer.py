"""Split-finger array placer and its two sequences"""

from collections import Counter

import pytest

from diomat.primitives import placer
from diomat.primitives.placer import (CELLS, GROUP_COLUMNS, GROUP_ROWS, MSB, PAIR_COLUMNS, QUADRANTS, ROWS,
                                      SPARE, UNITS, PairSlot, PlacementError, place)


def unit_counts(placement: placer.Placement) -> Counter:
    return Counter(owner for row in placement.units() for owner in row)


@pytest.mark.parametrize("name", list(placer.GENERATORS))
def test_sequence_gives_every_cell_its_units(name, report):
    report(f"checking that {name} fills every slot once with every cell's units")
    placement = placer.generate(name)
    assert len(placement.slots) == ROWS * PAIR_COLUMNS
    assert unit_counts(placement) == Counter(UNITS)
    assert sum(UNITS.values()) == 32 * 32


@pytest.mark.parametrize("name", list(placer.GENERATORS))
def test_sequence_is_an_explicit_list_for_each_quadrant(name, report):
    report(f"checking that {name} is stored as four lists of pair slots")
    quadrants = placer.GENERATORS[name]()
    assert sorted(quadrants) == sorted(QUADRANTS)
    for quadrant, entries in quadrants.items():
        assert len(entries) == ROWS * PAIR_COLUMNS // 4
        assert all(isinstance(entry, PairSlot) for entry in entries)
        assert all(placer.quadrant_of(entry.row, entry.column) == quadrant for entry in entries)


def test_row_order_runs_along_the_rows(report):
    report("checking that row order gives MSB cell k the whole row k")
    placement = placer.generate("row order")
    units = placement.units()
    for index, cell in enumerate(MSB):
        assert set(units[index]) == {cell}
    assert units[-1][-2:] == ["b1", SPARE]


def local_slot(row: int, column: int) -> tuple[int, int]:
    """Slot counted from the array centre outwards, the same in every quadrant."""
    local_row = row - ROWS // 2 if row >= ROWS // 2 else ROWS // 2 - 1 - row
    local_column = column - PAIR_COLUMNS // 2 if column >= PAIR_COLUMNS // 2 else PAIR_COLUMNS // 2 - 1 - column
    return local_row, local_column


def test_split_and_shift_gives_each_msb_cell_one_pair_in_every_group(report):
    report("checking one drain-sharing pair of every MSB cell in each group of each quadrant")
    quadrants = placer.split_and_shift()
    for quadrant, entries in quadrants.items():
        for group in range(placer.GROUPS):
            owners = [entry.left for entry in entries
                      if local_slot(entry.row, entry.column)[0] // GROUP_ROWS == group and entry.shared_drain]
            assert Counter(owner for owner in owners if owner in MSB) == Counter(MSB), (quadrant, group)


def test_split_and_shift_mirrors_the_quadrants(report):
    report("checking that the four quadrants mirror each other about the centre")
    placement = placer.generate("split and shift")
    local = {}
    for (row, column), slot in placement.slots.items():
        local.setdefault(local_slot(row, column), set()).add(slot.left if slot.shared_drain else "other")
    # every MSB slot holds the same cell in all four quadrants
    for owners in local.values():
        msb = owners & set(MSB)
        assert len(msb) <= 1
        assert not msb or owners == msb


def test_split_and_shift_moves_each_group_by_one_row_and_one_column(report):
    report("checking the shift from group to group")
    for row in range(GROUP_ROWS):
        for column in range(GROUP_COLUMNS):
            for group in range(1, placer.GROUPS):
                before = placer.shifted(row, column, group - 1)
                after = placer.shifted(row, column, group)
                # one row down the group's band, cyclic inside the band
                assert after[0] // GROUP_ROWS == group
                assert after[0] % GROUP_ROWS == (before[0] % GROUP_ROWS + 1) % GROUP_ROWS
                # one column on inside a half, and into the other half
                half = GROUP_COLUMNS // 2
                assert after[1] % half == (before[1] % half + 1) % half
                assert after[1] // half != before[1] // half


def test_split_and_shift_balances_rows_and_columns(report):
    report("checking that every MSB cell's slots have the same mean row and column in a quadrant")
    quadrants = placer.split_and_shift()
    sums = {}
    for entry in quadrants["upper_right"]:
        if entry.left in MSB:
            local_row, local_column = local_slot(entry.row, entry.column)
            total = sums.setdefault(entry.left, [0, 0])
            total[0] += local_row
            total[1] += local_column
    assert len({tuple(value) for value in sums.values()}) == 1


def test_split_and_shift_places_the_small_cells_about_the_centre(report):
    report("checking the sub-MSB and binary cells and the spare")
    quadrants = placer.split_and_shift()
    for cell in placer.SUB:
        found = [quadrant for quadrant, entries in quadrants.items() for entry in entries if entry.left == cell]
        assert sorted(found) == sorted(QUADRANTS)
    b4 = [quadrant for quadrant, entries in quadrants.items() for entry in entries if entry.left == "b4"]
    assert sorted(b4) == ["lower_left", "upper_right"]
    mixed = [entry for entries in quadrants.values() for entry in entries if not entry.shared_drain]
    assert len(mixed) == 1 and {mixed[0].left, mixed[0].right} == {"b1", SPARE}


def test_column_tracks(report):
    report("checking the number of drain tracks in each pair column")
    split = placer.generate("split and shift")
    rows = placer.generate("row order")
    assert max(len(split.cells_in_column(column)) for column in range(PAIR_COLUMNS)) == 17
    assert all(len(rows.cells_in_column(column)) == 32 for column in range(PAIR_COLUMNS))
    assert all(SPARE not in split.cells_in_column(column) for column in range(PAIR_COLUMNS))


def edited(change) -> dict:
    quadrants = {quadrant: list(entries) for quadrant, entries in placer.split_and_shift().items()}
    change(quadrants)
    return quadrants


def retag(quadrants: dict, quadrant: str, index: int, owner: str):
    entry = quadrants[quadrant][index]
    quadrants[quadrant][index] = PairSlot(entry.row, entry.column, owner, owner)


REFUSED = [
    ("a cell one pair short", lambda q: retag(q, "upper_right", 0, "m30" if q["upper_right"][0].left != "m30" else "m29"),
     "has 30 units in the slot list, it needs 32"),
    ("a slot listed twice", lambda q: q["upper_right"].append(q["upper_right"][0]), "listed twice"),
    ("an empty slot", lambda q: q["lower_left"].pop(), "pair slots are empty"),
    ("a missing quadrant", lambda q: q.pop("upper_left"), "no slot list for quadrant upper_left"),
    ("a slot in the wrong quadrant",
     lambda q: q["upper_right"].append(q["lower_left"].pop(0)), "lies in quadrant lower_left"),
    ("an unknown cell", lambda q: retag(q, "upper_right", 3, "m31"), "unknown cell 'm31'"),
    ("a slot outside the array",
     lambda q: q["upper_right"].append(PairSlot(ROWS, 0, "m0", "m0")), "outside the 32 by 16 array"),
    ("an unknown quadrant", lambda q: q.update(middle=[]), "unknown quadrant middle"),
    ("an entry that is no slot", lambda q: q["upper_right"].append((0, 0, "m0")), "is not a pair slot"),
]


@pytest.mark.parametrize("case,change,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_placer_refuses(case, change, message, report):
    report(f"checking that {case} is refused")
    with pytest.raises(PlacementError, match=message):
        place(edited(change), "edited")


def test_placer_takes_any_complete_list(report):
    report("checking that an exchange of two whole pairs between quadrants' cells is taken")
    def exchange(quadrants):
        first, last = quadrants["upper_right"][0], quadrants["lower_left"][-1]
        quadrants["upper_right"][0] = PairSlot(first.row, first.column, last.left, last.right)
        quadrants["lower_left"][-1] = PairSlot(last.row, last.column, first.left, first.right)
    placement = place(edited(exchange), "exchanged")
    assert unit_counts(placement) == Counter(UNITS)


def test_unknown_sequence(report):
    report("checking that an unknown sequence name is refused")
    with pytest.raises(PlacementError, match="unknown sequence"):
        placer.generate("spiral")


def test_cells_are_in_thermometer_order(report):
    report("checking the cell list")
    assert CELLS[:31] == MSB and CELLS[31:] == ["s0", "s1", "s2", "b4", "b2", "b1"]
