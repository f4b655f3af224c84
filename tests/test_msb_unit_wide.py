"""msb_unit_wide fault in the tail array's layout and netlists"""

from pathlib import Path

import pytest

from diomat.cells import tail_array as array
from diomat.design import segmentation, sizes
from diomat.primitives import placer
from diomat.primitives.fingers import GATE_BAR
from diomat.primitives.tail_slot import GEOMETRY, RAIL, SlotError
from patched import run_patched

ROOT = Path(__file__).resolve().parent.parent
WIDE_PATCH = ROOT / "tests" / "faults" / "msb_unit_wide.patch"
WIDE_CELL = "m15"
WIDE = 3.865
NOMINAL = sizes.UNIT.tail.finger_width

GENERATE = """
import json
from collections import Counter
import diomat
from diomat.cells import tail_array
cell = tail_array.tail_array()
print(json.dumps({
    "package": diomat.__file__,
    "widths": tail_array.tail_widths(),
    "netlist": tail_array.schematic_text(),
    "heights": Counter(round(rect.height, 3) for layer, rect in cell.shapes if layer == "mvpdiff"),
}))
"""


def widen(monkeypatch, width: float, name: str = WIDE_CELL):
    """Give one cell's tail units another width, as the fault patch does in the segmentation."""
    nominal = segmentation.Cell.tail_device

    def tail_device(self, unit: sizes.UnitSizes = sizes.UNIT) -> sizes.Device:
        if self.name == name:
            return sizes.Device(width=width, length=unit.tail.length, fingers=unit.tail.fingers)
        return nominal(self, unit)

    monkeypatch.setattr(segmentation.Cell, "tail_device", tail_device)


