"""Placement study under global gradients"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diomat import linearity, tail_array
from diomat.primitives import placer
from diomat.primitives.tail_slot import GEOMETRY
from diomat.sizes import UNIT_CURRENT

SEQUENCES = ("row order", "split and shift")
GRADIENTS = ("symmetrical linear", "symmetrical square", "directional linear")
DIRECTION = "the diagonal towards the upper right corner"
PEAK = 0.02
PAPER_DNL = 0.15
OWN_LIMIT = 0.1
CHECKED = "split and shift"
DEFAULT_OUTPUT = Path("build/study")

# The same step comes back every 32 codes and mirrored cells carry equal currents, so
# several steps tie to within rounding. The first of them is taken, which keeps the
# printed code the same from run to run.
TIE_LSB = 1e-9


class StudyError(ValueError):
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
                 units: int = 2 * placer.PAIR_COLUMNS) -> tuple[np.ndarray, np.ndarray]:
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
    """Current in A of every unit slot, indexed [row][unit]."""
    return unit_current * (1.0 + unit_errors(gradient, *unit_centres(pitch)))


def owners_of(placement: placer.Placement) -> list[list[str]]:
    try:
        return placement.units()
    except KeyError as error:
        raise StudyError(f"placement {placement.name} has no pair slot at {error.args[0]}") from error


def cell_currents(owners, currents: np.ndarray) -> np.ndarray:
    """Current of each cell in thermometer order, the sum of its units; the spare joins none."""
    rows, units = currents.shape
    if len(owners) != rows or any(len(line) != units for line in owners):
        raise StudyError(f"unit grid must be {rows} rows of {units} owners")
    totals = dict.fromkeys(placer.UNITS, 0.0)
    counts = dict.fromkeys(placer.UNITS, 0)
    for row, line in enumerate(owners):
        for unit, owner in enumerate(line):
            if owner not in totals:
                raise StudyError(f"unit ({row}, {unit}) has unknown owner {owner!r}")
            totals[owner] += currents[row, unit]
            counts[owner] += 1
    wrong = [f"{name} {counts[name]} of {wanted}" for name, wanted in placer.UNITS.items()
             if counts[name] != wanted]
    if wrong:
        raise StudyError(f"unit counts differ from the cells': {', '.join(wrong)}")
    return np.array([totals[name] for name in placer.CELLS])


def worst_index(values) -> int:
    """Index of the largest magnitude, the first of those within TIE_LSB of it."""
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise StudyError("values to judge must be finite and not empty")
    return int(np.flatnonzero(magnitude >= magnitude.max() - TIE_LSB)[0])


@dataclass(frozen=True)
class Case:
    """Worst endpoint DNL and INL of one sequence under one gradient."""
    sequence: str
    gradient: str
    result: linearity.Linearity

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


def run_case(owners, sequence: str, gradient: str, pitch: Pitch) -> Case:
    currents = cell_currents(owners, unit_currents(gradient, pitch))
    return Case(sequence, gradient, linearity.linearity(linearity.output_levels(currents)))


def run_study(pitch: Pitch | None = None) -> list[Case]:
    """Every sequence under every gradient, on the drawn pitch unless another is given."""
    pitch = pitch or drawn_pitch()
    cases = []
    for sequence in SEQUENCES:
        owners = owners_of(placer.generate(sequence))
        cases += [run_case(owners, sequence, gradient, pitch) for gradient in GRADIENTS]
    return cases


def worst_case(cases: list[Case]) -> Case:
    """The case with the largest |DNL|."""
    if not cases:
        raise StudyError("no cases to judge")
    return max(cases, key=lambda case: case.dnl_lsb)


def verdict(cases: list[Case], limit: float) -> tuple[bool, Case]:
    """Whether every split-and-shift case holds the own DNL limit, and its worst case."""
    checked = [case for case in cases if case.sequence == CHECKED]
    found = sorted(case.gradient for case in checked)
    if found != sorted(GRADIENTS):
        raise StudyError(f"{CHECKED} needs one case for each gradient, got {', '.join(found) or 'none'}")
    worst = worst_case(checked)
    return worst.dnl_lsb <= limit, worst


def file_stem(case: Case) -> str:
    return f"{case.sequence}_{case.gradient}".replace(" ", "_")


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
    figure.suptitle(f"{case.sequence}, {case.gradient}, {100 * PEAK:g} % centre to corner")
    figure.tight_layout()
    path = folder / f"{file_stem(case)}.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def plot_placements(folder: Path, pitch: Pitch) -> Path:
    from matplotlib.colors import ListedColormap

    plt = pyplot()

    # colour MSB cells apart, then sub-MSB grey, binary brown and the spare white
    names = placer.CELLS + [placer.SPARE]
    index = {name: number for number, name in enumerate(names)}
    colours = [plt.get_cmap("tab20")(number) for number in range(20)]
    colours += [plt.get_cmap("tab20b")(number) for number in range(len(placer.MSB) - 20)]
    colours += [(0.55, 0.55, 0.55, 1.0), (0.4, 0.4, 0.4, 1.0), (0.25, 0.25, 0.25, 1.0)]
    colours += [(0.35, 0.2, 0.05, 1.0), (0.55, 0.33, 0.1, 1.0), (0.8, 0.55, 0.25, 1.0), (1.0, 1.0, 1.0, 1.0)]

    figure, axes = plt.subplots(1, len(SEQUENCES), figsize=(9, 8))
    for axis, sequence in zip(axes, SEQUENCES):
        owners = owners_of(placer.generate(sequence))
        grid = np.array([[index[owner] for owner in line] for line in owners])
        axis.imshow(grid, cmap=ListedColormap(colours), vmin=-0.5, vmax=len(names) - 0.5,
                    origin="lower", interpolation="nearest", aspect=pitch.up / pitch.across)
        axis.set_title(sequence)
        axis.set_xlabel("unit column")
        axis.set_ylabel("row")
    figure.suptitle(f"unit slots to scale ({pitch.across:g} um by {pitch.up:g} um), "
                    "sub-MSB grey, binary brown, spare white", fontsize=9)
    figure.tight_layout()
    path = folder / "placements.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def table(cases: list[Case]) -> list[str]:
    lines = [f"{'sequence':<16} {'gradient':<19} {'|DNL| LSB':>9} {'code':>5} {'|INL| LSB':>9} {'code':>5} "
             f"{'paper DNL':>9}  own DNL limit"]
    for case in cases:
        judged = ""
        if case.sequence == CHECKED:
            judged = f"{OWN_LIMIT:g} {'PASS' if case.dnl_lsb <= OWN_LIMIT else 'FAIL'}"
        lines.append(f"{case.sequence:<16} {case.gradient:<19} {case.dnl_lsb:9.4f} {case.dnl_code:5d} "
                     f"{case.inl_lsb:9.4f} {case.inl_code:5d} {PAPER_DNL:9.2f}  {judged}")
    return lines


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Gradient DNL and INL of row order and split and shift")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT, help="folder for the plots")
    options = parser.parse_args(arguments)

    # state the geometry and the gradients
    pitch = drawn_pitch()
    rows, units = placer.ROWS, 2 * placer.PAIR_COLUMNS
    print(f"unit pitch {pitch.across:.3f} um across and {pitch.up:.3f} um up, "
          f"{rows} by {units} units ({(units - 1) * pitch.across:.1f} um by {(rows - 1) * pitch.up:.1f} um "
          f"between the corner unit centres)")
    print(f"gradients of {100 * PEAK:g} % from the array centre to the corner unit, "
          f"directional linear rising along {DIRECTION}")
    print(f"the paper's {PAPER_DNL} LSB is printed for comparison only, and the own limit holds "
          f"{CHECKED} to {OWN_LIMIT} LSB of DNL", flush=True)

    # run every case
    cases = run_study(pitch)
    print()
    for line in table(cases):
        print(line)
    print(flush=True)

    # save the plots
    options.output.mkdir(parents=True, exist_ok=True)
    for case in cases:
        plot_case(case, options.output)
    plot_placements(options.output, pitch)
    print(f"saved {len(cases) + 1} plots in {options.output}")

    # judge split and shift
    passed, worst = verdict(cases, OWN_LIMIT)
    status = "PASS" if passed else "FAIL"
    print(f"{status}  {CHECKED} worst gradient DNL {worst.dnl_lsb:.4f} LSB at code {worst.dnl_code} "
          f"({worst.gradient}), own limit {OWN_LIMIT} LSB")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
