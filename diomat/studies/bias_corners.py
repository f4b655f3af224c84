"""Bias sizing at every corner"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from diomat import cli, files, spice
from diomat.design import bias, conditions, segmentation, sizes
from diomat.design.bias import BIAS, BiasSizes

MARGIN = 0.2
PROBE_VSD = 0.01
WORKERS = 2
TRIODE_FINGERS = (4, 5, 6, 7, 8)
DROP_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0)
IDEAL_FULL_SCALE = conditions.IDEAL_FULL_SCALE_CURRENT
INNER = {"p": "m" + bias.PFET, "n": "m" + bias.NFET}
KEYS = ("tail_vsd", "tail_vdsat", "cascode_vsd", "cascode_vdsat", "switch_vsd", "switch_vdsat",
        "vbp", "vbc", "iout", "ivbc", "ireplica")
NAME = re.compile(r"^[a-z][a-z0-9]*$")


@dataclass(frozen=True)
class Candidate:
    name: str
    sizes: BiasSizes

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ValueError(f"candidate name {self.name!r} must be lower-case letters and digits")

    def label(self) -> str:
        return (f"triode {self.sizes.triode_fingers} x {self.sizes.triode_finger:g}/{sizes.UNIT.tail.length:g}, "
                f"drop resistor L {self.sizes.drop_resistor_length:g} um")


@dataclass(frozen=True)
class Point:
    """Operating point of the lumped array under one candidate bias, at one corner."""
    tail_vsd: float
    tail_vdsat: float
    cascode_vsd: float
    cascode_vdsat: float
    switch_vsd: float
    switch_vdsat: float
    vbp: float
    vbc: float
    iout: float
    ivbc: float
    ireplica: float

    @property
    def tail_margin(self) -> float:
        return self.tail_vsd - self.tail_vdsat

    @property
    def cascode_margin(self) -> float:
        return self.cascode_vsd - self.cascode_vdsat

    @property
    def switch_margin(self) -> float:
        return self.switch_vsd - self.switch_vdsat

    @property
    def gain_error_pct(self) -> float:
        return (self.iout / IDEAL_FULL_SCALE - 1) * 100


def candidates() -> list[Candidate]:
    found = []
    for fingers in TRIODE_FINGERS:
        for length in DROP_LENGTHS:
            name = f"t{fingers}r{round(length * 10)}"
            found.append(Candidate(name, replace(BIAS, triode_fingers=fingers, drop_resistor_length=length)))
    return found


def _lumped_array(k: str) -> list[str]:
    """All 1023 units steered to IOUTP into the load, the cascodes and switches in the array's wide fingers."""
    unit = sizes.UNIT
    units = 1023
    cascode = segmentation.fingers(segmentation.MAX_FINGER)
    cascodes = round(units * unit.cascode.width / cascode.width)
    switches = round(units * unit.switch.width / cascode.width)
    return [f"xt_{k} tail_{k} vbp_{k} vdd vdd {bias.PFET} w={unit.tail.width:g} l={unit.tail.length:g} m={units}",
            f"xc_{k} casc_{k} vbc_{k} tail_{k} vdd {bias.PFET} w={cascode.width:g} "
            f"l={unit.cascode.length:g} m={cascodes}",
            f"xs_{k} out_{k} 0 casc_{k} vdd {bias.PFET} w={cascode.width:g} l={unit.switch.length:g} m={switches}",
            f"vo_{k} out_{k} load_{k} 0",
            f"rl_{k} load_{k} 0 {sizes.LOAD_OHM:g}"]


