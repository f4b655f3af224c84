"""Tail array test cell, its dummy ring and its guard ring, as drawn in Python"""

from collections import Counter

import pytest

from diomat.cells import tail_array as array
from diomat.design.sizes import UNIT_CURRENT
from diomat.primitives import placer
from diomat.primitives.dummy_ring import dummy_ring, ring_slots
from diomat.primitives.guard_ring import TAP, TAP_PITCH, guard_ring, plan
from diomat.primitives.magic import Layout, Rect
from diomat.primitives.straps import VIA_OHM, Mesh, via_span, vias_needed
from diomat.primitives.tail_slot import GEOMETRY, draw_pair


@pytest.fixture(scope="module")
def cell():
    return array.tail_array()


def inside(inner: Rect, outer: Rect) -> bool:
    return outer.x1 <= inner.x1 and outer.y1 <= inner.y1 and inner.x2 <= outer.x2 and inner.y2 <= outer.y2


def test_committed_schematic_is_current(report):
    report("checking that spice/tail_array.spice is what the generator writes")
    assert array.SCHEMATIC.read_text() == array.schematic_text()


def test_schematic_lists_every_cell_with_its_units(report):
    report("checking one tail device a cell and one for the replica, its units as m, the replica's drain on RT")
    lines = [line for line in array.schematic_text().splitlines() if line.startswith("XM")]
    assert len(lines) == 38
    units = {line.split()[0][2:]: int(line.split("m=")[1]) for line in lines}
    assert units == {name: count for name, count in placer.UNITS.items() if name not in placer.TIED}
    assert sum(units.values()) == 1023 + 8
    assert lines[-1].split()[1] == "RT"


def test_column_pitch_follows_the_tracks(report):
    report("checking the pair column pitch of both sequences")
    assert array.column_pitch(placer.generate("split and shift")) == 6.35
    # row order needs 33 tracks in its first four columns: 32 * 0.35 + 0.74 rounded up to 0.05
    assert array.column_pitch(placer.generate("row order")) == 11.95


def test_lane_clears_the_tracks_on_both_sides(report):
    report("checking the VDD lane's met2 pad against the last track and the next column's first")
    pitch = 6.35
    lane = array.lane_offset(pitch)
    last_track = array.TRACK_FIRST + 16 * array.TRACK_PITCH + array.TRACK / 2
    next_track = pitch + array.TRACK_FIRST - array.TRACK / 2
    assert lane - array.LANE_PAD / 2 - last_track >= array.M2_SPACE - 1e-9
    assert next_track - (lane + array.LANE_PAD / 2) >= array.M2_SPACE - 1e-9


def test_every_unit_is_drawn(cell, report):
    report("checking 1056 slots and 204 ring dummy fingers on the diffusions")
    diffusions = [rect for layer, rect in cell.shapes if layer == "mvpdiff"]
    assert len(diffusions) == 528 + len(ring_slots(33, 16))
    assert len(ring_slots(33, 16)) == 2 * 18 + 2 * 33
    assert all(abs(rect.width - GEOMETRY.span) < 1e-9 and abs(rect.height - GEOMETRY.width) < 1e-9
               for rect in diffusions)


def test_every_cell_reaches_its_port(cell, report):
    report("checking one labelled channel bus for each of the 37 cells and for the replica")
    labels = Counter(item.text for item in cell.labels)
    assert set(labels) == set(array.PORTS)
    # VDD is labelled at both ends of the top strap
    assert labels.pop("VDD") == 2
    assert all(count == 1 for count in labels.values())


def test_drain_vias_match_the_pairs(cell, report):
    report("checking a via1 in a jog for every pair with a drain and one via2 for every track at its channel bus")
    placement = placer.generate("split and shift")
    drains = sum(1 for slot in placement.slots.values() for owner in {slot.left, slot.right}
                 if owner not in placer.TIED)
    tracks = sum(len(placement.cells_in_column(column)) for column in range(16))

    # the VDD stacks stand in the lanes, and the drains' vias everywhere else
    lanes = cell.description["straps"]["columns"]
    jogs = [rect for layer, rect in cell.shapes if layer == "via1"
            if all(abs((rect.x1 + rect.x2) / 2 - lane) > 1e-6 for lane in lanes)]
    assert len(jogs) == drains

    # every track carries at most two pairs, which one via2 takes at 125 C
    channel = [rect for layer, rect in cell.shapes if layer == "via2" and rect.y2 < 0]
    assert len(channel) == tracks
    assert vias_needed("via2", 4 * UNIT_CURRENT) == 1


