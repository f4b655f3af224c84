"""Placement study under global gradients and second-order fields

The study applies the paper's three gradients and the fixed list of 25 second-order
fields of diomat.design.fields to both sequences, prints the worst |DNL| and |INL| of each with
its code, and the shift of the full-scale current that the replica's mean error against
the cells' mean gives. Split and shift is held to an own limit of 0.1 LSB of DNL and
0.5 % of full-scale shift on the gradients and on the fixed list. A score over 1,000
random second-order fields prints the median, the 99th percentile and the worst, and
gates nothing.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diomat import cli
from diomat.cells import tail_array
from diomat.design import fields, linearity
from diomat.design.sizes import UNIT_CURRENT
from diomat.primitives import placer
from diomat.primitives.tail_slot import GEOMETRY

SEQUENCES = ("row order", "split and shift")
GRADIENTS = ("symmetrical linear", "symmetrical square", "directional linear")
DIRECTION = "the diagonal towards the upper right corner"
PEAK = 0.02
PAPER_DNL = 0.15
OWN_LIMIT = 0.1
SHIFT_LIMIT = 0.005
CHECKED = "split and shift"
DEFAULT_OUTPUT = Path("build/study")
SCORE_FIELDS = 1000
SCORE_SEED = 1
UNITS_A_ROW = 2 * placer.PAIR_COLUMNS

# The same step comes back every 32 codes and mirrored cells carry equal currents, so
# several steps tie to within rounding. The first of them is taken, which keeps the
# printed code the same from run to run.
TIE_LSB = 1e-9


class StudyError(cli.FlowError, ValueError):
    pass


@dataclass(frozen=True)
class Pitch:
    """Unit pitch of the drawn array in um."""
    across: float
    up: float


def drawn_pitch() -> Pitch:
    """Unit pitch of the tail array as the layout draws split and shift."""
    column = tail_array.column_pitch(placer.generate(CHECKED))
    return Pitch(column / 2, GEOMETRY.row_pitch)


def unit_centres(pitch: Pitch, rows: int = placer.ROWS,
                 units: int = UNITS_A_ROW) -> tuple[np.ndarray, np.ndarray]:
    """x and y in um of every unit centre from the array centre, indexed [row][unit]."""
    for name, value in (("across", pitch.across), ("up", pitch.up)):
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not (number and math.isfinite(value) and value > 0.0):
            raise StudyError(f"unit pitch {name} must be a positive number of um, got {value!r}")
    across = (np.arange(units) - (units - 1) / 2) * pitch.across
    up = (np.arange(rows) - (rows - 1) / 2) * pitch.up
    x, y = np.meshgrid(across, up)
    return x, y


def unit_errors(gradient: str, x: np.ndarray, y: np.ndarray, peak: float = PEAK) -> np.ndarray:
    """Relative current error of every unit, reaching peak at the upper right corner unit."""
    corner_x, corner_y = float(x.max()), float(y.max())
    reach = corner_x**2 + corner_y**2
    if gradient == "symmetrical linear":
        return peak * np.sqrt((x**2 + y**2) / reach)
    if gradient == "symmetrical square":
        return peak * (x**2 + y**2) / reach
    if gradient == "directional linear":
        return peak * (x * corner_x + y * corner_y) / reach
    raise StudyError(f"unknown gradient {gradient!r}, known: {', '.join(GRADIENTS)}")


def unit_currents(gradient: str, pitch: Pitch, unit_current: float = UNIT_CURRENT) -> np.ndarray:
    """Current in A of every unit slot under one of the paper's gradients, indexed [row][unit]."""
    return unit_current * (1.0 + unit_errors(gradient, *unit_centres(pitch)))


FIELDS = GRADIENTS + tuple(fields.fixed_names())


def field_currents(name: str, pitch: Pitch, unit_current: float = UNIT_CURRENT) -> np.ndarray:
    """Current in A of every unit slot under a gradient of the paper or a field of the fixed list."""
    if name in GRADIENTS:
        return unit_currents(name, pitch, unit_current)
    if isinstance(name, str) and name in fields.FIXED:
        x, _ = unit_centres(pitch)
        u, v = fields.coordinates(*x.shape)
        return unit_current * (1.0 + fields.errors(fields.coefficients(name), u, v, PEAK)[0])
    raise StudyError(f"unknown field {name!r}; known: {', '.join(FIELDS)}")


