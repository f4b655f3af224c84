"""Bias cell layout, as drawn in Python and built through Magic"""

import math
from collections import Counter
from dataclasses import replace

import pytest

from diomat.cells import build
from diomat.cells.dac10_bias import NAME, bias_mirror, dac10_bias
from diomat.checks import layout_check
from diomat.design import bias
from diomat.design.bias import BIAS
from diomat.primitives import resistor
from diomat.primitives.magic import build as magic_build
from diomat.primitives.tail_slot import GEOMETRY

DIFFUSIONS = {"mvndiff": bias.NFET, "mvpdiff": bias.PFET}
TAP_REACH = 15.0


def gates(cell) -> Counter:
    """Every poly finger over diffusion, counted by its diffusion layer, width and length."""
    diffusions = [(layer, rect) for layer, rect in cell.shapes if layer in DIFFUSIONS]
    found = Counter()
    for layer, rect in cell.shapes:
        if layer != "poly":
            continue
        for kind, diffusion in diffusions:
            x1, x2 = max(rect.x1, diffusion.x1), min(rect.x2, diffusion.x2)
            y1, y2 = max(rect.y1, diffusion.y1), min(rect.y2, diffusion.y2)
            if x1 < x2 and y1 < y2:
                found[(kind, round(y2 - y1, 3), round(x2 - x1, 3))] += 1
    return found


def expected(sizes=BIAS) -> Counter:
    """The fingers of every part of the cell, with the mirror's end dummies."""
    found = Counter()
    for part in bias.cell_parts(sizes):
        if not part.resistor:
            kind = "mvndiff" if part.model == bias.NFET else "mvpdiff"
            found[(kind, part.width, part.length)] += part.fingers
    found[("mvndiff", sizes.mirror_finger, sizes.mirror_length)] += 2 * 2
    return found


@pytest.fixture(scope="module")
def cell():
    return dac10_bias()


def test_every_part_is_drawn_with_its_fingers_width_and_length(cell, report):
    report("checking that the drawn fingers are those of diomat.design.bias.cell_parts(), plus the dummies")
    assert gates(cell) == expected()
    bodies = Counter((rect.width, rect.height) for layer, rect in cell.shapes if layer == "xhrpoly")
    wanted = Counter((resistor.WIDTHS[part.model], round(part.length - resistor.EXTRACTED_EXTRA, 3))
                     for part in bias.cell_parts() if part.resistor)
    assert Counter((round(width, 3), round(height, 3)) for width, height in bodies.elements()) == wanted


CHANGES = [
    ("two more VBC cap fingers", {"vbc_cap_fingers": BIAS.vbc_cap_fingers + 2},
     ("mvpdiff", BIAS.cap_finger, BIAS.cap_length), 2),
    ("one more triode finger", {"triode_fingers": BIAS.triode_fingers + 1}, ("mvpdiff", BIAS.triode_finger, 2.0), 1),
    ("two more replica letters", {"replica_letters": BIAS.replica_letters + 2},
     ("mvndiff", BIAS.mirror_finger, BIAS.mirror_length), 4),
    ("four more replica tail units, which dac10_array holds", {"replica_units": BIAS.replica_units + 4},
     ("mvpdiff", GEOMETRY.width, GEOMETRY.length), 0),
]


@pytest.mark.parametrize("case,change,key,more", CHANGES, ids=[case[0] for case in CHANGES])
def test_drawn_gates_follow_the_sizes(cell, case, change, key, more, report):
    report(f"checking that the drawn gates follow {case} in the sizes")
    sizes = replace(BIAS, **change)
    drawn = gates(dac10_bias(sizes))
    assert drawn == expected(sizes)
    assert drawn[key] == gates(cell)[key] + more


def test_ports_are_labelled_once_on_metal(cell, report):
    report("checking one metal label for each of VDD VSS IREF VBP VBC, and plain labels for the mirror's inner nets")
    ports = [item for item in cell.labels if item.port]
    assert Counter(item.text for item in ports) == Counter(bias.PORTS)
    assert all(item.layer in ("metal1", "metal2") for item in cell.labels)
    inner = {item.text for item in cell.labels if not item.port}
    assert inner == {"G", "DA", "DB", "DC"}


