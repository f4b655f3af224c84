"""Current cell testbench"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from diomat import cli, files, spice
from diomat.design import sizes
from diomat.design.equations import r_cell_for_sfdr
from diomat.design.sizes import Device

# limit from equation (1) at 60 dB, N = 10 and 37.5 ohm
SFDR_DB = 60.0
BITS = 10
ZOUT_LIMIT = r_cell_for_sfdr(SFDR_DB, BITS, sizes.LOAD_OHM)

FREQUENCY = 1e3
VOUT = sizes.IOUT_FULL_SCALE
VOUT_LOW = 0.9
HEADROOM = sizes.VDD - VOUT
SATURATION_MARGIN = 0.2
REPLICA_UNITS = 4
MSB_UNITS = sizes.CELLS["msb"]
WORKERS = 2
SERVO_GAIN = 1000
CURRENT_SERVO_GAIN = 1e7
VBP_START = 1.4
TRACKING_PASSES = 3
LEAST_MARGIN_PCT = 20.0
LEAST_SPARE = 0.1
SATURATION_ALLOWANCE = 0.005

INNER = "m" + sizes.MODEL
ROLES = {"tail": "xt", "cascode": "xc", "switch": "xp", "off": "xn"}
QUANTITIES = ("vds", "vdsat", "gm", "gds", "gmbs", "gbd", "gbs", "id")
NAME = re.compile(r"^[a-z][a-z0-9]*$")
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$", re.I)


@dataclass(frozen=True)
class Candidate:
    """One cell's device sizes, given for one unit."""
    name: str
    tail: Device
    cascode: Device
    switch: Device
    units: int = MSB_UNITS

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ValueError(f"candidate name {self.name!r} must be lower-case letters and digits")
        if self.units < 1:
            raise ValueError(f"candidate {self.name} has {self.units} units")

    @classmethod
    def from_unit(cls, name: str, unit: sizes.UnitSizes = sizes.UNIT, units: int = MSB_UNITS):
        return cls(name, unit.tail, unit.cascode, unit.switch, units)

    def with_cascode_length(self, name: str, length: float) -> "Candidate":
        """Same cell with the cascode at another L and the same W/L."""
        width = round(self.cascode.width * length / self.cascode.length, 3)
        return replace(self, name=name, cascode=Device(width, length))

    def label(self) -> str:
        def size(device):
            return f"{device.width:g}/{device.length:g}"
        return f"tail {size(self.tail)}, cascode {size(self.cascode)}, switch {size(self.switch)}"


@dataclass(frozen=True)
class Operating:
    """Operating point of one device, magnitudes in V, A and S."""
    vsd: float
    vdsat: float
    gm: float
    gds: float
    gmbs: float
    gbd: float
    gbs: float
    current: float

    @property
    def margin(self) -> float:
        return self.vsd - self.vdsat


@dataclass(frozen=True)
class CellResult:
    candidate: Candidate
    corner: str
    zout: float
    zout_magnitude: float
    current: float
    current_low: float
    replica_vsd: float
    tail: Operating
    cascode: Operating
    switch: Operating
    off: Operating

    @property
    def margin_pct(self) -> float:
        return margin_pct(self.zout)

    @property
    def two_point(self) -> float:
        return two_point(self.current_low, self.current)

    @property
    def drops(self) -> dict[str, float]:
        """Least drop each device needs: tail and cascode VDSsat plus 0.2 V, switch its own VSD."""
        return {"tail": self.tail.vdsat + SATURATION_MARGIN,
                "cascode": self.cascode.vdsat + SATURATION_MARGIN,
                "switch": self.switch.vsd}

    @property
    def spare(self) -> float:
        return HEADROOM - sum(self.drops.values())

    @property
    def saturated(self) -> bool:
        return all(device.margin > 0 for device in (self.tail, self.cascode, self.switch))


@dataclass(frozen=True)
class HandEstimate:
    cascode_only: float
    full: float


def margin_pct(figure: float, limit: float = ZOUT_LIMIT) -> float:
    return (figure / limit - 1) * 100


def worst_corner(values: dict[str, float]) -> tuple[str, float]:
    if not values:
        raise ValueError("no corners to compare")
    name = min(values, key=values.get)
    return name, values[name]


def two_point(current_low: float, current_high: float, step: float = round(VOUT - VOUT_LOW, 6)) -> float:
    delta = current_low - current_high
    if delta <= 0:
        raise spice.SpiceError(f"output current did not fall from {VOUT_LOW} V to {VOUT} V "
                               f"({current_low:.9e} A to {current_high:.9e} A)")
    return step / delta


