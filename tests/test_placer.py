"""Split-finger array placer and its two sequences"""

from collections import Counter

import pytest

from diomat.primitives import placer
from diomat.primitives.placer import (CELLS, CENTRE, CENTRE_ROW, DUMMY, GROUP_COLUMNS, GROUP_ROWS, MSB, PAIR_COLUMNS,
                                      QUADRANTS, REGIONS, REPLICA, ROWS, SPARE, UNITS, PairSlot, PlacementError, place)


def unit_counts(placement: placer.Placement) -> Counter:
    return Counter(owner for row in placement.units() for owner in row)


@pytest.mark.parametrize("name", list(placer.GENERATORS))
def test_sequence_gives_every_cell_its_units(name, report):
    report(f"checking that {name} fills every slot once with every cell's units")
    placement = placer.generate(name)
    assert len(placement.slots) == ROWS * PAIR_COLUMNS
    assert unit_counts(placement) == Counter(UNITS)
    assert sum(UNITS.values()) == 33 * 32
    assert (UNITS[REPLICA], UNITS[DUMMY], UNITS[SPARE]) == (8, 24, 1)


def test_replica_units_follow_the_bias(report):
    from diomat.design import bias
    report(f"checking the replica's {UNITS[REPLICA]} slots against the bias's {bias.BIAS.replica_units} units")
    assert UNITS[REPLICA] == bias.BIAS.replica_units
    placer.check_replica()


def test_replica_count_other_than_the_bias_is_refused(monkeypatch, report):
    report("checking that a unit table that gives the replica 12 units is refused against the bias")
    monkeypatch.setitem(placer.UNITS, REPLICA, 12)
    with pytest.raises(PlacementError, match="gives the replica 12 units, the bias sizes give it 8"):
        placer.generate("split and shift")


@pytest.mark.parametrize("name", list(placer.GENERATORS))
def test_sequence_is_an_explicit_list_for_each_region(name, report):
    report(f"checking that {name} is stored as four quadrant lists and a centre row list")
    regions = placer.GENERATORS[name]()
    assert sorted(regions) == sorted(REGIONS)
    for region, entries in regions.items():
        wanted = PAIR_COLUMNS if region == CENTRE else (ROWS - 1) * PAIR_COLUMNS // 4
        assert len(entries) == wanted
        assert all(isinstance(entry, PairSlot) for entry in entries)
        assert all(placer.region_of(entry.row, entry.column) == region for entry in entries)


def test_row_order_runs_along_the_rows(report):
    report("checking that row order gives MSB cell k the whole row k, and the replica and dummies the top row")
    placement = placer.generate("row order")
    units = placement.units()
    for index, cell in enumerate(MSB):
        assert set(units[index]) == {cell}
    assert units[31][-2:] == ["b1", SPARE]
    assert units[32] == [REPLICA] * 8 + [DUMMY] * 24


def local_slot(row: int, column: int) -> tuple[int, int]:
    """Slot counted outwards from the centre row and the centre column, the same in every quadrant."""
    local_row = row - CENTRE_ROW - 1 if row > CENTRE_ROW else CENTRE_ROW - 1 - row
    local_column = column - PAIR_COLUMNS // 2 if column >= PAIR_COLUMNS // 2 else PAIR_COLUMNS // 2 - 1 - column
    return local_row, local_column