def test_mirror_rows_are_the_reversed_pattern(cell, report):
    report("checking that the mirror's second row is its first reversed, with each device's letters split evenly")
    first, second = cell.description["pattern"]
    assert second == first[::-1]
    letters = {part.name[-1]: part.fingers // 2 for part in bias.parts() if part.role == "mirror"}
    assert {letter: first.count(letter) * 2 for letter in letters} == letters
    groups = cell.description["centroid"]["groups"]
    assert [len(group["devices"]) for group in groups] == [3, 3]
    assert groups[1]["devices"] == {"A": "G", "B": "VBP", "C": "VBC"}


def test_bias_mirror_takes_its_nets_from_the_parts(report):
    report("checking the bias mirror's renames and sizes, read from the parts")
    pair = bias_mirror(bias.parts())
    assert dict(pair.nets) == {"VC": "IREF", "OA": "G", "OB": "VBP", "OC": "VBC"}
    assert (pair.finger_width, pair.length, pair.cascode_length) == \
        (BIAS.mirror_finger, BIAS.mirror_length, BIAS.mirror_cascode_length)
    assert pair.units == (BIAS.reference_letters, BIAS.replica_letters, BIAS.vbc_letters)


def test_bias_mirror_refuses_a_cascode_of_other_fingers(report):
    report("checking that a cascode with other fingers than its mirror device cannot be drawn as letters")
    parts = [replace(part, fingers=part.fingers + 2) if part.name == "MKB" else part for part in bias.parts()]
    with pytest.raises(ValueError, match="MNB and MKB do not fit"):
        bias_mirror(parts)


def test_every_p_diffusion_is_near_an_n_tap(cell, report):
    report(f"checking that every point of every p-diffusion lies within {TAP_REACH:g} um of an n-tap")
    taps = [rect for layer, rect in cell.shapes if layer == "mvnsubdiff"]

    def reach(x: float, y: float) -> float:
        return min(math.hypot(max(rect.x1 - x, 0, x - rect.x2), max(rect.y1 - y, 0, y - rect.y2)) for rect in taps)

    worst = 0.0
    for layer, rect in cell.shapes:
        if layer != "mvpdiff":
            continue
        steps_x = max(1, math.ceil(rect.width / 0.5))
        steps_y = max(1, math.ceil(rect.height / 0.5))
        for i in range(steps_x + 1):
            for j in range(steps_y + 1):
                worst = max(worst, reach(rect.x1 + rect.width * i / steps_x, rect.y1 + rect.height * j / steps_y))
    report(f"the farthest p-diffusion point is {worst:.2f} um from an n-tap")
    assert worst < TAP_REACH


def test_one_well_covers_the_pfets_only(cell, report):
    report("checking one n-well over every p-diffusion and n-tap, and no n-diffusion or resistor in it")
    wells = [rect for layer, rect in cell.shapes if layer == "nwell"]
    assert len(wells) == 1
    well = wells[0]
    for layer, rect in cell.shapes:
        inside = well.x1 + 0.33 <= rect.x1 and rect.x2 <= well.x2 - 0.33 and well.y1 + 0.33 <= rect.y1 \
            and rect.y2 <= well.y2 - 0.33
        apart = rect.x2 <= well.x1 or rect.x1 >= well.x2 or rect.y2 <= well.y1 or rect.y1 >= well.y2
        if layer in ("mvpdiff", "mvnsubdiff"):
            assert inside, (layer, rect)
        elif layer in ("mvndiff", "mvpsubdiff", "xhrpoly", "xpc"):
            assert apart, (layer, rect)


def test_resistor_bodies_give_the_model_length(report):
    report("checking the drawn body of a poly resistor, which Magic extracts 0.16 um longer")
    body = resistor.Resistor("sky130_fd_pr__res_high_po_0p35", 5.0)
    assert (body.width, body.body, body.height) == (0.35, 4.84, round(4.84 + 2 * resistor.HEAD, 3))
    with pytest.raises(ValueError, match="not a high-resistance poly model"):
        resistor.Resistor("sky130_fd_pr__res_generic_po", 5.0)
    with pytest.raises(ValueError, match="under the 0.5 um minimum"):
        resistor.Resistor("sky130_fd_pr__res_high_po_2p85", 0.6)


def test_built_cell_passes_the_centroid_check(tmp_path, report):
    report("checking that the bias built through Magic has all three devices of both groups on their centres")
    views = magic_build(dac10_bias(), tmp_path)
    found = {finding.check: finding for finding in layout_check.check(views["gds"], views["description"])}
    assert list(found) == ["centroid mirror", "centroid cascode", "centroid worst"]
    assert all(finding.passed for finding in found.values()), [finding.line() for finding in found.values()]
    assert "C 0.0000 um (dx +0.0000, dy +0.0000, 32 fingers)" in found["centroid mirror"].message


def test_build_knows_the_cell(report):
    report("checking that make layout builds dac10_bias and knows its schematic parts")
    assert build.layouts()[NAME]().name == NAME
    assert build.schematic_parts(NAME) == bias.cell_parts()
