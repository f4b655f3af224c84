"""Current cell testbench tests"""

import math
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diomat import spice  # noqa: E402
from diomat.benches import unit_cell_bench
from diomat.benches.unit_cell_bench import Candidate, CellResult, Operating  # noqa: E402
from diomat.design.sizes import Device  # noqa: E402

TT = spice.Corner("tt", "tt", 3.3, 27.0)
WIDE = unit_cell_bench.CANDIDATES[1]
ELEMENT = re.compile(r"^x\w+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_g5v0d10v5\s")
RUNS: dict[str, CellResult] = {}


@pytest.fixture
def report(capsys):
    started = []

    def write(message: str) -> None:
        with capsys.disabled():
            print(f"{'' if started else chr(10)}  {message}", flush=True)
        started.append(message)
    return write


@pytest.fixture
def models(monkeypatch):
    def header(process, temp):
        return f".lib models {process}\n.temp {temp:g}\n"
    monkeypatch.setattr(unit_cell_bench.spice, "header", header)


def operating(scale: float = 1.0) -> Operating:
    return Operating(vsd=0.9, vdsat=0.7, gm=4e-3 * scale, gds=5e-5 * scale, gmbs=1e-3 * scale,
                     gbd=0.0, gbs=0.0, current=8e-4)


def cell(zout: float, corner: str = "tt") -> CellResult:
    device = operating()
    return CellResult(unit_cell_bench.START, corner, zout=zout, zout_magnitude=zout, current=8e-4,
                      current_low=8e-4 + 0.1 / zout, replica_vsd=0.9,
                      tail=device, cascode=device, switch=device,
                      off=replace(device, gm=0.0, gds=0.0, gmbs=0.0))


def log(candidate: Candidate, **changes: str) -> str:
    lines = []
    for name in unit_cell_bench.figure_names(candidate):
        lines.append(f"{name} = {changes.get(name, '1.250000000000e-04')}")
    return "Doing analysis at TEMP = 27.000000\n" + "\n".join(lines) + "\n"


# deck building

def test_deck_holds_each_candidate_apart(models, report):
    deck = unit_cell_bench.cell_deck(TT, [unit_cell_bench.START, WIDE])
    report(f"deck of {len(deck.splitlines())} lines")
    assert deck.startswith("* ")
    assert deck.rstrip().endswith(".end")
    assert ".lib models tt" in deck and ".temp 27" in deck

    # check every node is a name, and ground only as 0
    nodes = {"start": set(), "wideswitch": set()}
    for line in deck.splitlines():
        match = ELEMENT.match(line)
        if not match:
            continue
        for node in match.groups():
            assert node == "0" or not re.match(r"^[-+.0-9]", node), line
        owner = line.split()[0].rsplit("_", 1)[1]
        nodes[owner].update(node for node in match.groups() if node not in ("0", "vdd"))
    assert nodes["start"] and nodes["wideswitch"]
    assert not nodes["start"] & nodes["wideswitch"]

    # check the cell devices and outputs
    assert re.search(r"^xt_start td_start vbp_start vdd vdd \S+ w=3\.75 l=2 m=32$", deck, re.M)
    assert re.search(r"^xp_start ioutp_start 0 cd_start vdd \S+ w=5 l=0\.5 m=32$", deck, re.M)
    assert re.search(r"^xn_start ioutn_start vdd cd_start vdd \S+ w=5 l=0\.5 m=32$", deck, re.M)
    assert re.search(r"^xp_wideswitch ioutp_wideswitch 0 cd_wideswitch vdd \S+ w=10 l=0\.5 m=32$", deck, re.M)
    assert re.search(r"^vp_start ioutp_start 0 dc 1 ac 1$", deck, re.M)
    assert re.search(r"^vn_start ioutn_start 0 dc 1$", deck, re.M)
    assert deck.count("ac lin 1 1000 1000") == 1
    assert "alter vtgt_start dc = v(vdd) - vdsat_rt_start - 0.2" in deck
    for name in unit_cell_bench.figure_names(WIDE):
        assert f"print {name}\n" in deck