def deck(corner: spice.Corner, chosen: list[Candidate]) -> str:
    if not chosen:
        raise ValueError("no candidates")
    lines = [f"* dac10 bias candidates at corner {corner.name}", spice.corner_header(corner).rstrip(),
             f"vdd vdd 0 {corner.vdd:g}"]

    # add each candidate bias with its own lumped array
    for candidate in chosen:
        k = candidate.name
        body = bias.subcircuit(candidate.sizes).replace(f".subckt {bias.NAME} ", f".subckt {bias.NAME}_{k} ")
        lines += body.rstrip().splitlines()
        lines += [f"ir_{k} vdd iref_{k} {conditions.REFERENCE_CURRENT:.6e}",
                  f"xb_{k} vdd 0 iref_{k} vbp_{k} vbc_{k} {bias.NAME}_{k}"]
        lines += _lumped_array(k)

    # print each candidate's operating point
    lines += [".control", "set numdgt=8", "op"]
    for candidate in chosen:
        k = candidate.name
        inner = INNER["p"]
        lines += [f"let tail_vsd_{k} = v(vdd) - v(tail_{k})",
                  f"let tail_vdsat_{k} = abs(@m.xt_{k}.{inner}[vdsat])",
                  f"let cascode_vsd_{k} = v(tail_{k}) - v(casc_{k})",
                  f"let cascode_vdsat_{k} = abs(@m.xc_{k}.{inner}[vdsat])",
                  f"let switch_vsd_{k} = v(casc_{k}) - v(out_{k})",
                  f"let switch_vdsat_{k} = abs(@m.xs_{k}.{inner}[vdsat])",
                  f"let vbp_{k} = v(vbp_{k})",
                  f"let vbc_{k} = v(vbc_{k})",
                  f"let iout_{k} = i(vo_{k})",
                  f"let ivbc_{k} = abs(@m.xb_{k}.xmtr.{inner}[id])",
                  f"let ireplica_{k} = abs(@m.xb_{k}.xmrt.{inner}[id])"]
        lines += [f"print {key}_{k}" for key in KEYS]
    return "\n".join(lines + [".endc", ".end", ""])


def parse(figures: dict[str, float], chosen: list[Candidate], corner: str) -> dict[str, Point]:
    points = {}
    for candidate in chosen:
        values = []
        for key in KEYS:
            name = f"{key}_{candidate.name}"
            if name not in figures:
                raise spice.SpiceError(f"{corner}: figure {name} was not printed")
            if not math.isfinite(figures[name]):
                raise spice.SpiceError(f"{corner}: figure {name} is {figures[name]}")
            values.append(figures[name])
        points[candidate.name] = Point(*values)
    return points


def run_corners(chosen: list[Candidate], folder: Path, workers: int = WORKERS,
                corners: list[spice.Corner] | None = None) -> dict[str, dict[str, Point]]:
    corners = spice.corners() if corners is None else corners

    def one(corner):
        began = time.monotonic()
        figures = spice.run(deck(corner, chosen), Path(folder) / corner.name, "bias")
        print(f"corner {corner.name} done in {time.monotonic() - began:.1f} s", file=sys.stderr, flush=True)
        return corner.name, parse(figures, chosen, corner.name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corners))


def least(points: dict[str, Point]) -> tuple[float, float]:
    """Least tail and cascode margins over the corners."""
    if not points:
        raise ValueError("no corners to compare")
    return (min(point.tail_margin for point in points.values()),
            min(point.cascode_margin for point in points.values()))


def choose(results: dict[str, dict[str, Point]], chosen: list[Candidate]) -> Candidate | None:
    """The candidate whose smaller least margin is largest, among those that hold both margins."""
    scored = []
    for candidate in chosen:
        tail, cascode = least({corner: points[candidate.name] for corner, points in results.items()})
        if tail >= MARGIN and cascode >= MARGIN:
            scored.append((min(tail, cascode), candidate))
    if not scored:
        return None
    return max(scored, key=lambda item: item[0])[1]


def summary_table(results: dict[str, dict[str, Point]], chosen: list[Candidate]) -> str:
    rows = [f"{'candidate':<9} {'triode':>6} {'R L um':>6} {'tail V':>7} {'casc V':>7}  pass"]
    for candidate in chosen:
        tail, cascode = least({corner: points[candidate.name] for corner, points in results.items()})
        verdict = "yes" if tail >= MARGIN and cascode >= MARGIN else "no"
        rows.append(f"{candidate.name:<9} {candidate.sizes.triode_fingers:>6d} "
                    f"{candidate.sizes.drop_resistor_length:>6g} {tail:>+7.3f} {cascode:>+7.3f}  {verdict}")
    rows.append(f"margins are VSD minus VDSsat, the least over the corners; pass needs {MARGIN:g} V on both")
    return "\n".join(rows)