def hand_estimate(result: CellResult) -> HandEstimate:
    tail, cascode, switch, off = result.tail, result.cascode, result.switch, result.off

    # classic cascode product
    cascode_only = (cascode.gm + cascode.gmbs) / (cascode.gds * tail.gds)

    # walk up the stack, junctions and the off switch included
    tail_node = 1 / (tail.gds + tail.gbd + cascode.gbs)
    cascode_out = 1 / cascode.gds + tail_node + (cascode.gm + cascode.gmbs) / cascode.gds * tail_node
    common = 1 / (1 / cascode_out + cascode.gbd + switch.gbs + off.gbs + off.gm + off.gmbs + off.gds)
    switch_out = 1 / switch.gds + common + (switch.gm + switch.gmbs) / switch.gds * common
    full = 1 / (1 / switch_out + switch.gbd)
    return HandEstimate(cascode_only, full)


def _device(instance: str, drain: str, gate: str, source: str, device: Device,
            multiplier: int) -> str:
    return (f"{instance} {drain} {gate} {source} vdd {sizes.MODEL} "
            f"w={device.width:g} l={device.length:g} m={multiplier}")


def _bias(candidate: Candidate, start: str) -> list[str]:
    """Ideal VBP and VBC for the testbench, from a four-unit replica of the cell's stack.

    start is the first replica tail drain voltage, a number or a deck expression.
    """
    k = candidate.name
    tail, cascode, switch = candidate.tail, candidate.cascode, candidate.switch

    # servo VBP so the replica stack carries four units at the cell's own tail VSD, because a
    # diode replica sits at a full VSG and leaves the cell about 3 % short of its current
    lines = [f"bvbp_{k} vbp_{k} 0 v = {VBP_START:g} + {CURRENT_SERVO_GAIN:g} * "
             f"(i(vrs_{k}) - {REPLICA_UNITS * sizes.UNIT_CURRENT:.6e})"]

    # add the VBC servo on a replica of the whole stack
    lines += [f"vtgt_{k} tgt_{k} 0 {start}",
              f"evbc_{k} vbc_{k} 0 tgt_{k} rt_{k} {SERVO_GAIN}",
              _device(f"xrt_{k}", f"rt_{k}", f"vbp_{k}", "vdd", tail, REPLICA_UNITS),
              _device(f"xrc_{k}", f"rc_{k}", f"vbc_{k}", f"rt_{k}", cascode, REPLICA_UNITS),
              _device(f"xrs_{k}", f"rs_{k}", "0", f"rc_{k}", switch, REPLICA_UNITS),
              f"vrs_{k} rs_{k} 0 {VOUT:g}"]
    return lines


def _servo_passes(candidates: list[Candidate]) -> list[str]:
    """Move each replica tail to its own VDSsat plus the margin, one op a pass."""
    lines = []
    for _ in range(TRACKING_PASSES - 1):
        for candidate in candidates:
            k = candidate.name
            lines += [f"let vdsat_rt_{k} = abs(@m.xrt_{k}.{INNER}[vdsat])",
                      f"alter vtgt_{k} dc = v(vdd) - vdsat_rt_{k} - {SATURATION_MARGIN:g}"]
        lines.append("op")
    return lines


def _circuit(candidate: Candidate, vdd: float, target: float) -> list[str]:
    k = candidate.name
    tail, cascode, switch = candidate.tail, candidate.cascode, candidate.switch
    lines = [f"* candidate {k}: {candidate.label()}, {candidate.units} units"]
    lines += _bias(candidate, f"{vdd - target:.6f}")

    # add the cell with its outputs held
    n = candidate.units
    lines += [_device(f"xt_{k}", f"td_{k}", f"vbp_{k}", "vdd", tail, n),
              _device(f"xc_{k}", f"cd_{k}", f"vbc_{k}", f"td_{k}", cascode, n),
              _device(f"xp_{k}", f"ioutp_{k}", "0", f"cd_{k}", switch, n),
              _device(f"xn_{k}", f"ioutn_{k}", "vdd", f"cd_{k}", switch, n),
              f"vp_{k} ioutp_{k} 0 dc {VOUT:g} ac 1",
              f"vn_{k} ioutn_{k} 0 dc {VOUT:g}"]
    return lines


def operating_names(candidate: Candidate) -> list[str]:
    k = candidate.name
    names = [f"{role}_{quantity}_{k}" for role in ROLES for quantity in QUANTITIES]
    return names + [f"replica_vsd_{k}", f"ihigh_{k}"]


