"""Slot search: owners of the pair slots that the MSB pairs of split and shift leave free

The MSB pattern of split and shift leaves one pair slot in every group of every quadrant
(16 slots) and the centre row (16 slots). This search gives them to the three sub-MSB
cells (4 pairs each), b4 (2 pairs), b2 (1 pair), the b1 and spare pair, the replica of
the bias (4 pairs) and 12 dummy pairs, and writes the list that the split-and-shift
generator reads (diomat/primitives/free_slots.txt).

It matches each cell's moments to the cells' own. Every unit has the five terms u, v,
u^2, v^2 and uv of diomat.design.fields; a cell's moments are their sums over its units. Under a
field, a cell's current error in unit currents is its moments less its unit count times
the cells' mean moments, weighed by the field's scaled coefficients, and each DNL step
adds and takes away those errors. The score of a list is the largest step error over
FIELDS random fields of the search's own seed, against DNL_AIM, or the largest
full-scale shift that the replica's mean error gives against SHIFT_AIM, whichever is the
larger. Neither the study's fixed list nor its score fields are used here.

The replica takes its pairs as mirrored groups: a slot and its image through the array
centre. No pair column may need more drain tracks than TRACKS, the most that the MSB
pattern with the first free-slot owners needed, so the column pitch does not grow.

The search is simulated annealing over exchanges of two slots' owners, with fixed seeds
and a fixed number of steps, so it writes the same list on every run.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from diomat import cli
from diomat.design import fields
from diomat.primitives import placer

SEED = 7
FIELDS = 400
STARTS = 8
STEPS = 30000
DNL_AIM = 0.05
SHIFT_AIM = 0.004
TRACKS = 17
COMMAND = "python3 -m diomat.primitives.slot_search"


def pool() -> list[tuple[str, str]]:
    """The pairs to place: sub-MSB, b4, b2, the b1 and spare pair, the replica and the dummies."""
    units = placer.UNITS
    pairs = []
    for name in placer.SUB + ["b4", "b2"]:
        pairs += [(name, name)] * (units[name] // 2)
    pairs.append(("b1", placer.SPARE))
    pairs += [(placer.REPLICA, placer.REPLICA)] * (units[placer.REPLICA] // 2)
    pairs += [(placer.DUMMY, placer.DUMMY)] * (units[placer.DUMMY] // 2)
    return pairs


def image(row: int, column: int) -> tuple[int, int]:
    """A slot's image through the array centre."""
    return placer.ROWS - 1 - row, placer.PAIR_COLUMNS - 1 - column


def step_matrix() -> np.ndarray:
    """Each distinct DNL step as cells on minus cells off, rows over the 37 cells."""
    index = {name: number for number, name in enumerate(placer.CELLS)}

    def step(on: str, off: list[str]) -> np.ndarray:
        row = np.zeros(len(placer.CELLS))
        row[index[on]] += 1.0
        for name in off:
            row[index[name]] -= 1.0
        return row

    binary = ["b4", "b2", "b1"]
    rows = [step("b1", []), step("b2", ["b1"]), step("b4", ["b2", "b1"])]
    rows += [step(name, binary) for name in placer.SUB]
    rows += [step(name, placer.SUB + binary) for name in placer.MSB]
    return np.array(rows)


