"""Layout check on the built tail array and on copies edited in KLayout"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from gds_edit import edit, findings_by_name

from diomat import layout_check
from diomat.layout_check import CheckError, check, worst_gap
from diomat.magic import build
from diomat.tail_array import tail_array

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build the tail array once through Magic into its own folder."""
    views = build(tail_array(), tmp_path_factory.mktemp("tail_array"))
    return views


def described(views) -> dict:
    return json.loads(Path(views["description"]).read_text())


def shapes_at(layout, top, layer: tuple, centre: tuple) -> list:
    """Shapes of one layer whose box is centred on centre (in um)."""
    index = layout.find_layer(*layer)
    found = []
    for shape in top.shapes(index).each():
        box = shape.dbox
        if abs(box.center().x - centre[0]) < 1e-6 and abs(box.center().y - centre[1]) < 1e-6:
            found.append(shape)
    return found


def ring_tap(description: dict, index: int) -> tuple:
    x1, y1, _, _ = description["guard_ring"]["path"]
    return (round(x1 + index * description["guard_ring"]["tap_pitch"], 3), y1)


def move_tap(description: dict, index: int, dx: float):
    def change(layout, top):
        shapes = shapes_at(layout, top, layout_check.TAP, ring_tap(description, index))
        assert len(shapes) == 1
        shapes[0].transform(db.DTrans(dx, 0.0))
    return change


def drop_tap(description: dict, index: int):
    def change(layout, top):
        shapes = shapes_at(layout, top, layout_check.TAP, ring_tap(description, index))
        assert len(shapes) == 1
        shapes[0].delete()
    return change


def slot_diffusion(description: dict, row: int, column: int) -> tuple:
    slots = description["slots"]
    x = slots["origin"][0] + column * slots["pitch"][0]
    y = slots["origin"][1] + row * slots["pitch"][1]
    x1, y1, x2, y2 = slots["diffusion"]
    return (round(x + (x1 + x2) / 2, 4), round(y + (y1 + y2) / 2, 4))


def test_clean_cell_passes(built, report, capsys):
    report("checking the built tail array: every ring slot and every tap")
    status = layout_check.main([str(built["gds"])])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "174 taps, worst gap 4.000 um" in out
    assert "PASS  strap drop: worst 1.991 mV at column strap 7" in out
    assert "PASS  strap density" in out and "PASS  bus density: 39 buses" in out
    for side, count in (("bottom", 18), ("top", 18), ("left", 33), ("right", 33)):
        assert f"PASS  dummy ring {side}: {count} of {count} slots" in out


@pytest.mark.parametrize("dx", [GRID, -GRID], ids=["later", "earlier"])
def test_tap_one_grid_step_off_fails(built, tmp_path, dx, report):
    report(f"checking that a tap moved {dx * 1000:+.0f} nm along the ring leaves a gap of a pitch and a grid step")
    gds, description = edit(built, tmp_path, move_tap(described(built), 5, dx))
    found = findings_by_name(gds, description)["guard ring taps"]
    assert not found.passed
    assert "worst gap 4.005 um" in found.message


def test_dropped_tap_fails(built, tmp_path, report):
    report("checking that a dropped tap leaves a gap of two pitches")
    gds, description = edit(built, tmp_path, drop_tap(described(built), 7))
    found = findings_by_name(gds, description)["guard ring taps"]
    assert not found.passed
    assert "173 taps, worst gap 8.000 um" in found.message


@pytest.mark.parametrize("dropped,after", [((3, 20, 21), 19), ((3, 4, 20), 2)], ids=["larger later", "larger first"])
def test_worst_of_two_gaps_is_reported(built, tmp_path, dropped, after, report):
    report(f"checking that taps {dropped} dropped report the gap of three pitches after tap {after}")
    description = described(built)

    def change(layout, top):
        for index in dropped:
            drop_tap(description, index)(layout, top)

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)["guard ring taps"]
    x, y = ring_tap(description, after)
    assert f"worst gap 12.000 um after the tap at ({x:.3f}, {y:.3f})" in found.message


SIDES = {"bottom": (-1, 5), "top": (33, 0), "left": (10, -1), "right": (32, 16)}


@pytest.mark.parametrize("side", list(SIDES))
def test_missing_dummy_fails_on_its_side(built, tmp_path, side, report):
    report(f"checking that one dummy missing from the {side} side is found there alone")
    description = described(built)
    row, column = SIDES[side]

    def change(layout, top):
        shapes = shapes_at(layout, top, layout_check.DIFF, slot_diffusion(description, row, column))
        assert len(shapes) == 1
        shapes[0].delete()

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)
    for other in layout_check.SIDES:
        assert found[f"dummy ring {other}"].passed == (other != side)
    assert f"1 of" in found[f"dummy ring {side}"].message
    assert f"row {row}, column {column} (no diffusion)" in found[f"dummy ring {side}"].message