def figure_names(candidate: Candidate) -> list[str]:
    k = candidate.name
    return operating_names(candidate) + [f"ilow_{k}", f"zout_{k}", f"zmag_{k}"]


def _control(candidates: list[Candidate], target: float | None) -> list[str]:
    lines = [".control", "set numdgt=12", "op"]

    # servo each replica tail to its own VDSsat plus the margin
    if target is None:
        lines += _servo_passes(candidates)

    # print the operating point at full scale
    for candidate in candidates:
        k = candidate.name
        for role, instance in ROLES.items():
            for quantity in QUANTITIES:
                lines.append(f"let {role}_{quantity}_{k} = abs(@m.{instance}_{k}.{INNER}[{quantity}])")
        lines += [f"let replica_vsd_{k} = v(vdd) - v(rt_{k})", f"let ihigh_{k} = i(vp_{k})"]
    lines += [f"print {name}" for candidate in candidates for name in operating_names(candidate)]

    # step the outputs down for the two-point check
    lines += [f"alter vp_{candidate.name} dc = {VOUT_LOW:g}" for candidate in candidates]
    lines.append("op")
    for candidate in candidates:
        k = candidate.name
        lines += [f"let ilow_{k} = i(vp_{k})", f"print ilow_{k}", f"alter vp_{k} dc = {VOUT:g}"]

    # read the admittance at 1 kHz
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for candidate in candidates:
        k = candidate.name
        lines += [f"let zout_{k} = 1 / real(-i(vp_{k}))", f"let zmag_{k} = 1 / abs(i(vp_{k}))",
                  f"print zout_{k}", f"print zmag_{k}"]
    return lines + [".endc"]


def cell_deck(corner: spice.Corner, candidates: list[Candidate], target: float | None = None) -> str:
    """Deck for one corner holding every candidate as its own circuit.

    With target None the VBC servo holds each replica tail at its VDSsat plus 0.2 V,
    otherwise at a fixed VSD of target volts.
    """
    if not candidates:
        raise ValueError("no candidates")
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise ValueError(f"candidate names repeat: {names}")

    lines = [f"* dac10 current cell, {len(candidates)} candidates, corner {corner.name}",
             spice.header(corner.process, corner.temp).rstrip()]

    # tighten the solver, because the two-point step is a few nA on 0.8 mA
    lines.append(".options reltol=1e-6 abstol=1e-15 vntol=1e-9")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")

    start = 1.0 if target is None else target
    for candidate in candidates:
        lines += _circuit(candidate, corner.vdd, start)
    lines += _control(candidates, target)
    return "\n".join(lines + [".end", ""])


BENCH = spice.ROOT / "benches" / "unit_zout.sp"
BENCH_COMMAND = "make bench"


def unit_bench(unit: sizes.UnitSizes = sizes.UNIT) -> str:
    """Sign-off deck of the extracted unit_cell_msb, biased as the sizing decks are."""
    chosen = Candidate.from_unit("unit", unit)
    lines = [f"* unit_cell_msb impedance at 1 kHz with IOUTP at {VOUT:g} V, generated by "
             f"diomat/benches/unit_cell_bench.py ({BENCH_COMMAND})",
             "vdd vdd 0 {vdd}"]
    lines += _bias(chosen, f"{{vdd - {VOUT:g}}}")

    # steer the cell to IOUTP and hold both outputs
    lines += ["xdut vdd vbp_unit vbc_unit 0 vdd ioutp ioutn unit_cell_msb",
              f"vp ioutp 0 dc {VOUT:g} ac 1",
              f"vn ioutn 0 dc {VOUT:g}",
              ".control", "set numdgt=8", "op"]
    lines += _servo_passes([chosen])

    # print the operating point, then 1/Re(Y)
    lines += ["let iout_ua = i(vp) * 1e6",
              "let replica_ua = i(vrs_unit) * 1e6",
              "let tail_vsd = v(vdd) - v(xdut.tail)",
              "let cascode_vsd = v(xdut.tail) - v(xdut.casc)",
              "let switch_vsd = v(xdut.casc) - v(ioutp)",
              f"let replica_vdsat = abs(@m.xrt_unit.{INNER}[vdsat])",
              "print iout_ua replica_ua tail_vsd cascode_vsd switch_vsd replica_vdsat",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let zout_ohm = 1 / real(-i(vp))",
              "print zout_ohm",
              ".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text: str, candidates: list[Candidate], corner: str) -> dict[str, CellResult]:
    """Read every candidate's figures from an ngspice log, or raise SpiceError."""
    printed: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))

    def value(name: str) -> float:
        found = printed.get(name)
        if not found:
            raise spice.SpiceError(f"{corner}: figure {name} was not printed")
        if len(found) > 1:
            raise spice.SpiceError(f"{corner}: figure {name} was printed {len(found)} times")
        try:
            number = float(found[0])
        except ValueError:
            raise spice.SpiceError(f"{corner}: figure {name} reads {found[0]!r}") from None
        if not math.isfinite(number):
            raise spice.SpiceError(f"{corner}: figure {name} is {number}")
        return number

    results = {}
    for candidate in candidates:
        k = candidate.name
        devices = {role: Operating(*(value(f"{role}_{quantity}_{k}") for quantity in QUANTITIES))
                   for role in ROLES}
        results[k] = CellResult(candidate, corner,
                                zout=value(f"zout_{k}"), zout_magnitude=value(f"zmag_{k}"),
                                current=value(f"ihigh_{k}"), current_low=value(f"ilow_{k}"),
                                replica_vsd=value(f"replica_vsd_{k}"), **devices)
    return results