def netlist_widths(text: str, prefix: str) -> dict:
    """W of every device whose name starts with prefix, by the name's remainder."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            found[words[0][len(prefix):]] = float(next(word for word in words if word.startswith("W="))[2:])
    return found


@pytest.fixture(scope="module")
def nominal_cell():
    return array.tail_array()


@pytest.fixture(scope="module")
def wide_cell():
    with pytest.MonkeyPatch.context() as monkeypatch:
        widen(monkeypatch, WIDE)
        return array.tail_array()


def test_wide_cell_slots_grow_down(nominal_cell, wide_cell, report):
    report(f"checking {WIDE} um diffusions in every {WIDE_CELL} slot and {NOMINAL} um everywhere else")
    placement = placer.generate("split and shift")
    pitch, row_pitch = nominal_cell.description["slots"]["pitch"]
    pair_x = nominal_cell.description["slots"]["diffusion"][0]

    # key each drawn diffusion by its left edge and its top, which a wider unit keeps
    diffusions = {(round(rect.x1, 3), round(rect.y2, 3)): rect for layer, rect in wide_cell.shapes
                  if layer == "mvpdiff"}
    assert len(diffusions) == len([1 for layer, _ in nominal_cell.shapes if layer == "mvpdiff"])

    # compare every slot of the array with its owners' width
    wide_slots = []
    for (row, column), slot in placement.slots.items():
        x = round((column + 1) * pitch + pair_x, 3)
        y = round((row + 1) * row_pitch + GEOMETRY.diffusion_top, 3)
        rect = diffusions.pop((x, y))
        wanted = WIDE if WIDE_CELL in (slot.left, slot.right) else NOMINAL
        assert rect.height == pytest.approx(wanted, abs=1e-9), (row, column, slot)
        if wanted == WIDE:
            wide_slots.append((row, column))
    assert len(wide_slots) == placer.UNITS[WIDE_CELL] // 2

    # what is left is the dummy ring, at the nominal width
    report(f"{len(wide_slots)} wide slots, {len(diffusions)} ring slots at the nominal width")
    assert all(rect.height == pytest.approx(NOMINAL, abs=1e-9) for rect in diffusions.values())


def test_wide_cell_keeps_bars_rails_and_routing(nominal_cell, wide_cell, report):
    report("checking that the VBP bars, the VDD rails, the tracks and the straps do not move")
    nominal = set(nominal_cell.shapes)
    wide = set(wide_cell.shapes)

    # collect each row's rails and bars in both drawings
    def rows(shapes: set) -> set:
        return {(layer, rect) for layer, rect in shapes
                if (layer == "metal1" and rect.height == pytest.approx(RAIL))
                or (layer == "locali" and rect.height == pytest.approx(GATE_BAR) and rect.x1 < 0)}

    assert rows(wide) == rows(nominal)
    assert len(rows(nominal)) >= 2 * placer.ROWS

    # hold every changed shape to a slot of the wide cell and to the layers of the slot's device
    placement = placer.generate("split and shift")
    pitch, row_pitch = nominal_cell.description["slots"]["pitch"]
    boxes = [((column + 1) * pitch, (row + 1) * row_pitch) for (row, column), slot in placement.slots.items()
             if WIDE_CELL in (slot.left, slot.right)]
    changed = wide ^ nominal
    report(f"{len(changed)} shapes differ, on {sorted({layer for layer, _ in changed})}")
    assert changed
    assert {layer for layer, _ in changed} <= {"mvpdiff", "poly", "mvpdc", "locali", "viali", "metal1"}
    for layer, rect in changed:
        assert any(x - 1e-9 <= rect.x1 and rect.x2 <= x + pitch + 1e-9
                   and y - 1e-9 <= rect.y1 and rect.y2 <= y + row_pitch + 1e-9 for x, y in boxes), (layer, rect)
    assert wide_cell.description == nominal_cell.description


def test_tail_array_netlist_takes_the_wide_cell(monkeypatch, report):
    report(f"checking W={WIDE} for {WIDE_CELL} in the tail array's netlist")
    widen(monkeypatch, WIDE)
    widths = netlist_widths(array.schematic_text(), "XM")
    assert widths.pop(WIDE_CELL) == WIDE
    assert set(widths.values()) == {NOMINAL}
    assert len(widths) == len(placer.CELLS)


def test_array_schematic_takes_the_wide_cell(monkeypatch, report):
    report(f"checking W={WIDE} for the 32 tails of {WIDE_CELL} in the dac10 array schematic")
    from diomat.schematics import dac10

    widen(monkeypatch, WIDE)
    widths = {}
    for device in dac10.array_devices():
        if device.role == "tail":
            widths.setdefault(device.name.split("_")[1], set()).add(dict(device.values)["W"])
    assert widths.pop(WIDE_CELL) == {WIDE}
    assert all(found == {NOMINAL} for found in widths.values())
    assert len(widths) == len(placer.CELLS) - 1
    assert f"W={WIDE:g}" in dac10.array_text()


def test_width_that_does_not_fit_is_refused(monkeypatch, report):
    widest = GEOMETRY.widest
    report(f"checking that a slot takes up to {widest} um and refuses {widest + 0.005:.3f} um")
    assert array.pair_geometry(WIDE_CELL, WIDE_CELL, {WIDE_CELL: widest}).diff_y == pytest.approx(0.485)
    widen(monkeypatch, round(widest + 0.005, 3))
    with pytest.raises(SlotError, match=rf"pair \({WIDE_CELL}, {WIDE_CELL}\).*does not fit"):
        array.tail_array()


def test_pair_of_two_widths_is_refused(report):
    report("checking that a pair's units share one width, a spare taking its neighbour's")
    widths = {"m14": NOMINAL, WIDE_CELL: WIDE, "b1": WIDE}
    with pytest.raises(SlotError, match="cannot share a diffusion"):
        array.pair_geometry("m14", WIDE_CELL, widths)
    assert array.pair_geometry(placer.SPARE, "b1", widths).width == WIDE
    assert array.pair_geometry(placer.SPARE, placer.DUMMY, widths) is GEOMETRY
    assert array.pair_geometry(placer.REPLICA, placer.REPLICA, widths) is GEOMETRY


def test_wide_patch_applies_and_widens_the_layout(tmp_path, report):
    report(f"applying {WIDE_PATCH.name} to a copy of diomat/ and generating the tail array there")
    found, applied = run_patched(tmp_path, WIDE_PATCH, GENERATE)
    assert "fuzz" not in applied and "offset" not in applied, applied

    heights = {float(height): count for height, count in found["heights"].items()}
    report(f"patched diffusions by height: {heights}")
    assert found["widths"][WIDE_CELL] == WIDE
    assert netlist_widths(found["netlist"], "XM")[WIDE_CELL] == WIDE
    assert heights[WIDE] == placer.UNITS[WIDE_CELL] // 2
    assert set(heights) == {WIDE, NOMINAL}