def test_deck_with_fixed_target(models, report):
    deck = unit_cell_bench.cell_deck(TT, [unit_cell_bench.START], target=1.0)
    report("fixed replica tail VSD of 1.0 V")
    assert re.search(r"^vtgt_start tgt_start 0 2\.300000$", deck, re.M)
    assert "alter vtgt" not in deck


def test_deck_rejects_bad_names(models, report):
    report("repeated and upper-case names")
    with pytest.raises(ValueError):
        unit_cell_bench.cell_deck(TT, [unit_cell_bench.START, unit_cell_bench.START])
    with pytest.raises(ValueError):
        replace(unit_cell_bench.START, name="Start")
    with pytest.raises(ValueError):
        unit_cell_bench.cell_deck(TT, [])


def test_minimum_length_keeps_width_over_length(report):
    short = unit_cell_bench.START.with_cascode_length("startshort", 0.5)
    report(f"short cascode {short.cascode}")
    assert short.cascode == Device(5.0, 0.5)
    assert short.tail == unit_cell_bench.START.tail and short.switch == unit_cell_bench.START.switch
    labels = [label for label, _ in unit_cell_bench.shortened(unit_cell_bench.CANDIDATES)]
    assert "start, longcascode" in labels


# result parsing

def test_parse_reads_every_figure(report):
    text = log(unit_cell_bench.START, zout_start="1.393800000000e+07", ihigh_start="8.000000000000e-04",
               ilow_start="8.000100000000e-04", tail_gds_start="5.5e-05")
    results = unit_cell_bench.parse_log(text, [unit_cell_bench.START], "tt")
    result = results["start"]
    report(f"zout {result.zout:.4e}, two-point {result.two_point:.4e}")
    assert result.zout == pytest.approx(13.938e6)
    assert result.tail.gds == pytest.approx(5.5e-5)
    assert result.two_point == pytest.approx(1e7, rel=1e-6)


@pytest.mark.parametrize("name, value", [
    ("zout_start", None),
    ("zout_start", "nan"),
    ("cascode_gds_start", "-nan"),
    ("zout_start", "inf"),
    ("zout_start", "1.2.3e+07"),
    ("zout_start", "3.2e+07,1.5e+05"),
    ("ilow_start", ""),
])
def test_parse_raises_on_bad_figure(name, value, report):
    text = log(unit_cell_bench.START)
    if value is None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    else:
        text = text.replace(f"{name} = 1.250000000000e-04", f"{name} = {value}")
    report(f"{name} = {value!r}")
    with pytest.raises(spice.SpiceError):
        unit_cell_bench.parse_log(text, [unit_cell_bench.START], "tt")


def test_parse_raises_on_repeated_figure(report):
    text = log(unit_cell_bench.START) + "zout_start = 1.0e+07\n"
    report("zout printed twice")
    with pytest.raises(spice.SpiceError):
        unit_cell_bench.parse_log(text, [unit_cell_bench.START], "tt")


# margins and corners

def test_limit_follows_equation_one(report):
    report(f"limit {unit_cell_bench.ZOUT_LIMIT:.6e} ohm")
    assert unit_cell_bench.ZOUT_LIMIT == pytest.approx(9.6e6, rel=1e-12)


def test_margin_just_past_the_limit(report):
    below = unit_cell_bench.margin_pct(9.59e6)
    above = unit_cell_bench.margin_pct(9.61e6)
    report(f"9.59 MOhm {below:+.3f} %, 9.61 MOhm {above:+.3f} %")
    assert below == pytest.approx(-0.1042, abs=1e-3)
    assert above == pytest.approx(+0.1042, abs=1e-3)
    assert unit_cell_bench.margin_pct(unit_cell_bench.ZOUT_LIMIT) == pytest.approx(0.0, abs=1e-12)

    # check the pass rule on both sides of the limit
    assert not unit_cell_bench.acceptable({"fs_hot": cell(9.59e6, "fs_hot")}, least_margin_pct=0.0, least_spare=-1.0)
    assert unit_cell_bench.acceptable({"fs_hot": cell(9.61e6, "fs_hot")}, least_margin_pct=0.0, least_spare=-1.0)