def run_corner(corner: spice.Corner, candidates: list[Candidate], folder: Path,
               target: float | None = None) -> dict[str, CellResult]:
    folder = Path(folder)

    # The runner's own reader raises ValueError on a figure such as 1.2.3, so it is turned into
    # the same error as every other bad figure.
    try:
        spice.run(cell_deck(corner, candidates, target), folder, "cell")
    except ValueError as error:
        raise spice.SpiceError(f"{corner.name}: unreadable figure in {folder}: {error}") from error
    return parse_log((folder / "cell.out").read_text(), candidates, corner.name)


def run_corners(candidates: list[Candidate], folder: Path, corners: list[spice.Corner] | None = None,
                workers: int = WORKERS, target: float | None = None,
                progress=print) -> dict[str, dict[str, CellResult]]:
    """Run every corner, one ngspice process each, and return results by corner and candidate."""
    corners = spice.corners() if corners is None else corners
    folder = Path(folder)

    def one(corner):
        began = time.monotonic()
        results = run_corner(corner, candidates, folder / corner.name, target)
        progress(f"corner {corner.name} done in {time.monotonic() - began:.1f} s")
        return corner.name, results

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corners))


def cell_impedance(corner: spice.Corner, candidate: Candidate, folder: Path,
                   target: float | None = None) -> float:
    return run_corner(corner, [candidate], folder, target)[candidate.name].zout


def by_candidate(results: dict[str, dict[str, CellResult]], name: str) -> dict[str, CellResult]:
    return {corner: cells[name] for corner, cells in results.items()}


def margins(results: dict[str, dict[str, CellResult]], name: str) -> dict[str, float]:
    """Impedance margin in % at each corner for one candidate."""
    return {corner: cell.margin_pct for corner, cell in by_candidate(results, name).items()}


def acceptable(cells: dict[str, CellResult], least_margin_pct: float = LEAST_MARGIN_PCT,
               least_spare: float = LEAST_SPARE) -> bool:
    for cell in cells.values():
        if cell.margin_pct < least_margin_pct or not cell.saturated or cell.spare < least_spare:
            return False

        # The servo sets the terminal VSD, while the model's VSD leaves out a few mV of source and
        # drain resistance, so the 0.2 V is checked with a small allowance.
        if min(cell.tail.margin, cell.cascode.margin) < SATURATION_MARGIN - SATURATION_ALLOWANCE:
            return False
    return True


def area(candidate: Candidate) -> float:
    """Gate area of one unit in um2."""
    return sum(device.width * device.length
               for device in (candidate.tail, candidate.cascode, candidate.switch))


def choose(results: dict[str, dict[str, CellResult]], candidates: list[Candidate],
           least_margin_pct: float = LEAST_MARGIN_PCT, least_spare: float = LEAST_SPARE) -> Candidate | None:
    """Smallest unit among the candidates that pass at every corner."""
    fit = [candidate for candidate in candidates
           if acceptable(by_candidate(results, candidate.name), least_margin_pct, least_spare)]
    return min(fit, key=area) if fit else None


