"""Split-finger array placer

The tail array holds 33 rows of 32 unit slots, drawn as 33 rows of 16 pair slots: four
quadrants of 16 rows that mirror each other about the centre, and a centre row between
them that the replica of the bias needed. A pair slot is two tail fingers on one
diffusion. A pair of one owner shares its drain (S g D g S). A pair of two owners shares
its source instead (D g S g D), which is how the LSB unit and the spare sit side by side.

The slots hold the 1023 units of the 37 cells, one spare unit, the 8 replica tails of
dac10_bias and 24 dummy units. The spare and the dummies are shorted; the replica's
drains join a bus of their own.

A sequence is an explicit list of pair slots for each quadrant and for the centre row,
each entry naming the owner of the slot's left and right unit. The placer takes any such
list and refuses one that leaves a slot empty, fills one twice, or gives an owner other
than its unit count.
"""

from dataclasses import dataclass
from pathlib import Path

from diomat.design import bias
from diomat.design.segmentation import BINARY, CELL_NAMES as CELLS, CELL_UNITS, MSB, REPLICA_UNITS, SUB

ROWS = 33
PAIR_COLUMNS = 16
CENTRE_ROW = ROWS // 2
SPARE = "spare"
REPLICA = "replica"
DUMMY = "dummy"
QUADRANTS = ("upper_right", "upper_left", "lower_left", "lower_right")
CENTRE = "centre"
REGIONS = QUADRANTS + (CENTRE,)
FREE_SLOTS = Path(__file__).resolve().with_name("free_slots.txt")

# every owner's units, the dummies taking what is left
UNITS = {**CELL_UNITS, SPARE: 1, REPLICA: REPLICA_UNITS}
UNITS[DUMMY] = 2 * ROWS * PAIR_COLUMNS - sum(UNITS.values())
# owners whose drains need a track, in the order of their buses
DRAINED = CELLS + [REPLICA]
TIED = (SPARE, DUMMY)

# split and shift: one group of 4 rows by 8 pair columns, 31 MSB pairs and one other pair
GROUP_ROWS = 4
GROUP_COLUMNS = 8
GROUPS = 4
OTHER = (1, 6)


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class PairSlot:
    """One pair slot: row from the bottom, pair column from the left, and the owners of its units."""
    row: int
    column: int
    left: str
    right: str

    @property
    def shared_drain(self) -> bool:
        return self.left == self.right


@dataclass(frozen=True)
class Placement:
    """A checked sequence: the owner of every pair slot, and the name of its generator."""
    name: str
    rows: int
    columns: int
    slots: dict      # (row, column) -> PairSlot

    def slot(self, row: int, column: int) -> PairSlot:
        return self.slots[(row, column)]

    def units(self) -> list[list[str]]:
        """Owner of every unit slot, rows bottom to top, units left to right."""
        grid = []
        for row in range(self.rows):
            line = []
            for column in range(self.columns):
                slot = self.slots[(row, column)]
                line += [slot.left, slot.right]
            grid.append(line)
        return grid

    def cells_in_column(self, column: int) -> list[str]:
        """Owners with a drain in one pair column, in the order of their buses."""
        found = set()
        for row in range(self.rows):
            slot = self.slots[(row, column)]
            found.update(name for name in (slot.left, slot.right) if name not in TIED)
        return [name for name in DRAINED if name in found]


def region_of(row: int, column: int, rows: int = ROWS, columns: int = PAIR_COLUMNS) -> str:
    """Quadrant of a slot, or the centre row of an array with an odd number of rows."""
    middle = rows // 2
    if rows % 2 and row == middle:
        return CENTRE
    upper = row >= middle
    right = column >= columns // 2
    return {(True, True): "upper_right", (True, False): "upper_left",
            (False, False): "lower_left", (False, True): "lower_right"}[(upper, right)]


def regions_of(rows: int) -> tuple:
    return REGIONS if rows % 2 else QUADRANTS


