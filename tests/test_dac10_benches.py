"""Second simulations of the dac10 impedance and carry benches"""

import re
from pathlib import Path

import numpy as np
import pytest

from diomat import spice
from diomat.benches import carry
from diomat.design import conditions, linearity, segmentation, sizes
from diomat.schematics import testbenches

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
    bench = testbenches.carry_bench(codes)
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
    found = carry.carry_dnl(*carry.read_sweep(folder / testbenches.CARRY_FILE), expected=codes)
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
    bench = testbenches.carry_bench(codes)
    held = {"vmp", "bhp", "vmn", "bhn", "vbph", "rbph", "vbch", "rbch"}
    parts = [part.line for part in bench.parts if part.name not in held]
    loads = [f"rlp ioutp 0 {sizes.LOAD_OHM:g}", f"rln ioutn 0 {sizes.LOAD_OHM:g}"]
    lines = ["* carry codes with free outputs", *header(), f".include {netlist}", bench.lines()[0], *parts, *loads,
             f".options klu reltol={testbenches.CARRY_RELTOL:g}", ".control", f"dc vidx 0 {len(codes) - 1} 1",
             "wrdata free.txt v(ioutp) v(code)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.spice
def test_held_outputs_against_free_outputs(tmp_path, report):
    codes = [0, 511, 512, 1023]
    report(f"running codes {codes} at tt with the outputs held and again with them into 37.5 ohm")
    held_folder, free_folder = tmp_path / "held", tmp_path / "free"
    run_carry(require(NETLIST), codes, held_folder)
    held = carry.read_sweep(held_folder / testbenches.CARRY_FILE)[1]

    # the free sweep falls back to gmin stepping at every point, which is slow but lands on the circuit's own solution
    spice.run(free_deck(NETLIST, codes), free_folder, "free")
    data = np.loadtxt(free_folder / "free.txt")
    free = data[:, 1]
    assert np.allclose(data[:, 3], codes)
    for code, first, second in zip(codes, held, free):
        report(f"code {code}: held {first:.9f} V, free {second:.9f} V")

    # the held level departs from the free one by the cells' output conductance times the gain error
    assert np.abs(held - free).max() < 1e-6


BIAS_DECK = ROOT / "build" / "xschem" / "tb_bias.spice"
PARTS = {"t": ("mt", "xmt_{}_0"), "c": ("mc", "xmc_{}"), "s": ("ms", "xmsp_{}")}


@pytest.mark.spice
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_probe_margins_against_the_devices(tmp_path, corner, report):
    report(f"running the bias deck at {corner} with every probed device's own VDS and VDSsat beside its probe")
    deck = require(BIAS_DECK).read_text().splitlines()
    extra, names = [], []
    for cell in segmentation.CELLS:
        for device, (prefix, template) in PARTS.items():
            inner = f"@m.xdut.xarray.{template.format(cell.name)}.{INNER}"
            extra.append(f"let own_{prefix}_{cell.name} = abs({inner}[vds]) - abs({inner}[vdsat])")
            names += [f"{prefix}_{cell.name}", f"own_{prefix}_{cell.name}"]

    # the margin of the tail as the probes read it before they carried the device's diffusion resistance
    probe = f"@m.xmqt_m0.{INNER}"
    extra.append(f"let node_mt_m0 = v(q_vdd) - v(q_tail_m0) - abs({probe}[vdsat])")
    names.append("node_mt_m0")
    for start in range(0, len(names), 20):
        extra.append("print " + " ".join(names[start:start + 20]))
    end = deck.index(".endc")
    text = "\n".join([deck[0], *header(corner), *deck[1:end], *extra, *deck[end:]]) + "\n"
    figures = spice.run(text, tmp_path, "bias")

    # compare every probe with its device
    worst = max(((abs(figures[f"{prefix}_{cell.name}"] - figures[f"own_{prefix}_{cell.name}"]), prefix, cell.name)
                 for cell in segmentation.CELLS for prefix, _ in PARTS.values()))
    for figure, prefix in (("tail_margin_v", "mt"), ("cascode_margin_v", "mc"), ("switch_margin_v", "ms")):
        own = min(figures[f"own_{prefix}_{cell.name}"] for cell in segmentation.CELLS)
        report(f"{figure}: probes {figures[figure]:.5f} V, devices {own:.5f} V")
        assert figures[figure] == pytest.approx(own, abs=1e-3)
    node = figures["node_mt_m0"] - figures["own_mt_m0"]
    report(f"largest difference {worst[0] * 1e3:.3f} mV ({worst[1]} of {worst[2]}); "
           f"the tail read across its terminals is {node * 1e3:.2f} mV high")
    assert worst[0] < 1e-3
    assert node > 1e-3


GAIN_DECK = ROOT / "build" / "xschem" / "tb_gain.spice"


@pytest.mark.spice
def test_gain_error_against_the_sum_of_cell_currents(tmp_path, report):
    report("running the gain deck on the dac10 schematic at tt with every cascode current printed")
    deck = require(GAIN_DECK).read_text().splitlines()
    sums = " + ".join(f"abs(@m.xdut.xarray.xmc_{cell.name}.{INNER}[id])" for cell in segmentation.CELLS)
    extra = [f"let cells_ma = ({sums}) * 1e3", "print cells_ma"]
    end = deck.index(".endc")
    figures = spice.run("\n".join([deck[0], *header(), *deck[1:end], *extra, *deck[end:]]) + "\n", tmp_path, "gain")
    load, cells = figures["full_scale_ma"], figures["cells_ma"]
    second = (cells / (conditions.IDEAL_FULL_SCALE_CURRENT * 1e3) - 1) * 100
    report(f"load current {load:.5f} mA, sum of the 37 cascode currents {cells:.5f} mA")
    report(f"gain error {figures['gain_error_pct']:+.4f} % from the load, {second:+.4f} % from the cells")
    assert load == pytest.approx(26.667, rel=0.03)
    assert figures["gain_error_pct"] == pytest.approx(second, abs=0.01)


@pytest.mark.spice
def test_error_in_the_title_does_not_void_a_run(tmp_path, report):
    report("checking that a title naming an error passes and a bad element still fails")
    good = "* gain error deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)\nprint x\n.endc\n.end\n"
    assert spice.run(good, tmp_path / "good", "deck")["x"] == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError):
        spice.run(good.replace("r1 a 0 1k", "r1 a 0 1k\nq9 a b"), tmp_path / "bad", "deck")
