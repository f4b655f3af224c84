"""Layout check on the built tail array and on copies edited in KLayout"""

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from gds_edit import carve, edit, findings_by_name

from diomat.cells.tail_array import tail_array
from diomat.checks import layout_check
from diomat.checks.layout_check import CheckError, check, worst_gap
from diomat.primitives.magic import build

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
    assert "PASS  grid drop: worst 1.999 mV at column strap 7, row 0, limit 2.000 mV" in out
    assert "strap model 1.268 mV at column strap 7, not held" in out
    assert "PASS  strap density" in out and "PASS  bus density: 39 buses" in out
    assert "PASS  via density: fewest cuts: via1 2 against 1" in out and "via4 3 against 3" in out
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
    report("checking that a description of a cell with no known checks and no mesh fails")
    description = tmp_path / "other.json"
    data = described(built)
    data["cell"] = "other_array"
    data.pop("straps")
    description.write_text(json.dumps(data))
    with pytest.raises(CheckError, match="no checks are known for cell other_array"):
        check(built["gds"], description)


def test_mesh_of_any_cell_is_checked(built, tmp_path, report):
    report("checking that another cell whose description has a straps section gets the mesh check alone")
    gds, description = edit(built, tmp_path, lambda layout, top: top.__setattr__("name", "other_array"))
    data = described(built)
    data["cell"] = "other_array"
    description.write_text(json.dumps(data))
    found = findings_by_name(gds, description)
    assert set(found) == {"grid drop", "strap density", "via density", "bus density"}
    assert all(finding.passed for finding in found.values())


def narrow_column(description: dict, column: int, by: float):
    """Cut by um off the right edge of one column strap on met3 and met4."""
    straps = description["straps"]
    x = straps["columns"][column] + straps["column_width"] / 2
    box = (x - by, straps["rows"][0] - 1.0, x, straps["column_feed"] + 10.0)

    def change(layout, top):
        carve(layout_check.MET3, box)(layout, top)
        carve(layout_check.MET4, box)(layout, top)
    return change


def worst_drop(found) -> float:
    """The grid model's worst drop in mV from a grid drop finding."""
    return float(re.search(r"worst (\d+\.\d+) mV", found.message).group(1))


def test_column_strap_just_too_narrow_fails(built, tmp_path, report):
    gds, path = edit(built, tmp_path, narrow_column(described(built), 7, 0.1))
    found = findings_by_name(gds, path)
    report(f"centre column strap 100 nm narrower: {found['grid drop'].message}")
    assert not found["grid drop"].passed
    assert 2.0 < worst_drop(found["grid drop"]) <= 2.002 and "column strap 7, row 0" in found["grid drop"].message
    assert found["strap density"].passed


@pytest.mark.parametrize("cuts,worst", [({6: 1.0, 8: 2.0}, 8), ({6: 2.0, 8: 1.0}, 6)],
                         ids=["larger later", "larger first"])
def test_worst_of_two_narrow_columns_is_reported(built, tmp_path, cuts, worst, report):
    report(f"checking that columns cut by {cuts} report column strap {worst}")
    description = described(built)

    def change(layout, top):
        for column, by in cuts.items():
            narrow_column(description, column, by)(layout, top)

    gds, path = edit(built, tmp_path, change)
    assert f"column strap {worst}, row 0" in findings_by_name(gds, path)["grid drop"].message


def test_top_strap_just_too_narrow_fails(built, tmp_path, report):
    straps = described(built)["straps"]
    top = straps["top_y"] + straps["top_width"] / 2
    gds, path = edit(built, tmp_path, carve(layout_check.MET5, (-20.0, top - 0.1, 200.0, top + 1.0)))
    found = findings_by_name(gds, path)["grid drop"]
    report(f"top strap cut from {straps['top_width']} um by 100 nm: {found.message}")
    assert not found.passed and 2.0 < worst_drop(found) <= 2.002


def test_missing_column_strap_fails(built, tmp_path, report):
    report("checking that a column strap removed from met3 is reported missing")
    straps = described(built)["straps"]
    x = straps["columns"][3]
    gds, path = edit(built, tmp_path, carve(layout_check.MET3, (x - 3.0, -50.0, x + 3.0, 300.0)))
    found = findings_by_name(gds, path)["grid drop"]
    assert not found.passed and "strap pieces missing, the first: no metal3" in found.message


def test_top_strap_short_of_a_feed_fails(built, tmp_path, report):
    report("checking that a top strap cut back from its left feed is reported short of it")
    straps = described(built)["straps"]
    left = straps["top_feeds"][0]
    gds, path = edit(built, tmp_path, carve(layout_check.MET5, (left - 1.0, 200.0, left + 1.0, 300.0)))
    found = findings_by_name(gds, path)["grid drop"]
    assert not found.passed and "short of its feeds" in found.message


def drop_cut(layer: tuple, x: float, y: float):
    """Return a change that deletes the one cut of a via layer whose box holds (x, y)."""
    def change(layout, top):
        index = layout.find_layer(*layer)
        point = db.DPoint(x, y)
        hits = [shape for shape in top.shapes(index).each() if shape.dbox.contains(point)]
        assert len(hits) == 1, hits
        hits[0].delete()
    return change


