"""Unit cell layout"""

import re

import pytest

from diomat.design import sizes
from diomat.primitives.fingers import Row
from diomat.primitives.magic import Layout, MagicError, Rect, build, to_grid
from diomat.primitives.unit_cell import PORTS, plain_row, switch_row, unit_cell


def gate_count(cell: Layout, length: float) -> int:
    """Count poly fingers of one length that cross diffusion."""
    diffusion = [rect for layer, rect in cell.shapes if layer == "mvpdiff"]
    count = 0
    for layer, rect in cell.shapes:
        if layer != "poly" or abs(rect.width - length) > 1e-6:
            continue
        if any(rect.x1 >= d.x1 and rect.x2 <= d.x2 and rect.y1 < d.y1 and rect.y2 > d.y2
               for d in diffusion):
            count += 1
    return count


def test_grid_conversion():
    print("checking the 5 nm grid")
    assert to_grid(0.005) == 1
    assert to_grid(2.45) == 490
    with pytest.raises(MagicError):
        to_grid(0.0025)


def test_empty_rectangle_is_refused():
    print("checking that an empty rectangle fails")
    with pytest.raises(MagicError):
        Rect(1.0, 0.0, 1.0, 2.0)


def test_row_needs_one_more_column():
    print("checking row validation")
    with pytest.raises(ValueError):
        Row(3.75, 2.0, ["G", "G"], ["S", "D"])
    with pytest.raises(ValueError):
        Row(3.75, 0.45, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        Row(0.4, 2.0, ["G"], ["S", "D"])


@pytest.mark.parametrize("units", [1, 2, 8, 32])
def test_switch_pair_is_balanced(units):
    print(f"checking the interleaved switch pair of {units} units")
    row = switch_row(sizes.UNIT.switch, units)
    assert row.gates.count("SW") == units * sizes.UNIT.switch.fingers
    assert row.gates.count("SWB") == units * sizes.UNIT.switch.fingers

    # every source column sits between one gate of each switch
    for index, net in enumerate(row.columns):
        if net == "casc":
            assert {row.gates[index - 1], row.gates[index]} == {"SW", "SWB"}
        else:
            neighbours = row.gates[max(index - 1, 0):index + 1]
            wanted = "SW" if net == "IOUTP" else "SWB"
            assert set(neighbours) == {wanted}


def test_plain_row_alternates():
    print("checking the tail row columns")
    row = plain_row(sizes.UNIT.tail, 4, "VBP", "VDD", "tail")
    assert row.columns == ["VDD", "tail", "VDD", "tail", "VDD"]


@pytest.mark.parametrize("kind", list(sizes.CELLS))
def test_cell_draws_every_finger(kind):
    units = sizes.CELLS[kind]
    print(f"checking the fingers of unit_cell_{kind} ({units} units)")
    cell = unit_cell(kind)
    unit = sizes.UNIT
    assert gate_count(cell, unit.tail.length) == units * (unit.tail.fingers + unit.cascode.fingers)
    assert gate_count(cell, unit.switch.length) == 2 * units * unit.switch.fingers
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)


def test_magic_writes_ports(tmp_path):
    print("building unit_cell_lsb through Magic")
    views = build(unit_cell("lsb"), tmp_path)
    text = views["mag"].read_text()
    ports = re.findall(r"^flabel \S+ .* (\S+)$", text, re.M)
    assert sorted(ports) == sorted(PORTS)
    assert views["gds"].stat().st_size > 0


def test_missing_magic_fails(tmp_path, monkeypatch):
    print("checking that a missing Magic fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError):
        build(unit_cell("lsb"), tmp_path)
