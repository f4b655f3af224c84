"""Second simulations of the dac10 impedance and carry benches"""

import re
from pathlib import Path

import numpy as np
import pytest

from diomat import carry, linearity, segmentation, sizes, spice, testbench

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "dac10.spice"
ZOUT_DECK = ROOT / "build" / "xschem" / "tb_zout.spice"
INNER = "m" + sizes.MODEL
WIDE_CELL = "m15"
WIDE_TAIL = 3.865


def header(corner: str = "tt") -> list[str]:
    return [spice.corner_header(spice.corner(corner)).rstrip(), ".param vdd=3.3"]


def require(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"no {path}, run make netlist first")
    return path


@pytest.mark.spice
def test_zout_against_two_dc_points(tmp_path, report):
    report("running the zout deck at tt: 1/Re(Y) at 1 kHz beside the slope of two DC points")
    deck = require(ZOUT_DECK).read_text().splitlines()
    figures = spice.run("\n".join([deck[0], *header(), *deck[1:]]) + "\n", tmp_path, "zout")
    ac, dc = figures["zout_msb_ohm"], figures["zout_dc_ohm"]
    report(f"1/Re(Y) {ac / 1e6:.2f} MOhm, two points at 0.9 V and 1.0 V {dc / 1e6:.2f} MOhm")

    # the secant over 0.9 V to 1.0 V reads a little high, because the cell's resistance falls as IOUTP rises
    assert ac > sizes.LOAD_OHM * 1e5
    assert dc == pytest.approx(ac, rel=0.15)
    assert dc > ac


def carry_deck(netlist: Path, codes: list[int], folder: Path) -> str:
    """The carry bench over a few codes, then every cell's cascode current at the last code."""
    bench = testbench.carry_bench(codes)
    lines = ["* carry bench with cell currents", *header(), f".include {netlist}", *bench.lines(), ".control",
             *bench.control, f"alter vidx dc = {len(codes) - 1}", "op"]
    names = []
    for cell in segmentation.CELLS:
        lines.append(f"let cell_{cell.name} = abs(@m.xdut.xarray.xmc_{cell.name}.{INNER}[id])")
        names.append(f"cell_{cell.name}")
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_carry(netlist: Path, codes: list[int], folder: Path) -> tuple[dict, np.ndarray]:
    figures = spice.run(carry_deck(netlist, codes, folder), folder, "carry")
    found = carry.carry_dnl(*carry.read_sweep(folder / testbench.CARRY_FILE), expected=codes)
    currents = np.array([figures[f"cell_{cell.name}"] for cell in segmentation.CELLS])
    return found, currents


def loop_dnl(currents: np.ndarray, code: int) -> float:
    """DNL of the step into code from the behavioural loop fed with the cell currents."""
    dnl, _ = linearity.dnl_inl(linearity.output_levels(currents))
    return float(dnl[code - 1])


def widened(tmp_path: Path) -> Path:
    """A copy of the dac10 netlist with every tail of one MSB cell drawn as the msb_unit_wide fault does."""
    text = require(NETLIST).read_text().replace("\n+", " ")
    pattern = re.compile(rf"^(XMT_{WIDE_CELL}_\d+ .*?\bW=)3\.75\b", re.M)
    changed, count = pattern.subn(rf"\g<1>{WIDE_TAIL}", text)
    assert count == 32
    path = tmp_path / "dac10_wide.spice"
    path.write_text(changed)
    return path


@pytest.mark.spice
@pytest.mark.parametrize("wide", [False, True])
def test_carry_against_the_loop(tmp_path, wide, report):
    netlist = widened(tmp_path) if wide else require(NETLIST)
    codes = [0, 511, 512, 1023]
    report(f"running the carry bench over codes {codes} at tt, {WIDE_CELL} wide: {wide}")
    found, currents = run_carry(netlist, codes, tmp_path)
    bench = found[512]
    loop = loop_dnl(currents, 512)
    units = currents / segmentation.CELLS[0].units
    report(f"DNL at 512: bench {bench:+.5f} LSB, loop fed with the cell currents at code 1023 {loop:+.5f} LSB")
    report(f"unit current of {WIDE_CELL} {1e6 * units[15]:.4f} uA against m0 {1e6 * units[0]:.4f} uA")

    # the loop holds every cell at the current of code 1023, so it leaves out each cell's output conductance
    assert bench == pytest.approx(loop, abs=0.01)
    if wide:
        # closed form: 32 units 3.07 % wider give about 0.98 LSB, less the share of the full scale
        expected = 32 * (WIDE_TAIL / 3.75 - 1)
        assert bench == pytest.approx(expected, rel=0.1)
    else:
        assert abs(bench) < 0.01


def free_deck(netlist: Path, codes: list[int]) -> str:
    """The carry bench with each output into 37.5 ohm and the bias left free, as the circuit runs."""
    bench = testbench.carry_bench(codes)
    held = {"vmp", "bhp", "vmn", "bhn", "vbph", "rbph", "vbch", "rbch"}
    parts = [part.line for part in bench.parts if part.name not in held]
    loads = [f"rlp ioutp 0 {sizes.LOAD_OHM:g}", f"rln ioutn 0 {sizes.LOAD_OHM:g}"]
    lines = ["* carry codes with free outputs", *header(), f".include {netlist}", bench.lines()[0], *parts, *loads,
             f".options klu reltol={testbench.CARRY_RELTOL:g}", ".control", f"dc vidx 0 {len(codes) - 1} 1",
             "wrdata free.txt v(ioutp) v(code)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.spice
def test_held_outputs_against_free_outputs(tmp_path, report):
    codes = [0, 511, 512, 1023]
    report(f"running codes {codes} at tt with the outputs held and again with them into 37.5 ohm")
    held_folder, free_folder = tmp_path / "held", tmp_path / "free"
    run_carry(require(NETLIST), codes, held_folder)
    held = carry.read_sweep(held_folder / testbench.CARRY_FILE)[1]

    # the free sweep falls back to gmin stepping at every point, which is slow but lands on the circuit's own solution
    spice.run(free_deck(NETLIST, codes), free_folder, "free")
    data = np.loadtxt(free_folder / "free.txt")
    free = data[:, 1]
    assert np.allclose(data[:, 3], codes)
    for code, first, second in zip(codes, held, free):
        report(f"code {code}: held {first:.9f} V, free {second:.9f} V")

    # the held level departs from the free one by the cells' output conductance times the gain error
    assert np.abs(held - free).max() < 1e-6