class Search:
    """Moments of the fixed MSB pairs and of every free slot's two units."""

    def __init__(self, seed: int = SEED, count: int = FIELDS):
        u, v = fields.coordinates(placer.ROWS, 2 * placer.PAIR_COLUMNS)
        self.terms = fields.terms(u, v)                      # (5, rows, units)
        self.weights = fields.scaled(fields.random_coefficients(count, seed), u, v)   # (fields, 5)
        self.free = placer.free_slots()
        self.images = [self.free.index(image(*slot)) for slot in self.free]
        self.msb = {name: np.zeros(len(fields.TERMS)) for name in placer.MSB}
        self.msb_columns = {}
        for (row, column), name in placer.msb_slots().items():
            self.msb[name] += self.unit(row, 2 * column) + self.unit(row, 2 * column + 1)
            self.msb_columns.setdefault(column, set()).add(name)
        self.slot_units = [(self.unit(row, 2 * column), self.unit(row, 2 * column + 1)) for row, column in self.free]
        self.counts = np.array([placer.UNITS[name] for name in placer.CELLS], dtype=float)
        self.steps = step_matrix()

    def unit(self, row: int, unit: int) -> np.ndarray:
        return self.terms[:, row, unit]

    def moments(self, assignment: list) -> dict:
        """Moment sums of every cell and of the replica."""
        sums = {name: moment.copy() for name, moment in self.msb.items()}
        for name in placer.SUB + placer.BINARY + [placer.REPLICA]:
            sums[name] = np.zeros(len(fields.TERMS))
        for (left, right), (left_unit, right_unit) in zip(assignment, self.slot_units):
            for owner, moment in ((left, left_unit), (right, right_unit)):
                if owner in sums:
                    sums[owner] = sums[owner] + moment
        return sums

    def figures(self, assignment: list) -> tuple[float, float]:
        """Largest DNL step error in LSB and largest full-scale shift, over the search's fields."""
        sums = self.moments(assignment)
        cells = np.array([sums[name] for name in placer.CELLS])
        mean = cells.sum(axis=0) / self.counts.sum()
        cell_errors = (cells - self.counts[:, None] * mean) @ self.weights.T
        dnl = float(np.abs(self.steps @ cell_errors).max())
        replica = sums[placer.REPLICA] / placer.UNITS[placer.REPLICA]
        shift = float(np.abs((mean - replica) @ self.weights.T).max())
        return dnl, shift

    def tracks(self, assignment: list) -> int:
        columns = {column: set(names) for column, names in self.msb_columns.items()}
        for (left, right), (_, column) in zip(assignment, self.free):
            columns[column].update(owner for owner in (left, right) if owner not in placer.TIED)
        return max(len(names) for names in columns.values())

    def score(self, assignment: list) -> float:
        dnl, shift = self.figures(assignment)
        value = max(dnl / DNL_AIM, shift / SHIFT_AIM)
        if self.tracks(assignment) > TRACKS:
            value += 10.0
        return value

    def start(self, rng: np.random.Generator) -> list:
        """A random list with the replica on mirrored slots."""
        replica = (placer.REPLICA, placer.REPLICA)
        others = [pair for pair in pool() if pair != replica]
        order = rng.permutation(len(others))
        others = [others[index] for index in order]
        assignment = [None] * len(self.free)
        groups = sorted({tuple(sorted((index, self.images[index]))) for index in range(len(self.free))})
        for choice in rng.choice(len(groups), pool().count(replica) // 2, replace=False):
            for index in groups[choice]:
                assignment[index] = replica
        filler = iter(others)
        return [pair if pair is not None else next(filler) for pair in assignment]

    def move(self, assignment: list, rng: np.random.Generator) -> list | None:
        """Exchange two slots' owners, move a replica group, or turn a two-owner pair round."""
        replica = (placer.REPLICA, placer.REPLICA)
        trial = list(assignment)
        kind = rng.random()
        if kind < 0.15:
            here = int(rng.choice([index for index, pair in enumerate(trial) if pair == replica]))
            there = int(rng.integers(len(trial)))
            if trial[there] == replica:
                return None
            for first, second in ((here, there), (self.images[here], self.images[there])):
                trial[first], trial[second] = trial[second], trial[first]
            return trial
        if kind < 0.2:
            index = int(rng.integers(len(trial)))
            left, right = trial[index]
            if left == right:
                return None
            trial[index] = (right, left)
            return trial
        first, second = (int(index) for index in rng.integers(len(trial), size=2))
        if trial[first] == trial[second] or replica in (trial[first], trial[second]):
            return None
        trial[first], trial[second] = trial[second], trial[first]
        return trial

    def anneal(self, seed: int, steps: int) -> tuple[float, list]:
        rng = np.random.default_rng(seed)
        current = self.start(rng)
        value = self.score(current)
        best = (value, current)
        for step in range(steps):
            temperature = 0.3 * (1.0 - step / steps) + 1e-4
            trial = self.move(current, rng)
            if trial is None:
                continue
            trial_value = self.score(trial)
            if trial_value < value or rng.random() < np.exp((value - trial_value) / temperature):
                current, value = trial, trial_value
                if value < best[0]:
                    best = (value, current)
        return best


def run(seed: int = SEED, starts: int = STARTS, steps: int = STEPS) -> tuple[Search, float, list]:
    """The best list over starts annealing runs, their seeds seed, seed + 1 and so on."""
    search = Search(seed)
    results = [search.anneal(seed + start, steps) for start in range(starts)]
    value, assignment = min(results, key=lambda result: result[0])
    return search, value, assignment


def text(search: Search, value: float, assignment: list, seed: int, starts: int, steps: int) -> str:
    dnl, shift = search.figures(assignment)
    lines = [
        f"# Generated by {COMMAND} (make slots) with seed {seed}, {FIELDS} random fields, "
        f"{starts} starts of {steps} steps; do not edit.",
        f"# score {value:.6f}: largest DNL step {dnl:.6f} LSB against {DNL_AIM}, "
        f"largest full-scale shift {100 * shift:.4f} % against {100 * SHIFT_AIM:g} %, "
        f"{search.tracks(assignment)} drain tracks in the busiest pair column",
        "# row column left right (pair slot from the bottom left; owners as drawn in the array)",
    ]
    for (row, column), (left, right) in sorted(zip(search.free, assignment)):
        lines.append(f"{row} {column} {left} {right}")
    return "\n".join(lines) + "\n"


def recorded_score(path: Path = placer.FREE_SLOTS) -> float:
    """The score that the search wrote into a free-slot list's header."""
    for line in path.read_text().splitlines():
        if line.startswith("# score "):
            return float(line.split()[2].rstrip(":"))
    raise placer.PlacementError(f"{path.name} has no score line")


def moment_table(search: Search, assignment: list) -> list[str]:
    """Each small cell's and the replica's mean terms less the cells' mean."""
    sums = search.moments(assignment)
    mean = sum(sums[name] for name in placer.CELLS) / sum(placer.CELL_UNITS.values())
    lines = [f"{'owner':<8} " + " ".join(f"{term:>8}" for term in fields.TERMS) + "   (mean over its units less the cells' mean)"]
    for name in placer.SUB + placer.BINARY + [placer.REPLICA]:
        offset = sums[name] / placer.UNITS[name] - mean
        lines.append(f"{name:<8} " + " ".join(f"{value:+8.4f}" for value in offset))
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Choose the owners of the free pair slots by their moments")
    parser.add_argument("--output", type=Path, default=placer.FREE_SLOTS, help="list to write")
    parser.add_argument("--seed", default=str(SEED), help="seed of the fields and the first start")
    parser.add_argument("--starts", type=int, default=STARTS)
    parser.add_argument("--steps", type=int, default=STEPS)
    options = parser.parse_args(argv)
    options.seed = fields.parse_seed(options.seed)
    if options.starts < 1 or options.steps < 1:
        raise cli.FlowError("--starts and --steps must be positive")
    search, value, assignment = run(options.seed, options.starts, options.steps)
    options.output.write_text(text(search, value, assignment, options.seed, options.starts, options.steps))
    dnl, shift = search.figures(assignment)
    print(f"wrote {options.output}: score {value:.4f}, DNL step {dnl:.4f} LSB, full-scale shift "
          f"{100 * shift:.3f} %, {search.tracks(assignment)} tracks")
    for line in moment_table(search, assignment):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