def window_table(points: dict[str, Point]) -> str:
    rows = [f"{'corner':<8} {'VBP':>6} {'VBC':>6} {'tail VSD':>8} {'VDSsat':>6} {'margin':>7} {'casc VSD':>8} "
            f"{'VDSsat':>6} {'margin':>7} {'switch':>7} {'below':>6} {'above':>6} {'gain %':>7}"]
    for corner, point in points.items():
        rows.append(f"{corner:<8} {point.vbp:>6.3f} {point.vbc:>6.3f} {point.tail_vsd:>8.3f} "
                    f"{point.tail_vdsat:>6.3f} {point.tail_margin:>+7.3f} {point.cascode_vsd:>8.3f} "
                    f"{point.cascode_vdsat:>6.3f} {point.cascode_margin:>+7.3f} {point.switch_margin:>+7.3f} "
                    f"{point.tail_margin - MARGIN:>6.3f} {point.cascode_margin - MARGIN:>6.3f} "
                    f"{point.gain_error_pct:>+7.3f}")
    rows.append(f"below and above are how far the tail VSD may fall or rise before the tail or the cascode "
                f"keeps less than {MARGIN:g} V")
    return "\n".join(rows)


# Each node's gate load: the lumped array's devices and the bias parts on that node
VBP_LOADS = {"array tails": "xt", "replica tails": "xb.xmrt", "VBP capacitor": "xb.xmcp"}
VBC_LOADS = {"array cascodes": "xc", "replica cascode": "xb.xmrc", "triode copy": "xb.xmtr",
             "diode cascode": "xb.xmdc", "VBC capacitor": "xb.xmcc"}
SHEET_OHM = 325.0          # res_high_po body at 30 C
HEAD_OHM = 345.8312        # res_high_po contact head, for a square of the head's width
LENGTH_GROWTH = 0.247
HEAD_WIDTH_GROWTH = 0.1558


def check_deck(corner: spice.Corner, chosen: BiasSizes = BIAS) -> str:
    """The chosen bias at one corner with its gate capacitances and a probe of the triode copy.

    The probe is the triode device again, with its source and gate held at the bias's values
    and 10 mV across it, which gives its channel conductance near zero VSD.
    """
    triode = next(part for part in bias.parts(chosen) if part.name == "MTR")
    inner = INNER["p"]
    lines = [f"* dac10 bias gate loads and triode check at corner {corner.name}",
             spice.corner_header(corner).rstrip(),
             f"vdd vdd 0 {corner.vdd:g}"]
    lines += bias.subcircuit(chosen).rstrip().splitlines()
    lines += [f"ir vdd iref {conditions.REFERENCE_CURRENT:.6e}", f"xb vdd 0 iref vbp vbc {bias.NAME}"]
    lines += [line.replace("_k", "") for line in _lumped_array("k")]
    lines += ["vps ps 0 3", "vpg pg 0 1", "vpd pd 0 2.99",
              f"xprobe pd pg ps vdd {bias.PFET} w={triode.width:g} l={triode.length:g} m={triode.fingers}",
              ".control", "set numdgt=8", "op",
              "let triode_vsg = v(xb.p) - v(vbc)",
              "let triode_vsd = v(xb.p) - v(xb.x)",
              f"let triode_vth = abs(@m.xb.xmtr.{inner}[vth])",
              f"let triode_id = abs(@m.xb.xmtr.{inner}[id])",
              "let resistor_drop = v(vdd) - v(xb.p)",
              "let tail_vsd = v(vdd) - v(tail)",
              "print triode_vsg triode_vsd triode_vth triode_id resistor_drop tail_vsd"]
    for group in (VBP_LOADS, VBC_LOADS):
        for device in group.values():
            lines.append(f"let cgg_{device.replace('xb.', '')} = abs(@m.{device}.{inner}[cgg])")
            lines.append(f"print cgg_{device.replace('xb.', '')}")

    # hold the probe at the triode's VSG with 10 mV across it, in a second operating point
    lines += ["alter vps dc = v(xb.p)",
              "alter vpg dc = v(vbc)",
              f"alter vpd dc = v(xb.p) - {PROBE_VSD:g}",
              "op",
              f"let probe_id = abs(@m.xprobe.{inner}[id])",
              "print probe_id"]
    return "\n".join(lines + [".endc", ".end", ""])


def resistor_ohm(width: float, length: float) -> float:
    """res_high_po from its sheet and head resistance, before its temperature coefficient."""
    return SHEET_OHM * (length + LENGTH_GROWTH) / width + HEAD_OHM / (width + HEAD_WIDTH_GROWTH)