def test_dummy_one_grid_step_off_fails(built, tmp_path, report):
    report("checking that a dummy diffusion moved by one grid step is not taken for the slot")
    description = described(built)

    def change(layout, top):
        shapes = shapes_at(layout, top, layout_check.DIFF, slot_diffusion(description, 33, 8))
        shapes[0].transform(db.DTrans(0.0, GRID))

    gds, path = edit(built, tmp_path, change)
    assert not findings_by_name(gds, path)["dummy ring top"].passed


def test_dummy_without_a_gate_fails(built, tmp_path, report):
    report("checking that a dummy with one of its two gates removed fails")
    description = described(built)
    slots = description["slots"]
    x = slots["origin"][0] - slots["pitch"][0] + slots["diffusion"][0] + 0.45
    y = slots["origin"][1] + 4 * slots["pitch"][1] + slots["diffusion"][1] + 1.0

    def change(layout, top):
        index = layout.find_layer(*layout_check.POLY)
        point = db.DPoint(x + 0.5, y)
        hits = [shape for shape in top.shapes(index).each() if shape.dbox.contains(point)]
        assert len(hits) == 1
        hits[0].delete()

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)["dummy ring left"]
    assert not found.passed and "(1 gates)" in found.message


def test_missing_gds_fails(built, tmp_path, report):
    report("checking that a missing GDS fails")
    with pytest.raises(CheckError, match="no GDS"):
        check(tmp_path / "none.gds", built["description"])


def test_garbled_gds_fails(built, tmp_path, report):
    report("checking that a garbled GDS fails")
    gds = tmp_path / "tail_array.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CheckError, match="cannot read the GDS"):
        check(gds, built["description"])


def test_gds_without_the_cell_fails(built, tmp_path, report):
    report("checking that a GDS without the described cell fails")
    gds, description = edit(built, tmp_path, lambda layout, top: top.__setattr__("name", "other_array"))
    with pytest.raises(CheckError, match="has no cell tail_array"):
        check(gds, description)


def test_cell_without_known_checks_fails(built, tmp_path, report):
    report("checking that a description of a cell with no known checks fails")
    description = tmp_path / "other.json"
    data = described(built)
    data["cell"] = "other_array"
    description.write_text(json.dumps(data))
    with pytest.raises(CheckError, match="no checks are known for cell other_array"):
        check(built["gds"], description)


def carve(layer: tuple, box: tuple):
    """Return a change that removes box (x1, y1, x2, y2 in um) from one layer of the top cell."""
    def change(layout, top):
        index = layout.find_layer(*layer)
        region = db.Region(top.begin_shapes_rec(index))
        region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
        top.clear(index)
        top.shapes(index).insert(region)
    return change


def narrow_column(description: dict, column: int, by: float):
    """Cut by um off the right edge of one column strap on met3 and met4."""
    straps = description["straps"]
    x = straps["columns"][column] + straps["column_width"] / 2
    box = (x - by, straps["rows"][0] - 1.0, x, straps["column_feed"] + 10.0)

    def change(layout, top):
        carve(layout_check.MET3, box)(layout, top)
        carve(layout_check.MET4, box)(layout, top)
    return change


def test_column_strap_just_too_narrow_fails(built, tmp_path, report):
    report("checking that the centre column strap cut 50 nm narrower puts the drop just past 2 mV")
    gds, path = edit(built, tmp_path, narrow_column(described(built), 7, 0.05))
    found = findings_by_name(gds, path)
    assert not found["strap drop"].passed
    assert "worst 2.00" in found["strap drop"].message and "column strap 7" in found["strap drop"].message
    assert found["strap density"].passed


@pytest.mark.parametrize("cuts,worst", [({7: 0.05, 8: 0.1}, 8), ({7: 0.1, 8: 0.05}, 7)],
                         ids=["larger later", "larger first"])
def test_worst_of_two_narrow_columns_is_reported(built, tmp_path, cuts, worst, report):
    report(f"checking that columns cut by {cuts} report column strap {worst}")
    description = described(built)

    def change(layout, top):
        for column, by in cuts.items():
            narrow_column(description, column, by)(layout, top)

    gds, path = edit(built, tmp_path, change)
    assert f"column strap {worst} " in findings_by_name(gds, path)["strap drop"].message


def test_top_strap_just_too_narrow_fails(built, tmp_path, report):
    report("checking that the top strap cut from 14.15 um to 14.0 um puts the drop just past 2 mV")
    straps = described(built)["straps"]
    top = straps["top_y"] + straps["top_width"] / 2
    gds, path = edit(built, tmp_path, carve(layout_check.MET5, (-20.0, top - 0.15, 200.0, top + 1.0)))
    found = findings_by_name(gds, path)["strap drop"]
    assert not found.passed and "worst 2.00" in found.message


