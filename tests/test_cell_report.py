"""Device count and picture of a cell"""

import struct

import klayout.db as db
import klayout.lay as lay
import pytest

from diomat.cells import build
from diomat.checks.cell_report import Devices, count_devices, write_picture
from diomat.cli import FlowError

# sky130 GDS layers, written by number so that the test does not share the module's table
DIFF = (65, 20)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)


def paint(layout, cell, layer: tuple, x1: float, y1: float, x2: float, y2: float):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def transistor(layout, cell, x: float, gate_pad: bool = False):
    """One gate across a 1.5 um diffusion at x; with gate_pad, a poly head above it for a contact."""
    paint(layout, cell, DIFF, x, 0.0, x + 1.5, 1.0)
    paint(layout, cell, POLY, x + 0.6, -0.2, x + 0.75, 1.2)
    if gate_pad:
        paint(layout, cell, POLY, x + 0.5, 1.2, x + 0.85, 1.6)


def contact(layout, cell, x: float, y: float):
    paint(layout, cell, LICON, x, y, x + 0.17, y + 0.17)


def tiny_gds(path, extra=None):
    """Write a cell of 7 MOS gates, 2 of them shorted, and 2 poly resistors."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    pair = layout.create_cell("pair")

    # place a plain two-finger pair twice through a subcell
    paint(layout, pair, DIFF, 0.0, 0.0, 2.0, 1.0)
    for x in (0.5, 1.3):
        paint(layout, pair, POLY, x, -0.2, x + 0.15, 1.2)
    for x in (0.0, 4.0):
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(x, 0.0)))

    # short a gate to its source and drain on one li bar
    transistor(layout, top, 10.0, gate_pad=True)
    for x, y in ((10.1, 0.4), (11.2, 0.4), (10.59, 1.3)):
        contact(layout, top, x, y)
    paint(layout, top, LI, 10.0, 0.3, 11.5, 1.7)

    # short another through li pads, met1 and a met2 bar
    transistor(layout, top, 14.0, gate_pad=True)
    for x, y in ((14.1, 0.4), (15.2, 0.4), (14.59, 1.3)):
        contact(layout, top, x, y)
        paint(layout, top, LI, x - 0.05, y - 0.05, x + 0.22, y + 0.22)
        paint(layout, top, MCON, x, y, x + 0.17, y + 0.17)
        paint(layout, top, MET1, x - 0.06, y - 0.06, x + 0.23, y + 0.23)
        paint(layout, top, VIA1, x, y, x + 0.15, y + 0.15)
    paint(layout, top, MET2, 14.0, 0.3, 15.5, 1.6)

    # tie source to drain but leave the gate apart, as a MOS capacitor does
    transistor(layout, top, 18.0, gate_pad=True)
    for x in (18.1, 19.2):
        contact(layout, top, x, 0.4)
    paint(layout, top, LI, 18.0, 0.3, 19.5, 0.7)

    # draw two resistor bodies between poly heads
    for x, width in ((22.0, 0.35), (24.0, 2.85)):
        paint(layout, top, POLY, x, 0.0, x + width, 6.0)
        paint(layout, top, POLYRES, x, 2.0, x + width, 4.0)

    if extra:
        extra(layout, top)
    layout.write(str(path))
    return path


def png_size(path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG signature"
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


# device count

def test_tiny_cell_count(tmp_path, report):
    gds = tiny_gds(tmp_path / "tiny.gds")
    devices = count_devices(gds, "tiny")
    report(f"tiny cell: {devices.line()}")
    assert devices == Devices(mos=7, resistors=2, shorted=2)
    assert devices.total == 9
    assert devices.line() == "9 devices (7 MOS, 2 of them shorted, 2 poly resistors)"


def test_subcell_counts_alone(tmp_path, report):
    report("counting the pair subcell of the tiny GDS on its own")
    assert count_devices(tiny_gds(tmp_path / "tiny.gds"), "pair") == Devices(mos=2, resistors=0, shorted=0)


def test_gate_without_two_sides_fails(tmp_path, report):
    report("a gate that ends the diffusion on one side cannot be counted as a transistor")

    def open_gate(layout, top):
        paint(layout, top, DIFF, 30.0, 0.0, 30.75, 1.0)
        paint(layout, top, POLY, 30.6, -0.2, 30.9, 1.2)

    gds = tiny_gds(tmp_path / "open.gds", open_gate)
    with pytest.raises(FlowError, match="has 8 gates, but only 7"):
        count_devices(gds, "tiny")


@pytest.mark.parametrize("case", ["missing file", "missing cell", "text file"])
def test_count_refuses_bad_input(tmp_path, case, report):
    report(f"counting the devices of a {case}")
    gds = tmp_path / "tiny.gds"
    if case == "missing cell":
        tiny_gds(gds)
    elif case == "text file":
        gds.write_text("not a GDS stream\n")
    wanted = {"missing file": "no GDS at", "missing cell": "has no cell nocell",
              "text file": "cannot read"}[case]
    with pytest.raises(FlowError, match=wanted):
        count_devices(gds, "nocell" if case == "missing cell" else "tiny")


# picture

@pytest.mark.parametrize("colours", ["kit", "own"])
def test_picture_of_tiny_cell(tmp_path, monkeypatch, colours, report):
    if colours == "own":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    gds = tiny_gds(tmp_path / "tiny.gds")
    path = tmp_path / "pictures" / "tiny.png"
    size = write_picture(gds, "tiny", path, side=800)
    report(f"picture with {colours} layer colours: {size[0]} by {size[1]} px")

    # the cell is 26.85 um by 6.2 um, so the long side is the width
    assert size == (800, round(800 * 6.2 / 26.85))
    assert png_size(path) == size
    image = lay.PixelBuffer.read_png(str(path))
    assert (image.width(), image.height()) == size
    colours_seen = {image.pixel(x, y) for x in range(0, size[0], 4) for y in range(0, size[1], 2)}
    assert len(colours_seen) > 3, "the picture is blank"
    assert [item.name for item in path.parent.iterdir()] == ["tiny.png"]


def test_picture_of_tall_cell(tmp_path, report):
    report("picture of an upright cell keeps its aspect")
    layout = db.Layout()
    column = layout.create_cell("column")
    paint(layout, column, DIFF, 0.0, 0.0, 1.0, 5.0)
    paint(layout, column, MET1, 0.2, -1.0, 0.6, 6.0)
    layout.write(str(tmp_path / "column.gds"))

    path = tmp_path / "column.png"
    size = write_picture(tmp_path / "column.gds", "column", path, side=600)
    assert size == (round(600 * 1.0 / 7.0), 600)
    assert png_size(path) == size


@pytest.mark.parametrize("case", ["missing file", "missing cell"])
def test_picture_refuses_bad_input(tmp_path, case, report):
    report(f"drawing the picture of a {case}")
    gds = tmp_path / "tiny.gds"
    if case == "missing cell":
        tiny_gds(gds)
    path = tmp_path / "pictures" / "tiny.png"
    with pytest.raises(FlowError, match="no GDS at" if case == "missing file" else "has no cell nocell"):
        write_picture(gds, "nocell" if case == "missing cell" else "tiny", path)
    assert not path.exists()


# make layout

def test_build_prints_count_and_writes_picture(tmp_path, capsys, report):
    report("building unit_cell_lsb through Magic and reading what make layout prints")
    assert build.main(["unit_cell_lsb", "--out", str(tmp_path / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("built unit_cell_lsb: out/gds/unit_cell_lsb.gds")
    assert "4 devices (4 MOS, 0 of them shorted, 0 poly resistors)" in lines[0]
    assert lines[1].startswith("  picture out/pictures/unit_cell_lsb.png, ")
    assert png_size(tmp_path / "out" / "pictures" / "unit_cell_lsb.png")[1] == 1600