def test_split_and_shift_gives_each_msb_cell_one_pair_in_every_group(report):
    report("checking one drain-sharing pair of every MSB cell in each group of each quadrant")
    quadrants = placer.split_and_shift()
    for quadrant in QUADRANTS:
        entries = quadrants[quadrant]
        for group in range(placer.GROUPS):
            owners = [entry.left for entry in entries
                      if local_slot(entry.row, entry.column)[0] // GROUP_ROWS == group and entry.shared_drain]
            assert Counter(owner for owner in owners if owner in MSB) == Counter(MSB), (quadrant, group)


def test_split_and_shift_mirrors_the_quadrants(report):
    report("checking that the four quadrants mirror each other about the centre")
    placement = placer.generate("split and shift")
    local = {}
    for (row, column), slot in placement.slots.items():
        if row == CENTRE_ROW:
            continue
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


def test_split_and_shift_reads_the_free_slots(report):
    report("checking that the free-slot list fills exactly the slots that the MSB pairs leave")
    free = placer.free_slots()
    assert len(free) == 32
    assert sum(row == CENTRE_ROW for row, _ in free) == PAIR_COLUMNS
    placement = placer.generate("split and shift")
    owners = placer.read_free_slots()
    for position in free:
        slot = placement.slots[position]
        assert (slot.left, slot.right) == owners[position]
    mixed = [slot for slot in placement.slots.values() if not slot.shared_drain]
    assert len(mixed) == 1 and {mixed[0].left, mixed[0].right} == {"b1", SPARE}


def test_replica_sits_in_mirrored_groups(report):
    placement = placer.generate("split and shift")
    replica = sorted(position for position, slot in placement.slots.items() if slot.left == REPLICA)
    images = sorted((ROWS - 1 - row, PAIR_COLUMNS - 1 - column) for row, column in replica)
    report(f"replica pairs at {replica}")
    assert len(replica) == 4 and replica == images
    assert all(placement.slots[position].right == REPLICA for position in replica)


FREE_LINES = placer.FREE_SLOTS.read_text().splitlines()


def free_list(tmp_path, lines) -> "Path":
    path = tmp_path / "free_slots.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def data_lines() -> list[int]:
    return [index for index, line in enumerate(FREE_LINES) if line and not line.startswith("#")]


FREE_REFUSED = [
    ("a short line", lambda lines: lines.__setitem__(data_lines()[0], "16 0 dummy"), "expected row, column"),
    ("a garbled row", lambda lines: lines.__setitem__(data_lines()[0], "x 0 dummy dummy"), "must be integers"),
    ("a slot listed twice", lambda lines: lines.append(lines[data_lines()[0]]), "listed twice"),
    ("a missing slot", lambda lines: lines.pop(data_lines()[-1]), "exactly the 32 slots"),
    ("an MSB slot", lambda lines: lines.__setitem__(data_lines()[0], "16 16 dummy dummy"), "exactly the 32 slots"),
]


@pytest.mark.parametrize("case,change,message", FREE_REFUSED, ids=[case[0] for case in FREE_REFUSED])
def test_free_slot_list_refuses(case, change, message, tmp_path, report):
    report(f"checking that a free-slot list with {case} is refused")
    lines = list(FREE_LINES)
    change(lines)
    with pytest.raises(PlacementError, match=message):
        placer.read_free_slots(free_list(tmp_path, lines))


def test_missing_free_slot_list_fails(tmp_path, report):
    report("checking that a missing free-slot list stops the generator")
    with pytest.raises(PlacementError, match="cannot read the free-slot list"):
        placer.read_free_slots(tmp_path / "absent.txt")


def test_free_slot_list_with_the_wrong_replica_count_is_refused(report):
    report("checking that a free-slot list that gives the replica 6 units is refused")
    owners = placer.read_free_slots()
    position = next(position for position, pair in sorted(owners.items()) if pair == (REPLICA, REPLICA))
    owners[position] = (DUMMY, DUMMY)
    with pytest.raises(PlacementError, match="replica has 6 units in the slot list, it needs 8"):
        place(placer.split_and_shift(owners), "edited")


def test_column_tracks(report):
    report("checking the number of drain tracks in each pair column")
    split = placer.generate("split and shift")
    rows = placer.generate("row order")
    assert max(len(split.cells_in_column(column)) for column in range(PAIR_COLUMNS)) == 17
    assert all(len(rows.cells_in_column(column)) == 33 for column in range(4))
    assert all(len(rows.cells_in_column(column)) == 32 for column in range(4, PAIR_COLUMNS))
    for column in range(PAIR_COLUMNS):
        assert SPARE not in split.cells_in_column(column) and DUMMY not in split.cells_in_column(column)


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
    ("a missing quadrant", lambda q: q.pop("upper_left"), "no slot list for region upper_left"),
    ("a missing centre row", lambda q: q.pop(CENTRE), "no slot list for region centre"),
    ("a slot in the wrong quadrant",
     lambda q: q["upper_right"].append(q["lower_left"].pop(0)), "lies in region lower_left"),
    ("a centre slot in a quadrant list",
     lambda q: q["upper_right"].append(q[CENTRE].pop(0)), "lies in region centre"),
    ("an unknown cell", lambda q: retag(q, "upper_right", 3, "m31"), "unknown owner 'm31'"),
    ("a slot outside the array",
     lambda q: q["upper_right"].append(PairSlot(ROWS, 0, "m0", "m0")), "outside the 33 by 16 array"),
    ("an unknown region", lambda q: q.update(middle=[]), "unknown region middle"),
    ("a pair of two drains", lambda q: q[CENTRE].__setitem__(
        0, PairSlot(q[CENTRE][0].row, q[CENTRE][0].column, "b1", REPLICA)), "holds two drains"),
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
