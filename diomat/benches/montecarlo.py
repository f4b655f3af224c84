"""Long Monte Carlo of the linearity bench"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from diomat import cli
from diomat.cli import FlowError
from diomat.spice import FIGURE, ROOT

CONFIG = ROOT / "signoff" / "dac10.toml"
BENCH = "linearity"
CORNER = "tt"
PLOT = ROOT / "build" / "mc" / "linearity_mc.png"
CONFIDENCE = 0.95
NAMES = ("dnl_ok", "inl_ok", "dnl_max_lsb", "inl_max_lsb", "dnl_worst_code", "inl_worst_code", "sfdr_db")
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.M)
FOLDER = re.compile(r"runs in (\S+)\s*$")


class MonteCarloError(FlowError):
    pass


@dataclass(frozen=True)
class Sample:
    seed: int
    figures: dict


def lower_bound(passed: int, samples: int, confidence: float = CONFIDENCE) -> float:
    """One-sided Clopper-Pearson lower bound of a yield of passed in samples."""
    if not (isinstance(samples, int) and isinstance(passed, int) and 0 <= passed <= samples and samples > 0):
        raise MonteCarloError(f"a yield needs 0 <= passed <= samples and samples > 0, got {passed} of {samples}")
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1.0 - confidence, passed, samples - passed + 1))


def read_sample(folder: Path) -> Sample:
    """The seed that a sample ran and the figures that its post script printed."""
    deck, log = folder / "run.sp", folder / "post.log"
    for path in (deck, log):
        if not path.is_file():
            raise MonteCarloError(f"{path} is missing")
    seeds = SEED.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise MonteCarloError(f"{deck} names {len(seeds)} seeds, not one")

    # take each figure once
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise MonteCarloError(f"{log} prints {name} twice")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MonteCarloError(f"{log} prints no {', '.join(missing)}")
    bad = [name for name in NAMES if not np.isfinite(found[name])]
    if bad:
        raise MonteCarloError(f"{log} prints {bad[0]} = {found[bad[0]]}, not a finite number")
    for name in ("dnl_ok", "inl_ok"):
        if found[name] not in (0.0, 1.0):
            raise MonteCarloError(f"{log} prints {name} = {found[name]:g}, not 0 or 1")
    return Sample(int(seeds[0]), found)


def read_samples(runs: Path, expected: int) -> list[Sample]:
    """Every sample of the bench at the corner, which must be expected samples of distinct seeds."""
    folders = sorted(Path(runs).glob(f"{CORNER}_sample_*"), key=lambda path: path.name)
    if len(folders) != expected:
        raise MonteCarloError(f"{runs} holds {len(folders)} samples at {CORNER}, not {expected}")
    samples = [read_sample(folder) for folder in folders]
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError(f"{runs}: two samples ran the same seed")
    return sorted(samples, key=lambda sample: sample.seed)


def worst(samples: list[Sample], name: str) -> Sample:
    """The sample of the largest figure, the lower seed on a tie."""
    if not samples:
        raise MonteCarloError("no samples")
    return max(samples, key=lambda sample: (sample.figures[name], -sample.seed))


def summary(samples: list[Sample]) -> list[str]:
    """The yields with their lower bounds, the worst samples and the seeds, as printed lines."""
    count = len(samples)
    lines = []
    for row, flag, limit in (("dnl_yield", "dnl_ok", "|DNL| <= 0.5 LSB"), ("inl_yield", "inl_ok", "|INL| <= 1 LSB")):
        passed = int(sum(sample.figures[flag] for sample in samples))
        lines.append(f"{row}: {passed} of {count} samples hold {limit}, yield {100 * passed / count:.2f} %, "
                     f"{100 * CONFIDENCE:g} % lower bound {100 * lower_bound(passed, count):.2f} %")
    for name, code in (("dnl_max_lsb", "dnl_worst_code"), ("inl_max_lsb", "inl_worst_code")):
        sample = worst(samples, name)
        lines.append(f"worst {name}: {sample.figures[name]:.4f} LSB at code {sample.figures[code]:.0f}, seed {sample.seed}")
    sfdr = min(samples, key=lambda sample: (sample.figures["sfdr_db"], sample.seed))
    lines.append(f"least sfdr_db: {sfdr.figures['sfdr_db']:.2f} dB, seed {sfdr.seed}")
    medians = [float(np.median([sample.figures[name] for sample in samples])) for name in ("dnl_max_lsb", "inl_max_lsb")]
    lines.append(f"median of the worst |DNL| {medians[0]:.4f} LSB and of the worst |INL| {medians[1]:.4f} LSB")
    seeds = [sample.seed for sample in samples]
    contiguous = seeds == list(range(seeds[0], seeds[0] + count))
    lines.append(f"seeds: {seeds[0]} to {seeds[-1]}" if contiguous else f"seeds: {' '.join(map(str, seeds))}")
    return lines


def plot(samples: list[Sample], path: Path) -> Path:
    """Histograms of the worst |DNL| and |INL| of every sample against their limits."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5))
    for axis, name, limit, title in ((axes[0], "dnl_max_lsb", 0.5, "worst |DNL| of a sample"),
                                     (axes[1], "inl_max_lsb", 1.0, "worst |INL| of a sample")):
        values = [sample.figures[name] for sample in samples]
        axis.hist(values, bins=30, color="tab:blue")
        axis.axvline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} LSB")
        axis.set_xlabel("LSB")
        axis.set_ylabel("samples")
        axis.set_title(f"{title}, {len(values)} samples")
        axis.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def view_flags(config: Path = CONFIG) -> list[str]:
    """--schematic while the dac10 cell has no layout, so that the same target runs on the extracted block later."""
    data = tomllib.loads(Path(config).read_text())
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == "dac10"]
    if len(cells) != 1:
        raise MonteCarloError(f"{config} has {len(cells)} [[cell]] entries named dac10, not one")
    return [] if cells[0].get("layout") else ["--schematic"]


def simulate(samples: int, config: Path = CONFIG) -> Path:
    """Run the bench's samples through signoff sim, echoing its lines, and return its run folder."""
    if shutil.which("signoff") is None:
        raise MonteCarloError("signoff is not on PATH")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", CORNER, "--samples", str(samples),
               *view_flags(config)]
    print("running " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    if process.wait() != 0:
        raise MonteCarloError(f"signoff sim exited with {process.returncode}")
    folders = [match.group(1) for match in map(FOLDER.search, lines) if match]
    if len(folders) != 1:
        raise MonteCarloError("signoff sim did not say where its runs are")
    return ROOT / folders[0] / BENCH


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.benches.montecarlo",
                                     description="Linearity yields of many Monte Carlo samples at tt")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--runs", type=Path, help="read the samples of an earlier run in this folder, without simulating")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise MonteCarloError(f"--samples takes 2 or more, got {args.samples}")

    runs = args.runs if args.runs else simulate(args.samples)
    samples = read_samples(runs, args.samples)
    print(f"read {len(samples)} samples from {runs}", flush=True)
    for line in summary(samples):
        print(line)
    print(f"wrote {plot(samples, args.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
