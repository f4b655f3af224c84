"""Split-finger array placer

The tail array holds 32 by 32 unit slots, drawn as 32 rows of 16 pair slots. A pair slot
is two tail fingers on one diffusion. A pair of one cell shares its drain (S g D g S). A
pair of two owners shares its source instead (D g S g D), which is how the LSB unit and
the spare dummy sit side by side.

A sequence is an explicit list of pair slots for each quadrant, each entry naming the
owner of the slot's left and right unit. The placer takes any such list and refuses one
that leaves a slot empty, fills one twice, or gives a cell other than its unit count.
"""

from dataclasses import dataclass

ROWS = 32
PAIR_COLUMNS = 16
SPARE = "spare"
QUADRANTS = ("upper_right", "upper_left", "lower_left", "lower_right")

# cells in thermometer order, with their unit counts
MSB = [f"m{index}" for index in range(31)]
SUB = [f"s{index}" for index in range(3)]
BINARY = ["b4", "b2", "b1"]
UNITS = {**{name: 32 for name in MSB}, **{name: 8 for name in SUB}, "b4": 4, "b2": 2, "b1": 1, SPARE: 1}
CELLS = MSB + SUB + BINARY

# split and shift: one group of 4 rows by 8 pair columns, 31 MSB pairs and one other pair
GROUP_ROWS = 4
GROUP_COLUMNS = 8
GROUPS = 4
OTHER = (1, 6)
# owners of the other pair of each group (group 3 differs by quadrant)
OTHER_PAIRS = {0: ("s0", "s0"), 1: ("s1", "s1"), 2: ("s2", "s2")}
LAST_GROUP = {"upper_right": ("b4", "b4"), "upper_left": ("b2", "b2"),
              "lower_left": ("b4", "b4"), "lower_right": ("b1", SPARE)}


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
        """Cells with a drain in one pair column, in thermometer order."""
        found = set()
        for row in range(self.rows):
            slot = self.slots[(row, column)]
            found.update(name for name in (slot.left, slot.right) if name != SPARE)
        return [name for name in CELLS if name in found]


def quadrant_of(row: int, column: int, rows: int = ROWS, columns: int = PAIR_COLUMNS) -> str:
    upper = row >= rows // 2
    right = column >= columns // 2
    return {(True, True): "upper_right", (True, False): "upper_left",
            (False, False): "lower_left", (False, True): "lower_right"}[(upper, right)]


def place(quadrants: dict, name: str = "custom", rows: int = ROWS, columns: int = PAIR_COLUMNS,
          units: dict = UNITS) -> Placement:
    """Check a sequence of pair slots for each quadrant and return the placement."""
    problems = []
    unknown_quadrants = sorted(set(quadrants) - set(QUADRANTS))
    if unknown_quadrants:
        problems.append(f"unknown quadrant {', '.join(unknown_quadrants)}")
    slots = {}
    counts = dict.fromkeys(units, 0)
    for quadrant in QUADRANTS:
        entries = quadrants.get(quadrant)
        if entries is None:
            problems.append(f"no slot list for quadrant {quadrant}")
            continue
        for entry in entries:
            if not isinstance(entry, PairSlot):
                problems.append(f"{quadrant}: {entry!r} is not a pair slot")
                continue
            where = f"{quadrant} slot ({entry.row}, {entry.column})"
            if not (0 <= entry.row < rows and 0 <= entry.column < columns):
                problems.append(f"{where} is outside the {rows} by {columns} array")
                continue
            if quadrant_of(entry.row, entry.column, rows, columns) != quadrant:
                problems.append(f"{where} lies in quadrant "
                                f"{quadrant_of(entry.row, entry.column, rows, columns)}")
            if (entry.row, entry.column) in slots:
                problems.append(f"{where} is listed twice")
                continue
            slots[(entry.row, entry.column)] = entry
            for owner in (entry.left, entry.right):
                if owner not in counts:
                    problems.append(f"{where} names unknown cell {owner!r}")
                else:
                    counts[owner] += 1

    # every slot once, every cell its unit count
    empty = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in slots]
    if empty:
        problems.append(f"{len(empty)} pair slots are empty, the first at {empty[0]}")
    for owner, wanted in units.items():
        if counts[owner] != wanted:
            problems.append(f"cell {owner} has {counts[owner]} units in the slot list, it needs {wanted}")
    if problems:
        raise PlacementError(f"sequence {name} is refused:\n  " + "\n  ".join(problems))
    return Placement(name, rows, columns, slots)


def split(grid: dict, name: str, rows: int = ROWS, columns: int = PAIR_COLUMNS) -> dict:
    """Cut a map of (row, column) -> (left, right) into the four quadrant lists."""
    quadrants = {quadrant: [] for quadrant in QUADRANTS}
    for (row, column), (left, right) in sorted(grid.items()):
        quadrants[quadrant_of(row, column, rows, columns)].append(PairSlot(row, column, left, right))
    return quadrants


def row_order() -> dict:
    """Units in thermometer order, row by row from the bottom left, the spare last."""
    owners = [name for name in CELLS for _ in range(UNITS[name])] + [SPARE]
    grid = {}
    for row in range(ROWS):
        for column in range(PAIR_COLUMNS):
            index = 2 * (row * PAIR_COLUMNS + column)
            grid[(row, column)] = (owners[index], owners[index + 1])
    return split(grid, "row order")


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
    """Mirror a local slot, counted from the array centre, into its quadrant."""
    half_rows, half_columns = ROWS // 2, PAIR_COLUMNS // 2
    row = half_rows + local_row if quadrant.startswith("upper") else half_rows - 1 - local_row
    column = half_columns + local_column if quadrant.endswith("right") else half_columns - 1 - local_column
    return row, column


def split_and_shift() -> dict:
    """Four mirrored quadrants; each MSB cell has one drain-sharing pair in every group.

    The sub-MSB cells take the other pair of groups 0 to 2 in every quadrant. The binary
    cells take the other pair of group 3: b4 in two opposite quadrants, b2 in one, and
    b1 with the spare in the last, so all sit in common centroid about the centre as far
    as their unit counts allow.
    """
    pattern = group_pattern()
    grid = {}
    for quadrant in QUADRANTS:
        for group in range(GROUPS):
            for row in range(GROUP_ROWS):
                for column in range(GROUP_COLUMNS):
                    owner = pattern[row][column]
                    if owner is None:
                        left, right = OTHER_PAIRS.get(group, LAST_GROUP[quadrant])
                    else:
                        left = right = owner
                    # keep a two-owner pair's units in mirrored order on the left half
                    if quadrant.endswith("left"):
                        left, right = right, left
                    grid[to_array(quadrant, *shifted(row, column, group))] = (left, right)
    return split(grid, "split and shift")


GENERATORS = {"row order": row_order, "split and shift": split_and_shift}


def generate(name: str) -> Placement:
    if name not in GENERATORS:
        raise PlacementError(f"unknown sequence {name!r}, known: {', '.join(GENERATORS)}")
    return place(GENERATORS[name](), name)