def triode_drop(current: float, vsg: float, vth: float, conductance: float) -> float:
    """VSD of a device in triode carrying current, from I = beta ((VSG - VT) VSD - VSD^2 / 2).

    conductance is the channel conductance measured at PROBE_VSD, beta (VSG - VT - PROBE_VSD / 2).
    """
    overdrive = vsg - vth
    if overdrive <= PROBE_VSD / 2:
        raise ValueError(f"the triode device is off (VSG {vsg:.3f} V, VT {vth:.3f} V)")
    beta = conductance / (overdrive - PROBE_VSD / 2)
    root = overdrive ** 2 - 2 * current / beta
    if root < 0:
        raise ValueError(f"{current * 1e6:.1f} uA does not fit in triode at an overdrive of {overdrive:.3f} V")
    return overdrive - math.sqrt(root)


def check_report(figures: dict[str, float], chosen: BiasSizes = BIAS) -> str:
    def figure(name):
        if name not in figures:
            raise spice.SpiceError(f"figure {name} was not printed")
        return figures[name]

    rows = []

    # add up the gate loads
    for title, group in (("VBP", VBP_LOADS), ("VBC", VBC_LOADS)):
        total = 0.0
        for label, device in group.items():
            value = figure(f"cgg_{device.replace('xb.', '')}")
            total += value
            rows.append(f"{title} load, {label:<16} {value * 1e12:8.2f} pF")
        rows.append(f"{title} load, total            {total * 1e12:8.2f} pF")

    # compare the branch drop with the hand calculation
    current = figure("triode_id")
    drop = figure("resistor_drop")
    drop_resistor = next(part for part in bias.parts(chosen) if part.name == "RD")
    resistor = resistor_ohm(drop_resistor.width, drop_resistor.length)
    conductance = figure("probe_id") / PROBE_VSD
    hand = triode_drop(current, figure("triode_vsg"), figure("triode_vth"), conductance)
    rows += [f"VBC branch current {current * 1e6:.2f} uA",
             f"resistor drop: simulated {drop:.4f} V, hand {current * resistor:.4f} V "
             f"({resistor:.1f} ohm from the sheet and head resistance)",
             f"triode drop: simulated {figure('triode_vsd'):.4f} V, hand {hand:.4f} V "
             f"(VSG {figure('triode_vsg'):.3f} V, VT {figure('triode_vth'):.3f} V, "
             f"{conductance * 1e3:.3f} mS at {PROBE_VSD * 1e3:g} mV)",
             f"tail VSD: simulated {figure('tail_vsd'):.4f} V, resistor and triode in closed form "
             f"{current * resistor + hand:.4f} V"]
    return "\n".join(rows)


def report(folder: Path, workers: int = WORKERS) -> int:
    chosen = candidates()
    print(f"Generated by {files.run_name('python3 -m diomat.studies.bias_corners')}")
    print(f"running {len(chosen)} bias candidates at every corner", flush=True)
    began = time.monotonic()
    results = run_corners(chosen, folder, workers)
    print(f"all corners done in {time.monotonic() - began:.1f} s", file=sys.stderr)

    # pick the candidate with the widest window
    print("\n== candidates")
    print(summary_table(results, chosen))
    picked = choose(results, chosen)
    if picked is None:
        print("no candidate holds both margins at every corner")
        return 1
    print(f"chosen: {picked.name} ({picked.label()})")

    # print its window at every corner
    print(f"\n== window of {picked.name}")
    print(window_table({corner: points[picked.name] for corner, points in results.items()}))
    if (picked.sizes.triode_fingers, picked.sizes.drop_resistor_length) != \
            (BIAS.triode_fingers, BIAS.drop_resistor_length):
        print(f"the search picks {picked.label()}, but diomat/design/bias.py holds "
              f"{Candidate('bias', BIAS).label()}")
        return 1

    # print the gate loads and the hand check at tt
    print("\n== gate loads and the VBC branch in closed form at tt")
    tt = spice.corner("tt")
    figures = spice.run(check_deck(tt), Path(folder) / "check", "check")
    print(check_report(figures))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.studies.bias_corners",
                                     description="Size the VBC branch of the bias at every corner")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "bias_corners",
                        help="ngspice run folder (default build/bias_corners)")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--report", type=Path, help="also write the report here")
    options = parser.parse_args(argv)
    spice.require()
    if not options.report:
        return report(options.folder, options.workers)
    return files.write_report(options.report, lambda: report(options.folder, options.workers))


if __name__ == "__main__":
    sys.exit(cli.run(main))