def owners_of(placement: placer.Placement) -> list[list[str]]:
    try:
        return placement.units()
    except KeyError as error:
        raise StudyError(f"placement {placement.name} has no pair slot at {error.args[0]}") from error


OWNERS = list(placer.UNITS)


def owner_index(owners, rows: int = placer.ROWS, units: int = UNITS_A_ROW) -> np.ndarray:
    """Index into OWNERS of every unit slot's owner, flat, after checking the grid and the unit counts."""
    if len(owners) != rows or any(len(line) != units for line in owners):
        raise StudyError(f"unit grid must be {rows} rows of {units} owners")
    position = {name: number for number, name in enumerate(OWNERS)}
    index = np.empty(rows * units, dtype=int)
    for row, line in enumerate(owners):
        for unit, owner in enumerate(line):
            if not isinstance(owner, str) or owner not in position:
                raise StudyError(f"unit ({row}, {unit}) has unknown owner {owner!r}")
            index[row * units + unit] = position[owner]
    counts = np.bincount(index, minlength=len(OWNERS))
    wrong = [f"{name} {counts[number]} of {placer.UNITS[name]}" for number, name in enumerate(OWNERS)
             if counts[number] != placer.UNITS[name]]
    if wrong:
        raise StudyError(f"unit counts differ from the owners': {', '.join(wrong)}")
    return index


def owner_sums(index: np.ndarray, currents: np.ndarray) -> np.ndarray:
    """Sum of the unit currents of every owner, in the order of OWNERS."""
    if currents.size != index.size:
        raise StudyError(f"{currents.size} unit currents for {index.size} unit slots")
    return np.bincount(index, weights=currents.ravel(), minlength=len(OWNERS))


def cell_currents(owners, currents: np.ndarray) -> np.ndarray:
    """Current of each cell in thermometer order, the sum of its units; the spare, the replica and the dummies join none."""
    rows, units = currents.shape
    return owner_sums(owner_index(owners, rows, units), currents)[:len(placer.CELLS)]


def full_scale_shift(sums: np.ndarray, unit_current: float = UNIT_CURRENT) -> float:
    """Relative shift of the full-scale current that the replica's mean error gives.

    The bias forces its replica units to their nominal current, so every tail follows
    by the ratio of the cells' mean unit current to the replica's mean unit current.
    """
    cells = sums[:len(placer.CELLS)].sum() / (sum(placer.CELL_UNITS.values()) * unit_current)
    replica = sums[OWNERS.index(placer.REPLICA)] / (placer.UNITS[placer.REPLICA] * unit_current)
    return float(cells / replica - 1.0)


def worst_index(values) -> int:
    """Index of the largest magnitude, the first of those within TIE_LSB of it."""
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise StudyError("values to judge must be finite and not empty")
    return int(np.flatnonzero(magnitude >= magnitude.max() - TIE_LSB)[0])


@dataclass(frozen=True)
class Case:
    """Worst endpoint DNL and INL of one sequence under one field, and the full-scale shift."""
    sequence: str
    field: str
    result: linearity.Linearity
    shift: float = 0.0

    @property
    def dnl_code(self) -> int:
        """Upper code of the step with the largest |DNL|."""
        return worst_index(self.result.dnl) + 1

    @property
    def dnl_lsb(self) -> float:
        return abs(float(self.result.dnl[self.dnl_code - 1]))

    @property
    def inl_code(self) -> int:
        return worst_index(self.result.inl)

    @property
    def inl_lsb(self) -> float:
        return abs(float(self.result.inl[self.inl_code]))

    @property
    def shift_abs(self) -> float:
        return abs(self.shift)


def case_from(index: np.ndarray, sequence: str, name: str, currents: np.ndarray) -> Case:
    sums = owner_sums(index, currents)
    levels = linearity.output_levels(sums[:len(placer.CELLS)])
    return Case(sequence, name, linearity.linearity(levels), full_scale_shift(sums))


def run_case(owners, sequence: str, name: str, pitch: Pitch) -> Case:
    """One sequence under one gradient or fixed field."""
    currents = field_currents(name, pitch)
    return case_from(owner_index(owners, *currents.shape), sequence, name, currents)


def run_study(pitch: Pitch | None = None, names=FIELDS) -> list[Case]:
    """Every sequence under every gradient and fixed field, on the drawn pitch unless another is given."""
    pitch = pitch or drawn_pitch()
    cases = []
    for sequence in SEQUENCES:
        owners = owners_of(placer.generate(sequence))
        cases += [run_case(owners, sequence, name, pitch) for name in names]
    return cases


