"""Common-centroid check on the built mirror and on copies edited in KLayout"""

import json
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest
from gds_edit import edit, findings_by_name

from diomat.checks import layout_check
from diomat.checks.layout_check import CheckError, centroid_offsets, check, worst_offset
from diomat.primitives.magic import build
from diomat.primitives.mirror import MIRROR_N, Mirror, draw, finger_centres
from diomat.primitives.mirror import reversed_rows

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build mirror_n once through Magic into its own folder."""
    return build(draw(MIRROR_N), tmp_path_factory.mktemp("mirror_n"))


@pytest.fixture(scope="session")
def skewed(tmp_path_factory):
    """Build mirror_n with one unit of each row-1 device swapped, ABBA over BABA."""
    return build(draw(Mirror(pattern=("ABBA", "BABA"))), tmp_path_factory.mktemp("mirror_skewed"))


def described(views) -> dict:
    return json.loads(Path(views["description"]).read_text())


def finger(group: str, device: str, index: int = 0):
    """The planned finger of a device, by its place in the drawing order."""
    found = [(item, x, y) for item, x, y in finger_centres(MIRROR_N)
             if item.group == group and item.device == device]
    return found[index]


def move_finger(group: str, device: str, dx: float, index: int = 0):
    """Move the poly of one finger sideways by dx um."""
    item, x, y = finger(group, device, index)

    def change(layout, top):
        poly = layout.find_layer(*layout_check.POLY)
        moved = 0
        for shape in list(top.shapes(poly).each()):
            box = shape.dbox
            if box.left > x - item.length / 2 - 1e-6 and box.right < x + item.length / 2 + 1e-6 \
                    and box.bottom < y < box.top:
                shape.transform(db.DTrans(dx, 0.0))
                moved += 1
        assert moved == 1
    return change


def test_clean_cell_passes(built, report, capsys):
    report("checking the built mirror_n: both groups on their centres")
    status = layout_check.main([str(built["gds"])])
    out = capsys.readouterr().out
    assert status == 0, out
    for group in ("mirror", "cascode"):
        assert (f"PASS  centroid {group}: A 0.0000 um (dx +0.0000, dy +0.0000, 8 fingers); "
                f"B 0.0000 um (dx +0.0000, dy +0.0000, 8 fingers)") in out
    assert "PASS  centroid worst: 0.0000 um" in out


def test_fingers_are_found_in_the_gds(built, report):
    report("checking that extraction finds 32 fingers and 4 dummies on their planned centres")
    drawing = layout_check.load_layers(built["gds"], "mirror_n")
    fingers, labelled = layout_check.extract_fingers(drawing)
    assert labelled >= set(MIRROR_N.ports)
    found = sorted((round(item.x * drawing.dbu / 2, 4), round(item.y * drawing.dbu / 2, 4)) for item in fingers)
    planned = sorted((x, y) for _, x, y in finger_centres(MIRROR_N))
    assert found == planned
    dummies = [item for item in fingers if item.gate == "VSS"]
    assert len(dummies) == 4 and all(item.nets == ("VSS", "VSS") for item in dummies)


def test_skewed_pattern_fails(skewed, report, capsys):
    report("checking that ABBA over BABA, drawn by the generator, is a quarter unit pitch off in both groups")
    status = layout_check.main([str(skewed["gds"])])
    out = capsys.readouterr().out
    assert status == 1
    for group in ("mirror", "cascode"):
        assert f"FAIL  centroid {group}: A 2.9500 um (dx +2.9500, dy +0.0000, 8 fingers)" in out
    assert "FAIL  centroid worst: 2.9500 um at mirror A" in out


@pytest.mark.parametrize("dx,passed,offset", [(0.080, True, "0.0050"), (0.085, False, "0.0053"),
                                              (-0.085, False, "0.0053")],
                         ids=["at the limit", "just past", "just past, leftward"])
def test_one_finger_moved(built, tmp_path, dx, passed, offset, report):
    report(f"checking that one of 16 fingers moved {dx * 1000:+.0f} nm moves each centroid {offset} um")
    gds, description = edit(built, tmp_path, move_finger("mirror", "A", dx))
    found = findings_by_name(gds, description)
    assert found["centroid mirror"].passed == passed
    assert f"A {offset} um" in found["centroid mirror"].message
    assert f"B {offset} um" in found["centroid mirror"].message
    assert found["centroid cascode"].passed
    assert found["centroid worst"].passed == passed


@pytest.mark.parametrize("lower,upper,worst", [(0.085, 0.130, "0.0081 um at cascode A"),
                                               (0.130, 0.085, "0.0081 um at mirror A")],
                         ids=["cascode worse", "mirror worse"])
def test_worst_of_two_groups_is_reported(built, tmp_path, lower, upper, worst, report):
    report(f"checking a finger moved {lower * 1000:.0f} nm in the mirror and {upper * 1000:.0f} nm in the cascode")

    def change(layout, top):
        move_finger("mirror", "A", lower, index=3)(layout, top)
        move_finger("cascode", "A", upper, index=5)(layout, top)

    gds, description = edit(built, tmp_path, change)
    found = findings_by_name(gds, description)
    assert not found["centroid mirror"].passed and not found["centroid cascode"].passed
    assert found["centroid worst"].message.startswith(worst)


def test_moved_dummy_is_ignored(built, tmp_path, report):
    report("checking that a dummy finger does not count in any group")

    def change(layout, top):
        poly = layout.find_layer(*layout_check.POLY)
        dummy = [(item, x, y) for item, x, y in finger_centres(MIRROR_N) if item.device is None][0]
        item, x, y = dummy
        for shape in list(top.shapes(poly).each()):
            box = shape.dbox
            if abs(box.center().x - x) < 1e-6 and box.bottom < y < box.top:
                shape.transform(db.DTrans(0.1, 0.0))

    gds, description = edit(built, tmp_path, change)
    assert all(item.passed for item in check(gds, description))


@pytest.mark.parametrize("label", ["DA", "VC"])
def test_missing_label_fails(built, tmp_path, label, report):
    report(f"checking that the GDS without its {label} label fails")

    def change(layout, top):
        removed = 0
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string == label:
                    shape.delete()
                    removed += 1
        assert removed == 1

    gds, description = edit(built, tmp_path, change)
    with pytest.raises(CheckError, match=f"no net labelled {label} in the GDS"):
        check(gds, description)


def test_shorted_drains_fail(built, tmp_path, report):
    report("checking that an m1 bar across the DA and DB straps leaves neither net labelled alone")
    da = [item.rect for item in draw(MIRROR_N).labels if item.text == "DA"][0]
    db_strap = [item.rect for item in draw(MIRROR_N).labels if item.text == "DB"][0]
    middle = (da.y1 + da.y2) / 2

    def change(layout, top):
        top.shapes(layout.find_layer(*layout_check.MET1)).insert(db.DBox(db_strap.x1, middle, da.x2, middle + 0.4))

    gds, description = edit(built, tmp_path, change)
    with pytest.raises(CheckError, match=r"no net labelled DA, DB in the GDS \(labelled nets: DA,DB; G;"):
        check(gds, description)


def rewrite(built, tmp_path: Path, change) -> Path:
    data = described(built)
    change(data)
    path = tmp_path / "mirror_n.json"
    path.write_text(json.dumps(data))
    return path


def add_device(name: str, net: str, group: int = 0):
    return lambda data: data["centroid"]["groups"][group]["devices"].update({name: net})


def test_device_without_fingers_fails(built, tmp_path, report):
    report("checking that a described device with no finger on its drain fails")
    path = rewrite(built, tmp_path, add_device("C", "OA"))
    with pytest.raises(CheckError, match="group mirror: no finger found for C"):
        check(built["gds"], path)


def test_finger_on_two_drains_fails(built, tmp_path, report):
    report("checking that a finger whose source and drain are both described drains fails")
    path = rewrite(built, tmp_path, lambda data: data["centroid"]["groups"][0]["devices"].update(B="VSS"))
    with pytest.raises(CheckError, match="on G joins 2 of the drains DA, VSS"):
        check(built["gds"], path)


def test_finger_on_no_drain_fails(built, tmp_path, report):
    report("checking that a finger of the group's gate on none of its drains fails")
    path = rewrite(built, tmp_path, lambda data: data["centroid"]["groups"][0]["devices"].update(B="OA"))
    with pytest.raises(CheckError, match="on G joins 0 of the drains DA, OA"):
        check(built["gds"], path)


GARBLED = [
    ("without a centroid section", lambda data: data.pop("centroid"), "no centroid section"),
    ("with no groups", lambda data: data["centroid"].update(groups=[]), "must be a list of groups"),
    ("with a text for groups", lambda data: data["centroid"].update(groups="mirror"), "must be a list of groups"),
    ("with a group that is a list", lambda data: data["centroid"]["groups"].append([]), r"groups\[2\] is not a table"),
    ("without a gate", lambda data: data["centroid"]["groups"][0].pop("gate"), r"groups\[0\].gate must be"),
    ("with a numeric drain", add_device("C", 3), r"devices.C must be a net"),
    ("with a blank drain", add_device("C", " "), r"devices.C must be a net"),
    ("with one device", lambda data: data["centroid"]["groups"][1].update(devices={"A": "OA"}),
     "at least two devices"),
    ("with a drain named twice", add_device("C", "DA"), "names one net twice"),
    ("with the gate as a drain", add_device("C", "G"), "names one net twice"),
    ("with a group named twice", lambda data: data["centroid"]["groups"][1].update(name="mirror"),
     "group mirror is named twice"),
]


@pytest.mark.parametrize("case,change,message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_description_fails(built, tmp_path, case, change, message, report):
    report(f"checking that a description {case} fails")
    with pytest.raises(CheckError, match=message):
        check(built["gds"], rewrite(built, tmp_path, change))


def test_command_line_gives_one_error_line(built, tmp_path, report):
    report("checking that the command prints one error line on a missing label")

    def change(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string == "OB":
                    shape.delete()

    gds, description = edit(built, tmp_path, change)
    result = subprocess.run([sys.executable, "-m", "diomat.checks.layout_check", str(gds)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["error: group cascode: no net labelled OB in the GDS "
                                          "(labelled nets: DA; DB; G; OA; VC; VSS)"]


def test_pfet_pair_passes(tmp_path, report):
    report("checking that the pfet variant, built through Magic, extracts as PMOS fingers on their centres")
    pair = Mirror(name="mirror_p", kind="pfet")
    views = build(draw(pair), tmp_path)
    drawing = layout_check.load_layers(views["gds"], "mirror_p")
    section = layout_check.CHECKS["centroid"][0](described(views))
    found = layout_check.check_centroid(drawing, section, GRID)
    assert [item.check for item in found] == ["centroid mirror", "centroid cascode", "centroid worst"]
    assert all(item.passed for item in found), [item.line() for item in found]
    fingers, _ = layout_check.extract_fingers(drawing)
    assert len(fingers) == 36 and sum(item.gate == "VDD" for item in fingers) == 4


def test_offsets_with_unequal_finger_counts(report):
    report("checking the offsets of three fingers of A against one of B")
    found = centroid_offsets({"A": [(0, 0), (2, 0), (4, 0)], "B": [(10, 4)]})
    assert found == {"A": (Fraction(-2), Fraction(-1)), "B": (Fraction(6), Fraction(3))}


@pytest.mark.parametrize("offsets,worst", [
    ({"A": (Fraction(3), Fraction(0)), "B": (Fraction(0), Fraction(-4))}, ("B", 16)),
    ({"B": (Fraction(0), Fraction(-4)), "A": (Fraction(3), Fraction(0))}, ("B", 16)),
    ({"A": (Fraction(5), Fraction(0)), "B": (Fraction(0), Fraction(-4))}, ("A", 25)),
    ({"B": (Fraction(0), Fraction(-4)), "A": (Fraction(5), Fraction(0))}, ("A", 25)),
    ({"A": (Fraction(3), Fraction(4)), "B": (Fraction(-5), Fraction(0))}, ("A", 25)),
])
def test_worst_offset_picks_the_largest(offsets, worst, report):
    report(f"checking the worst of {', '.join(f'{key} ({float(dx):+g}, {float(dy):+g})' for key, (dx, dy) in offsets.items())}")
    assert worst_offset(offsets) == worst


def test_offsets_need_fingers(report):
    report("checking that a device with no finger, or no device at all, is refused")
    with pytest.raises(CheckError):
        centroid_offsets({"A": [(0, 0)], "B": []})
    with pytest.raises(CheckError):
        centroid_offsets({})
    with pytest.raises(CheckError):
        worst_offset({})


THREE = {"devices": ("A", "B", "C"), "units": (2, 2, 4)}


@pytest.fixture(scope="session")
def three(tmp_path_factory):
    """Build three devices, named mirror_n for the check, in reversed rows and with one letter moved."""
    rows = reversed_rows(THREE["devices"], THREE["units"])
    clean = build(draw(Mirror(pattern=rows, **THREE)), tmp_path_factory.mktemp("three"))
    moved = build(draw(Mirror(pattern=(rows[0], "CBCA"), **THREE)),
                  tmp_path_factory.mktemp("three_moved"))
    return rows, clean, moved


def test_three_devices_in_reversed_rows_pass(three, report, capsys):
    rows, clean, _ = three
    report(f"checking that {rows[0]} over {rows[1]} puts all three devices of both groups on their centres")
    assert rows == ("CABC", "CBAC")
    status = layout_check.main([str(clean["gds"])])
    out = capsys.readouterr().out
    assert status == 0, out
    for group in ("mirror", "cascode"):
        assert (f"PASS  centroid {group}: A 0.0000 um (dx +0.0000, dy +0.0000, 4 fingers); "
                f"B 0.0000 um (dx +0.0000, dy +0.0000, 4 fingers); "
                f"C 0.0000 um (dx +0.0000, dy +0.0000, 8 fingers)") in out


def test_three_devices_with_one_letter_moved_fail(three, report, capsys):
    report("checking that CABC over CBCA puts A half a letter pitch off centre and C a quarter the other way")
    _, _, moved = three
    status = layout_check.main([str(moved["gds"])])
    out = capsys.readouterr().out
    assert status == 1
    for group in ("mirror", "cascode"):
        assert (f"FAIL  centroid {group}: A 5.9000 um (dx +5.9000, dy +0.0000, 4 fingers); "
                f"B 0.0000 um (dx +0.0000, dy +0.0000, 4 fingers); "
                f"C 2.9500 um (dx -2.9500, dy +0.0000, 8 fingers)") in out
    assert "FAIL  centroid worst: 5.9000 um at mirror A" in out
