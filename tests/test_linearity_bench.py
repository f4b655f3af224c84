"""Second simulations of the dac10 linearity bench"""

from pathlib import Path

import numpy as np
import pytest

from diomat import spice
from diomat.benches import cell_currents
from diomat.design import linearity, segmentation, sizes
from diomat.schematics import testbenches

from test_dac10_benches import header, require, run_carry, widened

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "dac10.spice"
INNER = "m" + sizes.MODEL
SEED = 7


def mismatch_header(seed: int) -> list[str]:
    """The tt models with the kit's mismatch switched on, as a sample of signoff draws it."""
    lines = header()
    assert lines[0].startswith(".param MC_MM_SWITCH=0")
    return [lines[0].replace("=0", "=1"), *lines[1:], f".option seed={seed}"]


def linearity_deck(netlist: Path, models: list[str], extra: list[str] = ()) -> str:
    bench = testbenches.linearity_bench()
    lines = ["* linearity bench", *models, f".include {netlist}", *bench.lines(), ".control", *bench.control,
             *extra, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_linearity(netlist: Path, folder: Path, models: list[str] | None = None, extra: list[str] = ()):
    figures = spice.run(linearity_deck(netlist, models or header(), extra), folder, "linearity")
    positive, _, volts = cell_currents.read_sweep(folder / cell_currents.FILE_NAME)
    currents, conductances = cell_currents.cell_currents(positive, volts)
    return figures, positive, currents, conductances


@pytest.mark.spice
def test_cell_current_against_its_units(tmp_path, report):
    cell = segmentation.CELLS[0]
    report(f"running the linearity bench at tt with mismatch (seed {SEED}), then an op with {cell.name} alone on IOUTP")

    # sum the tails of the cell at the point that steers it alone, and read its switch to IOUTP
    names = [f"@m.xdut.xarray.xmt_{cell.name}_{unit}.{INNER}[id]" for unit in range(cell.units)]
    extra = ["set numdgt=10", "alter vidx dc = 1", "op",
             "let unit_sum = " + " + ".join(f"abs({name})" for name in names),
             f"let unit_0 = abs({names[0]})", f"let unit_1 = abs({names[1]})",
             f"let switch = abs(@m.xdut.xarray.xmsp_{cell.name}.{INNER}[id])", "print unit_sum unit_0 unit_1 switch"]
    figures, _, currents, _ = run_linearity(require(NETLIST), tmp_path, mismatch_header(SEED), extra)
    unit_sum, switch = figures["unit_sum"], figures["switch"]
    report(f"{cell.name}: {1e6 * currents[0]:.6f} uA from the sweep, {1e6 * unit_sum:.6f} uA as the sum of its "
           f"{cell.units} tails, {1e6 * switch:.6f} uA at the drain of its switch")
    report(f"first two tails {1e6 * figures['unit_0']:.4f} uA and {1e6 * figures['unit_1']:.4f} uA")

    # the units must differ, or the sample drew no mismatch
    assert abs(figures["unit_0"] - figures["unit_1"]) > 1e-3 * figures["unit_0"]

    # The on switch adds about 1.2e-5 of the cell's current at its drain, from its n-well, so the tails'
    # sum is held more loosely than the switch. A neighbouring cell differs by about 0.2 %.
    assert currents[0] == pytest.approx(switch, rel=1e-7)
    assert currents[0] == pytest.approx(unit_sum, rel=5e-5)
    assert currents[0] == pytest.approx(cell.units * sizes.UNIT_CURRENT, rel=0.05)


@pytest.mark.spice
@pytest.mark.parametrize("wide", [False, True])
def test_loop_against_carry_bench(tmp_path, wide, report):
    netlist = widened(tmp_path) if wide else require(NETLIST)
    report(f"running the linearity and the carry bench at tt on the same netlist, m15 wide: {wide}")
    _, _, currents, conductances = run_linearity(netlist, tmp_path / "linearity")
    result = linearity.linearity(linearity.output_levels(currents, conductances))
    carry, _ = run_carry(netlist, [0, 511, 512, 1023], tmp_path / "carry")
    loop = float(result.dnl[511])
    report(f"DNL at 512: linearity bench {loop:+.5f} LSB, carry bench {carry[512]:+.5f} LSB; "
           f"worst |DNL| of the loop {result.dnl_max_lsb:.5f} LSB at code {result.dnl_worst_code}")

    # the loop shares the output conductance by unit count, the carry bench holds each output at its ideal level
    assert loop == pytest.approx(carry[512], abs=0.005)
    if wide:
        assert result.dnl_worst_code == 512 and not result.dnl_ok
    else:
        assert result.dnl_max_lsb < 1e-3 and abs(carry[512]) < 1e-3