def place(regions: dict, name: str = "custom", rows: int = ROWS, columns: int = PAIR_COLUMNS,
          units: dict = UNITS) -> Placement:
    """Check a sequence of pair slots for each region and return the placement."""
    problems = []
    wanted_regions = regions_of(rows)
    unknown = sorted(set(regions) - set(wanted_regions))
    if unknown:
        problems.append(f"unknown region {', '.join(unknown)}")
    slots = {}
    counts = dict.fromkeys(units, 0)
    for region in wanted_regions:
        entries = regions.get(region)
        if entries is None:
            problems.append(f"no slot list for region {region}")
            continue
        for entry in entries:
            if not isinstance(entry, PairSlot):
                problems.append(f"{region}: {entry!r} is not a pair slot")
                continue
            where = f"{region} slot ({entry.row}, {entry.column})"
            if not (0 <= entry.row < rows and 0 <= entry.column < columns):
                problems.append(f"{where} is outside the {rows} by {columns} array")
                continue
            found = region_of(entry.row, entry.column, rows, columns)
            if found != region:
                problems.append(f"{where} lies in region {found}")
            if (entry.row, entry.column) in slots:
                problems.append(f"{where} is listed twice")
                continue
            slots[(entry.row, entry.column)] = entry
            for owner in (entry.left, entry.right):
                if owner not in counts:
                    problems.append(f"{where} names unknown owner {owner!r}")
                else:
                    counts[owner] += 1
            drained = [owner for owner in (entry.left, entry.right) if owner not in TIED]
            if entry.left != entry.right and len(drained) == 2:
                problems.append(f"{where} holds two drains ({entry.left}, {entry.right}); "
                                "a pair of two owners needs one spare or dummy unit")

    # every slot once, every owner its unit count
    empty = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in slots]
    if empty:
        problems.append(f"{len(empty)} pair slots are empty, the first at {empty[0]}")
    for owner, wanted in units.items():
        if counts[owner] != wanted:
            problems.append(f"{owner} has {counts[owner]} units in the slot list, it needs {wanted}")
    if problems:
        raise PlacementError(f"sequence {name} is refused:\n  " + "\n  ".join(problems))
    return Placement(name, rows, columns, slots)


def split(grid: dict, rows: int = ROWS, columns: int = PAIR_COLUMNS) -> dict:
    """Cut a map of (row, column) -> (left, right) into the lists of the regions."""
    regions = {region: [] for region in regions_of(rows)}
    for (row, column), (left, right) in sorted(grid.items()):
        regions[region_of(row, column, rows, columns)].append(PairSlot(row, column, left, right))
    return regions


def row_order() -> dict:
    """Units in thermometer order, row by row from the bottom left, then the spare, the replica and the dummies."""
    owners = [name for name in CELLS + [SPARE, REPLICA, DUMMY] for _ in range(UNITS[name])]
    grid = {}
    for row in range(ROWS):
        for column in range(PAIR_COLUMNS):
            index = 2 * (row * PAIR_COLUMNS + column)
            grid[(row, column)] = (owners[index], owners[index + 1])
    return split(grid)


def group_pattern() -> list[list[str]]:
    """The pattern of group 0: MSB cells row by row, the other pair at OTHER."""
    pattern, index = [], 0
    for row in range(GROUP_ROWS):
        line = []
        for column in range(GROUP_COLUMNS):
            if (row, column) == OTHER:
                line.append(None)
            else:
                line.append(MSB[index])
                index += 1
        pattern.append(line)
    return pattern