def stack_cuts(layout, top, layer: tuple, x: float, y: float) -> list:
    """Centres of the cuts of a via layer within 0.4 um of a stack's centre."""
    index = layout.find_layer(*layer)
    box = db.DBox(x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    return [shape.dbox.center() for shape in top.shapes(index).each() if box.contains(shape.dbox.center())]


def test_stack_one_cut_short_fails(built, tmp_path, report):
    straps = described(built)["straps"]
    x, y = straps["columns"][7], straps["rows"][0]

    def change(layout, top):
        cuts = stack_cuts(layout, top, layout_check.VIA1, x, y)
        assert len(cuts) == straps["stack_cuts"]["via1"] == 2
        drop_cut(layout_check.VIA1, cuts[0].x, cuts[0].y)(layout, top)

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)
    report(f"one via1 cut fewer in the worst stack: {found['grid drop'].message}")
    assert not found["grid drop"].passed
    assert 2.0 < worst_drop(found["grid drop"]) <= 2.02 and "column strap 7, row 0" in found["grid drop"].message
    assert found["via density"].passed and "via1 1 against 1 at column strap 7, row 0" in found["via density"].message


@pytest.mark.parametrize("via,layer", [("via1", layout_check.VIA1), ("via2", layout_check.VIA2),
                                       ("via3", layout_check.VIA3)])
def test_missing_stack_level_fails(built, tmp_path, via, layer, report):
    report(f"checking that a stack without its {via} fails as missing, not as a short")
    straps = described(built)["straps"]
    x, y = straps["columns"][3], straps["rows"][5]

    def change(layout, top):
        for cut in stack_cuts(layout, top, layer, x, y):
            drop_cut(layer, cut.x, cut.y)(layout, top)

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)["grid drop"]
    assert not found.passed
    assert f"1 via levels missing from the 528 stacks and 16 feeds, the first: no {via} in the stack of " \
           f"column strap 3, row 5 at ({x:.3f}, {y:.3f})" in found.message


def feed_cuts(straps: dict, column: int, count: int):
    """Return a change that deletes count via4 cuts from one column's feed."""
    x, y = straps["columns"][column], straps["column_feed"]

    def change(layout, top):
        for offset in (-1.6, 0.0, 1.6)[:count]:
            drop_cut(layout_check.VIA4, x + offset, y)(layout, top)
    return change


def test_missing_feed_fails(built, tmp_path, report):
    report("checking that a column strap without its via4 feed fails as missing")
    straps = described(built)["straps"]
    gds, path = edit(built, tmp_path, feed_cuts(straps, 2, 3))
    found = findings_by_name(gds, path)["grid drop"]
    assert not found.passed and "the first: no via4 in the feed of column strap 2" in found.message


@pytest.mark.parametrize("short,least", [({4: 1, 12: 2}, 12), ({4: 2, 12: 1}, 4)], ids=["fewer later", "fewer first"])
def test_feed_short_of_its_density_fails(built, tmp_path, short, least, report):
    straps = described(built)["straps"]

    def change(layout, top):
        for column, count in short.items():
            feed_cuts(straps, column, count)(layout, top)

    gds, path = edit(built, tmp_path, change)
    found = findings_by_name(gds, path)["via density"]
    report(f"feeds short by {short}: {found.message}")
    assert not found.passed and f"via4 1 against {straps['feed_cuts']} in the feed of column strap {least}" in found.message


def test_bus_just_under_its_density_width_fails(built, tmp_path, report):
    report("checking that the met3 D_m0 bus cut from 0.45 um to 0.43 um fails its 0.434 um density width")
    bus = next(item for item in described(built)["straps"]["buses"] if item["name"] == "D_m0")
    x, y = bus["point"]
    gds, path = edit(built, tmp_path, carve(layout_check.MET3, (x - 200.0, y + 0.205, x + 200.0, y + 0.3)))
    found = findings_by_name(gds, path)["bus density"]
    assert not found.passed and "D_m0 0.430 um against 0.434 um" in found.message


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
    ("no stack windows", lambda data: data["straps"].pop("stack_windows"), "stack_windows must map via1"),
    ("no via2 window", lambda data: data["straps"]["stack_windows"].pop("via2"),
     "stack_windows.via2 must be a list of 4"),
    ("an empty via3 window", lambda data: data["straps"]["stack_windows"].update(via3=[1.0, -0.4, -1.0, 0.4]),
     "stack_windows.via3 is empty"),
    ("a short feed window", lambda data: data["straps"].update(feed_window=[-1.0, 1.0]), "feed_window must be a list"),
    ("no top feeds", lambda data: data["straps"].pop("top_feeds"), "top_feeds must be a list"),
    ("an unknown rail metal", lambda data: data["straps"].update(rail_layer="li"), "rail_layer must be one of"),
    ("a text rail width", lambda data: data["straps"].update(rail_width="0.8"), "rail_width must be a number"),
    ("no rail width", lambda data: data["straps"].update(rail_width=0.0), "rail_width must be positive"),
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
    result = subprocess.run([sys.executable, "-m", "diomat.checks.layout_check", str(tmp_path / "none.gds"),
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