def test_straps_follow_the_shares(cell, report):
    straps = cell.description["straps"]
    column, top = straps["column_width"], straps["top_width"]
    cuts = {**straps["stack_cuts"], "via4": straps["feed_cuts"]}
    report(f"checking column straps of {column} um, a top strap of {top} um and cuts {cuts} against the shares")
    mesh = Mesh(tuple(straps["columns"]), tuple(straps["rows"]), straps["row_current"],
                straps["column_feed"], tuple(straps["top_feeds"]))
    assert mesh.total_current == pytest.approx(1056 * UNIT_CURRENT)

    # the column straps take what the pitch leaves beside wide metal, short of their share
    assert column == round(6.35 - array.WIDE_SPACE, 3) < mesh.column_width(0.6e-3)
    assert mesh.column_drop(column) > 0.6e-3

    # the stacks keep to their share in series, with the cuts that the current needs
    series = (sum(VIA_OHM[via] / cuts[via] for via in ("via1", "via2", "via3")) * mesh.row_current
              + VIA_OHM["via4"] / cuts["via4"] * mesh.column_current)
    assert series <= 0.8e-3
    assert all(cuts[via] >= vias_needed(via, mesh.row_current) for via in ("via1", "via2", "via3"))
    assert cuts["via4"] >= vias_needed("via4", mesh.column_current)

    # the top strap meets its share and grows no further than the grid model needs
    assert top >= mesh.top_width(0.6e-3)
    assert float(mesh.drawn_drops(column, top, 0.8, cuts).max()) <= 2e-3
    assert float(mesh.drawn_drops(column, round(top - 0.05, 3), 0.8, cuts).max()) > 2e-3

    # the drawn straps and feeds
    metal3 = [rect for layer, rect in cell.shapes if layer == "metal3" and rect.y1 > 0]
    assert len(metal3) == 16 and all(abs(rect.width - column) < 1e-9 for rect in metal3)
    metal5 = [rect for layer, rect in cell.shapes if layer == "metal5"]
    assert len(metal5) == 1 and abs(metal5[0].height - top) < 1e-9
    via4 = [rect for layer, rect in cell.shapes if layer == "via4"]
    assert len(via4) == 16 and all(abs(rect.width - via_span("via4", cuts["via4"])) < 1e-9 for rect in via4)


def inside_by(inner: Rect, outer: Rect, x: float, y: float) -> bool:
    """inner lies inside outer with at least x to spare on the left and right and y below and above."""
    return (outer.x1 + x <= inner.x1 + 1e-9 and inner.x2 <= outer.x2 - x + 1e-9
            and outer.y1 + y <= inner.y1 + 1e-9 and inner.y2 <= outer.y2 - y + 1e-9)


def test_stacks_fit_the_lane_and_the_rail(cell, report):
    straps = cell.description["straps"]
    x, y = straps["columns"][7], straps["rows"][0]
    report(f"checking the via stack at ({x}, {y}) against the lane, the rail, the strap and the kit's enclosures")

    def near(layer: str) -> list:
        return [rect for name, rect in cell.shapes if name == layer and rect.x1 < x < rect.x2 and rect.y1 < y < rect.y2]

    via1, via2, via3, pad = near("via1"), near("via2"), near("via3"), near("metal2")
    rails = [rect for rect in near("metal1") if rect.height == pytest.approx(0.8)]
    strap = [rect for rect in near("metal3") if rect.width > 1.0]
    assert len(via1) == len(via2) == len(via3) == len(pad) == len(rails) == len(strap) == 1

    # via1 and via2 inside the lane's pad, met2 0.03 past via1 across and 0.045 past via2 along
    assert pad[0].width == pytest.approx(array.LANE_PAD) and abs(pad[0].x1 + pad[0].x2 - 2 * x) < 1e-9
    assert inside_by(via1[0], pad[0], array.V1_OVER, 0.0) and inside_by(via2[0], pad[0], 0.0, array.V2_OVER)

    # the pad and every via area within the rail's height, via3 0.03 inside the strap
    assert inside_by(Rect(pad[0].x1, pad[0].y1, pad[0].x2, pad[0].y2), rails[0], 0.0, 0.0)
    assert inside_by(via1[0], rails[0], 0.0, 0.0) and inside_by(via3[0], rails[0], 0.0, 0.0)
    assert inside_by(via3[0], strap[0], array.V3_OVER, 0.0)

    # the description's windows hold the drawn areas
    for via, rect in (("via1", via1[0]), ("via2", via2[0]), ("via3", via3[0])):
        x1, y1, x2, y2 = straps["stack_windows"][via]
        assert inside_by(rect, Rect(x + x1, y + y1, x + x2, y + y2), 0.0, 0.0)