def worst_of(cases: list[Case], figure: str = "dnl_lsb") -> Case:
    """The case with the largest figure (dnl_lsb, inl_lsb or shift_abs), the first of equals."""
    if not cases:
        raise StudyError("no cases to judge")
    if figure not in ("dnl_lsb", "inl_lsb", "shift_abs"):
        raise StudyError(f"unknown figure {figure!r}")
    return max(cases, key=lambda case: getattr(case, figure))


def worst_case(cases: list[Case]) -> Case:
    """The case with the largest |DNL|."""
    return worst_of(cases, "dnl_lsb")


@dataclass(frozen=True)
class Verdict:
    dnl_passed: bool
    dnl_case: Case
    shift_passed: bool
    shift_case: Case

    @property
    def passed(self) -> bool:
        return self.dnl_passed and self.shift_passed


def verdict(cases: list[Case], limit: float | None = None, shift_limit: float | None = None) -> Verdict:
    """Whether split and shift holds the own DNL and full-scale shift limits on every gradient and fixed field."""
    limit = OWN_LIMIT if limit is None else limit
    shift_limit = SHIFT_LIMIT if shift_limit is None else shift_limit
    checked = [case for case in cases if case.sequence == CHECKED]
    found = sorted(case.field for case in checked)
    if found != sorted(FIELDS):
        missing = sorted(set(FIELDS) - set(found))
        raise StudyError(f"{CHECKED} needs one case for each gradient and fixed field, "
                         f"missing {', '.join(missing) or 'none'}, {len(found)} cases")
    dnl = worst_of(checked, "dnl_lsb")
    shift = worst_of(checked, "shift_abs")
    return Verdict(dnl.dnl_lsb <= limit, dnl, shift.shift_abs <= shift_limit, shift)


@dataclass(frozen=True)
class Score:
    """Worst |DNL|, |INL| and full-scale shift of one sequence under each random field."""
    sequence: str
    seed: int
    dnl: np.ndarray
    inl: np.ndarray
    shift: np.ndarray

    @staticmethod
    def statistics(values: np.ndarray) -> tuple[float, float, float]:
        return float(np.median(values)), float(np.percentile(values, 99)), float(values.max())


def score(owners, sequence: str, seed: int = SCORE_SEED, count: int = SCORE_FIELDS) -> Score:
    """A score over count random second-order fields; it gates nothing."""
    index = owner_index(owners)
    u, v = fields.coordinates(placer.ROWS, UNITS_A_ROW)
    errors = fields.errors(fields.random_coefficients(count, seed), u, v, PEAK)
    dnl, inl, shift = [], [], []
    for error in errors:
        case = case_from(index, sequence, "random", UNIT_CURRENT * (1.0 + error))
        dnl.append(case.dnl_lsb)
        inl.append(case.inl_lsb)
        shift.append(case.shift_abs)
    return Score(sequence, seed, np.array(dnl), np.array(inl), np.array(shift))