def impedance_table(cells: dict[str, CellResult]) -> str:
    rows = [f"{'corner':<9} {'1/Re(Y) MOhm':>13} {'1/|Y| MOhm':>11} {'margin %':>9} "
            f"{'two-point MOhm':>15}"]
    for corner, cell in cells.items():
        rows.append(f"{corner:<9} {cell.zout / 1e6:>13.2f} {cell.zout_magnitude / 1e6:>11.2f} "
                    f"{cell.margin_pct:>+9.1f} {cell.two_point / 1e6:>15.2f}")
    name, worst = worst_corner({corner: cell.zout for corner, cell in cells.items()})
    rows.append(f"worst {name} at {worst / 1e6:.2f} MOhm, {margin_pct(worst):+.1f} % "
                f"against {ZOUT_LIMIT / 1e6:.2f} MOhm")
    return "\n".join(rows)


def headroom_table(cells: dict[str, CellResult]) -> str:
    rows = [f"{'corner':<9} {'tail VSD':>8} {'VDSsat':>7} {'margin':>7} {'casc VSD':>8} {'VDSsat':>7} "
            f"{'margin':>7} {'sw VSD':>7} {'VDSsat':>7} {'margin':>7} {'need':>6} {'spare':>6}"]
    for corner, cell in cells.items():
        columns = []
        for device in (cell.tail, cell.cascode, cell.switch):
            columns += [f"{device.vsd:.3f}", f"{device.vdsat:.3f}", f"{device.margin:+.3f}"]
        need = sum(cell.drops.values())
        rows.append(f"{corner:<9} {columns[0]:>8} {columns[1]:>7} {columns[2]:>7} {columns[3]:>8} "
                    f"{columns[4]:>7} {columns[5]:>7} {columns[6]:>7} {columns[7]:>7} {columns[8]:>7} "
                    f"{need:>6.3f} {cell.spare:>+6.3f}")
    rows.append(f"need is tail and cascode VDSsat plus {SATURATION_MARGIN:g} V and the switch VSD, "
                f"against {HEADROOM:.1f} V")
    return "\n".join(rows)


def summary_table(results: dict[str, dict[str, CellResult]], candidates: list[Candidate]) -> str:
    rows = [f"{'candidate':<12} {'area um2':>8} {'worst corner':>12} {'margin %':>9} {'tail V':>7} "
            f"{'casc V':>7} {'sw V':>6} {'spare V':>8}  pass"]
    for candidate in candidates:
        cells = by_candidate(results, candidate.name)
        corner, worst = worst_corner({name: cell.zout for name, cell in cells.items()})
        tail = min(cell.tail.margin for cell in cells.values())
        cascode = min(cell.cascode.margin for cell in cells.values())
        switch = min(cell.switch.margin for cell in cells.values())
        spare = min(cell.spare for cell in cells.values())
        verdict = "yes" if acceptable(cells) else "no"
        rows.append(f"{candidate.name:<12} {area(candidate):>8.2f} {corner:>12} {margin_pct(worst):>+9.1f} "
                    f"{tail:>+7.3f} {cascode:>+7.3f} {switch:>+6.3f} {spare:>+8.3f}  {verdict}")
    rows.append(f"pass needs {LEAST_MARGIN_PCT:g} % over {ZOUT_LIMIT / 1e6:.1f} MOhm, every device "
                f"saturated and {LEAST_SPARE:g} V spare at every corner (device margins are the least "
                f"over the corners)")
    return "\n".join(rows)


def minimum_length_table(results: dict[str, dict[str, CellResult]],
                         short: list[tuple[str, Candidate]]) -> str:
    corners = list(results)
    heading = f"cascode L {MINIMUM_LENGTH:g} um of"
    width = max(len(heading), *(len(label) for label, _ in short))
    rows = [f"{heading:<{width}} " + " ".join(f"{corner:>16}" for corner in corners) + "  caught at"]
    for label, cell in short:
        cells = by_candidate(results, cell.name)
        columns = [f"{cells[corner].zout / 1e6:6.2f} ({cells[corner].margin_pct:+6.1f} %)"
                   for corner in corners]
        caught = [corner for corner in corners if cells[corner].zout < ZOUT_LIMIT]
        rows.append(f"{label:<{width}} " + " ".join(f"{column:>16}" for column in columns)
                    + "  " + (", ".join(caught) if caught else "no corner"))
    rows.append("figures are 1/Re(Y) in MOhm with the margin against the limit")
    return "\n".join(rows)