def shifted(row: int, column: int, group: int) -> tuple[int, int]:
    """Local slot of a group-0 entry in group `group`.

    Each next group shifts the pattern by one row and by one column inside its half of
    4 columns, and moves it to the other half, so that every cell visits all four rows of
    a group and all eight columns' residues in balance.
    """
    half, offset = divmod(column, GROUP_COLUMNS // 2)
    local_row = group * GROUP_ROWS + (row + group) % GROUP_ROWS
    local_column = (GROUP_COLUMNS // 2) * ((half + group) % 2) + (offset + group) % (GROUP_COLUMNS // 2)
    return local_row, local_column


def to_array(quadrant: str, local_row: int, local_column: int) -> tuple[int, int]:
    """Mirror a local slot, counted outwards from the centre row, into its quadrant."""
    half_columns = PAIR_COLUMNS // 2
    row = CENTRE_ROW + 1 + local_row if quadrant.startswith("upper") else CENTRE_ROW - 1 - local_row
    column = half_columns + local_column if quadrant.endswith("right") else half_columns - 1 - local_column
    return row, column


def msb_slots() -> dict:
    """The MSB pairs of split and shift, (row, column) -> cell: one pair of each cell in every group."""
    pattern = group_pattern()
    slots = {}
    for quadrant in QUADRANTS:
        for group in range(GROUPS):
            for row in range(GROUP_ROWS):
                for column in range(GROUP_COLUMNS):
                    if pattern[row][column] is not None:
                        slots[to_array(quadrant, *shifted(row, column, group))] = pattern[row][column]
    return slots


def free_slots() -> list[tuple[int, int]]:
    """The 32 pair slots that the MSB pairs leave: the other pair of every group, and the centre row."""
    taken = msb_slots()
    return [(row, column) for row in range(ROWS) for column in range(PAIR_COLUMNS) if (row, column) not in taken]


def read_free_slots(path: Path = FREE_SLOTS) -> dict:
    """Owners of the free slots as the slot search wrote them: (row, column) -> (left, right).

    Each line other than a comment holds row, pair column, left owner and right owner,
    with left and right as drawn in the array.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise PlacementError(f"cannot read the free-slot list {path}: {error.strerror}") from error
    owners = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path.name} line {number}"
        if len(words) != 4:
            raise PlacementError(f"{where}: expected row, column, left and right, got {line.strip()!r}")
        try:
            row, column = int(words[0]), int(words[1])
        except ValueError as error:
            raise PlacementError(f"{where}: row and column must be integers, got {line.strip()!r}") from error
        if (row, column) in owners:
            raise PlacementError(f"{where}: slot ({row}, {column}) is listed twice")
        owners[(row, column)] = (words[2], words[3])
    wanted = set(free_slots())
    if set(owners) != wanted:
        missing = sorted(wanted - set(owners))
        extra = sorted(set(owners) - wanted)
        raise PlacementError(f"{path.name} must name exactly the {len(wanted)} slots that the MSB pairs leave free"
                             f" (missing {missing[:3]}, not free {extra[:3]})")
    return owners


def split_and_shift(free: dict | None = None) -> dict:
    """Four mirrored quadrants; each MSB cell has one drain-sharing pair in every group.

    The slots that the MSB pairs leave (the other pair of every group and the centre row)
    take the sub-MSB and binary cells, the b1 and spare pair, the replica and the dummies
    as the free-slot list gives them. The slot search chose that list by the cells' first
    and second moments.
    """
    grid = {position: (owner, owner) for position, owner in msb_slots().items()}
    grid.update(read_free_slots() if free is None else free)
    return split(grid)


GENERATORS = {"row order": row_order, "split and shift": split_and_shift}


def check_replica() -> None:
    """The replica's slots must hold the tail units that the bias sizes give it."""
    if UNITS[REPLICA] != bias.BIAS.replica_units:
        raise PlacementError(f"the slot list gives the replica {UNITS[REPLICA]} units, "
                             f"the bias sizes give it {bias.BIAS.replica_units}")


def generate(name: str) -> Placement:
    if name not in GENERATORS:
        raise PlacementError(f"unknown sequence {name!r}, known: {', '.join(GENERATORS)}")
    check_replica()
    return place(GENERATORS[name](), name)