def file_stem(case: Case) -> str:
    return f"{case.sequence}_{case.field}".replace(" ", "_").replace("^", "").replace("+", "_plus_")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_case(case: Case, folder: Path) -> Path:
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    upper.plot(np.arange(1, linearity.CODES), case.result.dnl, linewidth=0.7)
    if case.sequence == CHECKED:
        upper.axhline(OWN_LIMIT, color="red", linestyle="--", linewidth=0.7, label="own limit")
        upper.axhline(-OWN_LIMIT, color="red", linestyle="--", linewidth=0.7)
        upper.legend(loc="upper right", fontsize=8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(linearity.CODES), case.result.inl, linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.suptitle(f"{case.sequence}, {case.field}, {100 * PEAK:g} % at the farthest unit")
    figure.tight_layout()
    path = folder / f"{file_stem(case)}.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def plot_placements(folder: Path, pitch: Pitch) -> Path:
    from matplotlib.colors import ListedColormap

    plt = pyplot()

    # colour MSB cells apart, then sub-MSB grey, binary brown, the replica blue, the spare and dummies white
    names = placer.CELLS + [placer.REPLICA, placer.SPARE, placer.DUMMY]
    index = {name: number for number, name in enumerate(names)}
    colours = [plt.get_cmap("tab20")(number) for number in range(20)]
    colours += [plt.get_cmap("tab20b")(number) for number in range(len(placer.MSB) - 20)]
    colours += [(0.55, 0.55, 0.55, 1.0), (0.4, 0.4, 0.4, 1.0), (0.25, 0.25, 0.25, 1.0)]
    colours += [(0.35, 0.2, 0.05, 1.0), (0.55, 0.33, 0.1, 1.0), (0.8, 0.55, 0.25, 1.0)]
    colours += [(0.0, 0.2, 0.9, 1.0), (1.0, 1.0, 1.0, 1.0), (0.9, 0.9, 0.9, 1.0)]

    figure, axes = plt.subplots(1, len(SEQUENCES), figsize=(9, 8))
    for axis, sequence in zip(axes, SEQUENCES):
        owners = owners_of(placer.generate(sequence))
        grid = np.array([[index[owner] for owner in line] for line in owners])
        axis.imshow(grid, cmap=ListedColormap(colours), vmin=-0.5, vmax=len(names) - 0.5,
                    origin="lower", interpolation="nearest", aspect=pitch.up / pitch.across)
        axis.set_title(sequence)
        axis.set_xlabel("unit column")
        axis.set_ylabel("row")
    figure.suptitle(f"unit slots to scale ({pitch.across:g} um by {pitch.up:g} um), sub-MSB grey, "
                    "binary brown, replica blue, spare white, dummies light grey", fontsize=9)
    figure.tight_layout()
    path = folder / "placements.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def table(cases: list[Case]) -> list[str]:
    """One line a field: both sequences side by side, split and shift judged."""
    by = {(case.sequence, case.field): case for case in cases}
    names = [name for name in FIELDS if any((sequence, name) in by for sequence in SEQUENCES)]
    part = f"{'|DNL| LSB':>9} {'code':>4} {'|INL| LSB':>9} {'code':>4} {'FS shift':>8}"
    lines = [f"{'':<19} {'row order':<41}| {'split and shift':<41}",
             f"{'field':<19} {part}  | {part}  {'paper DNL':>9}  own limits"]
    for name in names:
        line = f"{name:<19}"
        for sequence in SEQUENCES:
            case = by.get((sequence, name))
            if case is None:
                line += f" {'-':>41}  |"
                continue
            line += (f" {case.dnl_lsb:9.4f} {case.dnl_code:4d} {case.inl_lsb:9.4f} {case.inl_code:4d} "
                     f"{100 * case.shift:+7.3f}%  |")
        line = line[:-1]
        paper = f"{PAPER_DNL:9.2f}" if name in GRADIENTS else f"{'-':>9}"
        judged = ""
        case = by.get((CHECKED, name))
        if case is not None:
            dnl = "PASS" if case.dnl_lsb <= OWN_LIMIT else "FAIL"
            shift = "PASS" if case.shift_abs <= SHIFT_LIMIT else "FAIL"
            judged = f"DNL {dnl}, shift {shift}"
        lines.append(f"{line}{paper}  {judged}")
    return lines


def worst_lines(cases: list[Case]) -> list[str]:
    """The worst |DNL|, |INL| and full-scale shift of each sequence over the fixed list."""
    lines = []
    for sequence in SEQUENCES:
        listed = [case for case in cases if case.sequence == sequence and case.field in fields.FIXED]
        if not listed:
            continue
        dnl, inl, shift = (worst_of(listed, figure) for figure in ("dnl_lsb", "inl_lsb", "shift_abs"))
        lines.append(f"fixed list, {sequence}: |DNL| {dnl.dnl_lsb:.4f} LSB at code {dnl.dnl_code} ({dnl.field}), "
                     f"|INL| {inl.inl_lsb:.4f} LSB at code {inl.inl_code} ({inl.field}), "
                     f"full-scale shift {100 * shift.shift:+.3f} % ({shift.field})")
    return lines


def score_lines(scores: list[Score]) -> list[str]:
    lines = []
    for result in scores:
        parts = []
        for label, values, unit, factor in (("|DNL|", result.dnl, "LSB", 1.0), ("|INL|", result.inl, "LSB", 1.0),
                                            ("|shift|", result.shift, "%", 100.0)):
            median, high, worst = (factor * value for value in Score.statistics(values))
            parts.append(f"{label} {median:.4f} / {high:.4f} / {worst:.4f} {unit}")
        lines.append(f"score, {result.sequence}: " + ", ".join(parts))
    return lines


def cell_lines(case: Case, owners, pitch: Pitch) -> list[str]:
    """Each cell's current error in unit currents against its units times the cells' mean unit."""
    currents = field_currents(case.field, pitch)
    sums = owner_sums(owner_index(owners, *currents.shape), currents)
    cells = sums[:len(placer.CELLS)]
    mean = cells.sum() / sum(placer.CELL_UNITS.values())
    errors = [f"{name} {(current - placer.UNITS[name] * mean) / mean:+.4f}"
              for name, current in zip(placer.CELLS, cells)]
    return [f"{case.sequence}, {case.field}, cell errors in LSB:"] + [
        "  " + ", ".join(errors[start:start + 8]) for start in range(0, len(errors), 8)]


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Gradient and second-order field DNL and INL of row order "
                                                 "and split and shift")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT, help="folder for the plots")
    parser.add_argument("--seed", default=str(SCORE_SEED), help="seed of the random score's fields")
    parser.add_argument("--field", action="append", default=[],
                        help="print only this gradient or fixed field, with each cell's error; may be repeated")
    options = parser.parse_args(arguments)
    seed = fields.parse_seed(options.seed)
    for name in options.field:
        if name not in FIELDS:
            raise StudyError(f"unknown field {name!r}; known: {', '.join(FIELDS)}")

    # state the geometry and the fields
    pitch = drawn_pitch()
    rows, units = placer.ROWS, UNITS_A_ROW
    print(f"unit pitch {pitch.across:.3f} um across and {pitch.up:.3f} um up, "
          f"{rows} by {units} units ({(units - 1) * pitch.across:.1f} um by {(rows - 1) * pitch.up:.1f} um "
          f"between the corner unit centres)")
    if options.field:
        for sequence in SEQUENCES:
            owners = owners_of(placer.generate(sequence))
            for name in options.field:
                case = run_case(owners, sequence, name, pitch)
                print(f"{sequence}, {name}: |DNL| {case.dnl_lsb:.4f} LSB at code {case.dnl_code}, "
                      f"|INL| {case.inl_lsb:.4f} LSB at code {case.inl_code}, full-scale shift "
                      f"{100 * case.shift:+.3f} %")
                for line in cell_lines(case, owners, pitch):
                    print(line)
        return 0
    print(f"the paper's gradients reach {100 * PEAK:g} % from the array centre to the corner unit, "
          f"directional linear rising along {DIRECTION}; the {len(fields.FIXED)} fixed fields, in u and v "
          f"from -1 to 1 across the array, reach {100 * PEAK:g} % at the farthest unit")
    print(f"the paper's {PAPER_DNL} LSB is printed for comparison only; the own limits hold {CHECKED} to "
          f"{OWN_LIMIT} LSB of DNL and {100 * SHIFT_LIMIT:g} % of full-scale shift (the replica's mean error "
          "against the cells' mean)", flush=True)

    # run every case
    cases = run_study(pitch)
    print()
    for line in table(cases) + [""] + worst_lines(cases):
        print(line)

    # score both sequences over random fields
    scores = [score(owners_of(placer.generate(sequence)), sequence, seed) for sequence in SEQUENCES]
    print()
    print(f"score over {SCORE_FIELDS} random second-order fields (seed {seed}), median / 99th percentile / worst; "
          "it gates nothing")
    for line in score_lines(scores):
        print(line)
    print(flush=True)

    # save the plots: the paper's gradients and the worst fixed field of each sequence
    options.output.mkdir(parents=True, exist_ok=True)
    plotted = [case for case in cases if case.field in GRADIENTS]
    for sequence in SEQUENCES:
        plotted.append(worst_of([case for case in cases if case.sequence == sequence and case.field in fields.FIXED]))
    for case in plotted:
        plot_case(case, options.output)
    plot_placements(options.output, pitch)
    print(f"saved {len(plotted) + 1} plots in {options.output}")

    # judge split and shift
    judged = verdict(cases)
    dnl, shift = judged.dnl_case, judged.shift_case
    status = "PASS" if judged.passed else "FAIL"
    print(f"{status}  {CHECKED} worst DNL {dnl.dnl_lsb:.4f} LSB at code {dnl.dnl_code} ({dnl.field}), own limit "
          f"{OWN_LIMIT} LSB; worst full-scale shift {100 * shift.shift:+.3f} % ({shift.field}), own limit "
          f"{100 * SHIFT_LIMIT:g} %")
    return 0 if judged.passed else 1


if __name__ == "__main__":
    sys.exit(cli.run(main))