@pytest.mark.parametrize("values", [
    {"tt": 33.0e6, "ss_hot": 16.7e6, "fs_hot": 13.9e6, "sf_cold": 45.7e6},
    {"sf_cold": 45.7e6, "fs_hot": 13.9e6, "ss_hot": 16.7e6, "tt": 33.0e6},
])
def test_worst_corner_in_either_order(values, report):
    name, worst = unit_cell_bench.worst_corner(values)
    report(f"order {list(values)} gives {name}")
    assert (name, worst) == ("fs_hot", 13.9e6)


def test_worst_corner_of_two(report):
    report("two unequal corners, both orders")
    assert unit_cell_bench.worst_corner({"tt": 9.61e6, "fs_hot": 9.59e6}) == ("fs_hot", 9.59e6)
    assert unit_cell_bench.worst_corner({"fs_hot": 9.59e6, "tt": 9.61e6}) == ("fs_hot", 9.59e6)
    with pytest.raises(ValueError):
        unit_cell_bench.worst_corner({})


def test_two_point_needs_a_falling_current(report):
    report("0.1 V over 10 nA, then a rising current")
    assert unit_cell_bench.two_point(8.0001e-4, 8.0e-4) == pytest.approx(1e7, rel=1e-6)
    with pytest.raises(spice.SpiceError):
        unit_cell_bench.two_point(8.0e-4, 8.0e-4)


def test_hand_estimate_arithmetic(report):
    result = cell(1e7)
    estimate = unit_cell_bench.hand_estimate(result)
    report(f"cascode only {estimate.cascode_only:.4e}, full {estimate.full:.4e}")
    ro = 1 / 5e-5
    assert estimate.cascode_only == pytest.approx(5e-3 * ro * ro)
    inner = ro + ro + 5e-3 * ro * ro
    assert estimate.full == pytest.approx(ro + inner + 5e-3 * ro * inner)


# simulation at tt

def tt_cells(report, tmp_path_factory) -> dict[str, CellResult]:
    if not RUNS:
        report("running the start and wide-switch cells at tt in ngspice")
        began = time.monotonic()
        RUNS.update(unit_cell_bench.run_corner(spice.corner("tt"), [unit_cell_bench.START, WIDE],
                                       tmp_path_factory.mktemp("unit_cell_bench")))
        report(f"tt done in {time.monotonic() - began:.1f} s")
    return RUNS


@pytest.mark.spice
def test_hand_estimate_matches_simulation(report, tmp_path_factory):
    for name, result in tt_cells(report, tmp_path_factory).items():
        estimate = unit_cell_bench.hand_estimate(result)
        ratio = estimate.full / result.zout
        report(f"{name}: 1/Re(Y) {result.zout / 1e6:.2f} MOhm, estimate {estimate.full / 1e6:.2f} MOhm "
               f"(ratio {ratio:.3f}), cascode alone {estimate.cascode_only / 1e6:.2f} MOhm")
        assert math.isfinite(ratio)
        assert 0.8 < ratio < 1.25
        assert result.zout > unit_cell_bench.ZOUT_LIMIT
        assert result.saturated


@pytest.mark.spice
def test_two_point_matches_ac(report, tmp_path_factory):
    for name, result in tt_cells(report, tmp_path_factory).items():
        ratio = result.two_point / result.zout
        report(f"{name}: two-point {result.two_point / 1e6:.2f} MOhm, 1/Re(Y) {result.zout / 1e6:.2f} MOhm "
               f"(ratio {ratio:.3f})")
        assert 0.85 < ratio < 1.25