def estimate_table(cell: CellResult) -> str:
    estimate = hand_estimate(cell)
    rows = [f"tail     gds {cell.tail.gds:.4e} S",
            f"cascode  gm {cell.cascode.gm:.4e} S, gmbs {cell.cascode.gmbs:.4e} S, "
            f"gds {cell.cascode.gds:.4e} S",
            f"switch   gm {cell.switch.gm:.4e} S, gmbs {cell.switch.gmbs:.4e} S, gds {cell.switch.gds:.4e} S",
            f"(gm_c + gmb_c) ro_c ro_t        {estimate.cascode_only / 1e6:10.2f} MOhm",
            f"full stack with switch          {estimate.full / 1e6:10.2f} MOhm",
            f"simulated 1/Re(Y)               {cell.zout / 1e6:10.2f} MOhm "
            f"(full estimate {estimate.full / cell.zout:.3f} of it)",
            f"two-point {VOUT_LOW:g} V to {VOUT:g} V          {cell.two_point / 1e6:10.2f} MOhm "
            f"({cell.two_point / cell.zout:.3f} of 1/Re(Y))"]
    return "\n".join(rows)


# candidates around the starting sizes, tail W/L held
START = Candidate("start", tail=Device(3.75, 2.0), cascode=Device(20.0, 2.0), switch=Device(5.0, 0.5))
CANDIDATES = [
    START,
    replace(START, name="wideswitch", switch=Device(10.0, 0.5)),
    replace(START, name="longcascode", cascode=Device(30.0, 3.0)),
    replace(START, name="longtail", tail=Device(4.5, 2.4)),
    replace(START, name="widelong", cascode=Device(30.0, 3.0), switch=Device(10.0, 0.5)),
]
MINIMUM_LENGTH = 0.5


def shortened(candidates: list[Candidate], length: float = MINIMUM_LENGTH) -> list[tuple[str, Candidate]]:
    """Each distinct cell with its cascode cut to length, labelled by the candidates it comes from."""
    cells: dict[tuple, tuple[list[str], Candidate]] = {}
    for candidate in candidates:
        short = candidate.with_cascode_length(f"{candidate.name}short", length)
        key = (short.tail, short.cascode, short.switch, short.units)
        cells.setdefault(key, ([], short))[0].append(candidate.name)
    return [(", ".join(names), short) for names, short in cells.values()]


def sweep(folder: Path, workers: int = WORKERS, target: float | None = None) -> Candidate | None:
    """Run every candidate and its cut-cascode copy at every corner, print the tables, return the pick."""
    short = shortened(CANDIDATES)
    candidates = CANDIDATES + [cell for _, cell in short]

    # run every corner
    shown = folder.relative_to(spice.ROOT) if folder.is_relative_to(spice.ROOT) else folder
    print(f"running {len(candidates)} cells at every corner in {shown}", flush=True)
    began = time.monotonic()
    results = run_corners(candidates, folder, workers=workers, target=target,
                          progress=lambda line: print(line, file=sys.stderr, flush=True))
    print(f"all corners done in {time.monotonic() - began:.1f} s", file=sys.stderr)
    print()

    # print each candidate
    for candidate in CANDIDATES:
        cells = by_candidate(results, candidate.name)
        print(f"== {candidate.name}: {candidate.label()}, {candidate.units} units")
        print(impedance_table(cells))
        print(headroom_table(cells))
        print()

    # pick the smallest passing unit
    print("== candidates")
    print(summary_table(results, CANDIDATES))
    chosen = choose(results, CANDIDATES)
    if chosen is None:
        print("no candidate passes")
    else:
        print(f"chosen: {chosen.name} ({chosen.label()})")

    # compare the hand estimate and the two-point figure at tt
    for candidate in dict.fromkeys([START, chosen or START]):
        print(f"\n== hand estimate at tt, {candidate.name}")
        print(estimate_table(results["tt"][candidate.name]))

    # report the minimum-length cascode
    print()
    print(minimum_length_table(results, short))
    return chosen


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.benches.unit_cell_bench",
                                     description="MSB cell impedance and headroom at every corner")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "unit_cell_bench",
                        help="run folder, one subfolder a corner (default build/unit_cell_bench)")
    parser.add_argument("--target", type=float,
                        help="fixed replica tail VSD in V instead of VDSsat plus 0.2 V")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2),
                        help="ngspice processes at a time")
    parser.add_argument("--bench", type=Path, help="only write the sign-off deck of unit_cell_msb here")
    options = parser.parse_args(argv)
    if options.bench:
        files.write_text(options.bench, unit_bench())
        print(f"wrote {options.bench}")
        return 0
    spice.require()
    chosen = sweep(options.folder, options.workers, options.target)
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(cli.run(main))