def test_missing_column_strap_fails(built, tmp_path, report):
    report("checking that a column strap removed from met3 is reported missing")
    straps = described(built)["straps"]
    x = straps["columns"][3]
    gds, path = edit(built, tmp_path, carve(layout_check.MET3, (x - 3.0, -50.0, x + 3.0, 300.0)))
    found = findings_by_name(gds, path)["strap drop"]
    assert not found.passed and "strap pieces missing, the first: no metal3" in found.message


def test_bus_just_under_its_density_width_fails(built, tmp_path, report):
    report("checking that the D_m0 bus cut from 1.1 um to 1.04 um fails its 1.055 um density width")
    bus = next(item for item in described(built)["straps"]["buses"] if item["name"] == "D_m0")
    x, y = bus["point"]
    gds, path = edit(built, tmp_path, carve(layout_check.MET1, (x - 200.0, y + 0.49, x + 200.0, y + 0.6)))
    found = findings_by_name(gds, path)["bus density"]
    assert not found.passed and "D_m0 1.040 um against 1.055 um" in found.message


GARBLED = [
    ("missing", None, "no description"),
    ("not JSON", "{slots: 1", "cannot read the description"),
    ("a list", "[1, 2]", "is not a table"),
    ("no guard ring", lambda data: data.pop("guard_ring"), "no guard_ring section"),
    ("a text pitch", lambda data: data["guard_ring"].update(tap_pitch="4"), "tap_pitch must be a number"),
    ("no rows", lambda data: data["slots"].pop("rows"), "slots.rows must be a positive integer"),
    ("a short origin", lambda data: data["slots"].update(origin=[1.0]), "slots.origin must be a list of 2"),
    ("two dummy rings", lambda data: data["dummy_ring"].update(rings=2), "knows one dummy ring, not 2"),
    ("an empty path", lambda data: data["guard_ring"].update(path=[0, 0, 0, 5]), "path is empty"),
    ("no straps", lambda data: data.pop("straps"), "no straps section"),
    ("a text row current", lambda data: data["straps"].update(row_current="5e-5"), "row_current must be a number"),
    ("an unknown metal", lambda data: data["straps"].update(column_layers=["metal9"]), "must be one of"),
    ("no buses", lambda data: data["straps"].update(buses=[]), "buses must be a list"),
    ("no strap rows", lambda data: data["straps"].update(rows=[]), "straps.rows must be a list"),
]


@pytest.mark.parametrize("case,change,message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_description_fails(built, tmp_path, case, change, message, report):
    report(f"checking that a description that is {case} fails")
    path = tmp_path / "tail_array.json"
    if isinstance(change, str):
        path.write_text(change)
    elif change is not None:
        data = described(built)
        change(data)
        path.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=message):
        check(built["gds"], path)


def test_command_line_gives_one_error_line(tmp_path, report):
    report("checking that the command prints one error line on a missing GDS")
    result = subprocess.run([sys.executable, "-m", "diomat.layout_check", str(tmp_path / "none.gds"),
                             "--description", str(tmp_path / "none.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: no description at {tmp_path / 'none.json'}; build the cell first"]


@pytest.mark.parametrize("positions,worst,before", [
    ([0.0, 4.0, 8.5, 12.0], 4.5, 1),
    ([12.0, 8.5, 4.0, 0.0], 4.5, 2),
    ([1.0, 4.0, 8.0, 12.0], 5.0, 3),
    ([12.0, 8.0, 4.0, 1.0], 5.0, 0),
    ([0.0, 4.0, 8.0, 12.0], 4.0, 0),
])
def test_worst_gap_picks_the_largest(positions, worst, before, report):
    report(f"checking the worst gap of taps at {positions} on a ring of 16")
    assert worst_gap(positions, 16.0) == (worst, before)


def test_worst_gap_needs_taps(report):
    report("checking that no taps at all is refused")
    with pytest.raises(CheckError):
        worst_gap([], 16.0)
    with pytest.raises(CheckError):
        worst_gap([0.0], 0.0)


def test_along_path_at_the_corners(report):
    report("checking distances along the ring at its four corners")
    path = (0, 0, 10, 20)
    assert layout_check.along_path(0, 0, path, 1) == 0
    assert layout_check.along_path(10, 0, path, 1) == 10
    assert layout_check.along_path(10, 20, path, 1) == 30
    assert layout_check.along_path(0, 20, path, 1) == 40
    assert layout_check.along_path(0, 10, path, 1) == 50
    assert layout_check.along_path(5, 10, path, 1) is None