def test_cut_limits_of_the_lane(report):
    report("checking the most cuts across and along each via area beside a 5.95 um strap")
    assert array.cut_limits(5.95) == {"via1": (1, 2), "via2": (1, 2), "via3": (14, 2), "via4": (3, 1)}
    assert array.drawable(3, 2) == [1, 2, 3, 4, 6]
    assert array.array_shape("via3", 16, 14, 2) == (8, 2)
    assert array.array_shape("via1", 2, 1, 2) == (1, 2)
    with pytest.raises(ValueError, match="do not fit"):
        array.array_shape("via1", 3, 1, 2)


def test_guard_ring_taps_at_their_pitch(report):
    report("checking that the tap path's sides are whole pitches with a tap at every pitch")
    ring = plan(Rect(0.0, 0.0, 10.1, 21.0))
    assert ring.path.width % TAP_PITCH == pytest.approx(0.0, abs=1e-9)
    assert ring.path.height % TAP_PITCH == pytest.approx(0.0, abs=1e-9)
    centres = ring.tap_centres()
    assert len(centres) == len(set(centres)) == 2 * (ring.path.width + ring.path.height) / TAP_PITCH
    for (x1, y1), (x2, y2) in zip(centres, centres[1:] + centres[:1]):
        assert abs(x2 - x1) + abs(y2 - y1) == pytest.approx(TAP_PITCH)


def test_guard_ring_encloses_its_content(report):
    report("checking the n-well over the taps and the p+ ring outside it")
    inner = Rect(0.0, 0.0, 10.1, 21.0)
    ring = plan(inner)
    assert inside(inner.grown(1.5), ring.path.grown(-TAP / 2))
    assert inside(ring.path.grown(TAP / 2), ring.well)
    assert inside(ring.well, ring.outer.grown(-0.6))
    cell = guard_ring(ring)
    labels = {item.text for item in cell.labels}
    assert labels == {"VSS"}


def test_dummy_ring_cell(report):
    report("checking the dummy ring on its own: two fingers a slot, all tied")
    cell = dummy_ring(4, 3, 6.0, 0.325)
    assert len([1 for layer, _ in cell.shapes if layer == "mvpdiff"]) == len(ring_slots(4, 3)) == 2 * 5 + 2 * 4
    # no drain goes to a track: nothing but m1, li and the device layers
    assert not any(layer in ("metal2", "via1") for layer, _ in cell.shapes)


def test_description(cell, report):
    report("checking the description that the layout check reads")
    described = cell.description
    assert described["slots"]["rows"] == 33 and described["slots"]["columns"] == 16
    assert described["slots"]["origin"] == [6.35, GEOMETRY.row_pitch]
    assert described["slots"]["pitch"] == [6.35, GEOMETRY.row_pitch]
    assert described["guard_ring"]["tap_pitch"] == TAP_PITCH
    box = cell.bbox()
    assert box.width * box.height < 0.25e6


def test_row_order_can_be_drawn(report):
    report("checking that the placer's other sequence draws as well")
    cell = array.tail_array(placer.generate("row order"))
    assert len([1 for layer, _ in cell.shapes if layer == "mvpdiff"]) == 630
    assert cell.description["sequence"] == "row order"


def test_replica_bus_is_labelled_for_the_bias(cell, report):
    buses = {bus["name"]: bus for bus in cell.description["straps"]["buses"]}
    report(f"replica bus RT at {buses['RT']['point']}, carrying {buses['RT']['current'] * 1e6:.1f} uA")
    assert buses["RT"]["current"] == pytest.approx(8 * UNIT_CURRENT)
    assert "D_replica" not in buses
    channel = [bus for bus in buses.values() if bus["direction"] == "horizontal"]
    assert all(bus["point"][1] < GEOMETRY.row_pitch for bus in channel)


def test_pair_of_two_cells_is_refused(report):
    report("checking that a pair of two cells, whose drains would share the jog band, is not drawn")
    with pytest.raises(ValueError, match="one unit must be a spare"):
        draw_pair(Layout("pair"), 0.0, 0.0, "b1", "b2")
    assert set(draw_pair(Layout("pair"), 0.0, 0.0, "b1", placer.SPARE)) == {"b1"}
    assert set(draw_pair(Layout("pair"), 0.0, 0.0, "m0", "m0")) == {"m0"}
