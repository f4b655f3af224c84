"""Current-cell array: the cascode row, the channel and the schematic"""

import json
import math
from pathlib import Path

import pytest
from gds_edit import carve, edit, findings_by_name

from diomat.cells import dac10_array as array
from diomat.checks import layout_check
from diomat.checks.layout_check import CheckError, check
from diomat.design import bias, segmentation, sizes
from diomat.primitives import cascode_row, placer
from diomat.primitives.magic import Rect
from diomat.primitives.straps import density_width
from diomat.schematics import dac10
from diomat.schematics.unit_cells import expand_bus


@pytest.fixture(scope="module")
def cell():
    return array.dac10_array()


GRID = 0.005


def test_array_schematic_holds_the_replica(report):
    report("checking that the dac10 array schematic holds the bias's replica and the bias cell does not")
    parts = {part.name: part for part in bias.replica_parts()}
    assert set(parts) == {"MRT", "MRC"}
    array_devices = {device.name: device for device in dac10.array_devices()}
    bias_devices = {device.name for device in dac10.bias_devices()}
    for name, part in parts.items():
        device = array_devices[f"X{name}"]
        assert device.nodes == part.nets
        assert dict(device.values) == {"L": part.length, "W": part.width, "nf": 1, "m": part.fingers}
        assert f"X{name}" not in bias_devices
    assert parts["MRT"].nets[0] == "RT" and parts["MRC"].nets[:3] == ("VBP", "VBC", "RT")


def test_row_plans_follow_the_schematic(report):
    report("checking each cell of the row against the fingers and nets of the dac10 array schematic")
    devices = {device.name: device for device in dac10.array_devices()}
    plans = cascode_row.plans()
    for cell in segmentation.CELLS:
        plan = plans[cell.name]
        cascode = dict(devices[f"XMC_{cell.name}"].values)
        switch = dict(devices[f"XMSP_{cell.name}"].values)
        assert (cascode["W"], cascode["m"]) == (plan.cascode.width, plan.cascode.count)
        assert (switch["W"], switch["m"]) == (plan.switch.width, plan.switch.count)
        assert (plan.on, plan.off) == (cell.on, cell.off)
    replica = dict(devices["XMRC"].values)
    assert (replica["W"], replica["m"]) == (plans["replica"].cascode.width, plans["replica"].cascode.count)


def test_fingers_stay_within_the_model_bins(report):
    report("checking that no finger passes 80 um and that an MSB cell has 8 cascode and 2 x 4 switch fingers")
    plans = cascode_row.plans()
    for plan in plans.values():
        assert plan.cascode.width <= segmentation.MAX_FINGER
        assert plan.switch is None or plan.switch.width <= segmentation.MAX_FINGER
    msb = plans["m0"]
    assert (msb.cascode.count, msb.cascode.width) == (8, 80.0)
    assert (msb.switch.count, msb.switch.width) == (4, 80.0)
    assert msb.tiers == [3, 3, 2]
    assert plans["s0"].tiers == [0, 0, 2] and plans["b1"].tiers == [0, 0, 1]
    assert plans["replica"].switch is None and plans["replica"].drain == "VBP"


def test_drawn_fingers_match_the_plans(cell, report):
    report("checking the poly fingers over the row's diffusion against the planned count and widths")
    row_top = min(rect.y1 for rect in array.channel_buses(cell).values())
    diffusions = [rect for layer, rect in cell.shapes if layer == "mvpdiff" and rect.y2 < row_top]
    heights = sorted({round(rect.height, 3) for rect in diffusions})
    assert heights == [10.0, 20.0, 40.0, 80.0]
    gates = 0
    for layer, rect in cell.shapes:
        if layer != "poly" or rect.y2 > row_top:
            continue
        gates += sum(1 for diffusion in diffusions if diffusion.x1 < rect.x1 and rect.x2 < diffusion.x2
                     and rect.y1 < diffusion.y1 and diffusion.y2 < rect.y2)
    parts = array.device_parts()
    assert gates == parts["cascodes"] + parts["switches"] == 519
    assert sum(parts.values()) == 1779


def test_ports_are_labelled_and_the_drain_buses_are_not(cell, report):
    report("checking that every port is labelled once, VDD at both ends, and the drain buses as plain labels")
    ports = [label.text for label in cell.labels if label.port]
    assert set(ports) == set(array.PORTS)
    assert ports.count("VDD") == 2
    assert all(ports.count(name) == 1 for name in array.PORTS if name != "VDD")
    plain = {label.text for label in cell.labels if not label.port}
    assert plain == {f"D_{name}" for name in placer.CELLS} | {"RT"}
    assert array.PORTS == [name for port in dac10.PORTS[array.NAME] for name in expand_bus(port)]


def test_gate_ports_sit_on_m2_at_the_lower_edge(cell, report):
    report("checking that each switch gate port is on metal2 at the cell's lower edge")
    bottom = cell.bbox().y1
    gates = [label for label in cell.labels if "[" in label.text]
    assert len(gates) == 2 * len(segmentation.CELLS)
    for label in gates:
        assert label.layer == "metal2"
        assert abs(label.rect.y1 - bottom) < 1e-6, label.text


def test_every_riser_lands_on_its_own_bus(cell, report):
    report("checking that each source riser reaches its channel bus through a via3 and touches no other riser")
    buses = array.channel_buses(cell)
    risers = [rect for layer, rect in cell.shapes if layer == "metal4" and rect.height > 20 and rect.width < 1]
    via3 = [rect for layer, rect in cell.shapes if layer == "via3"]
    for net, bus in buses.items():
        if not (net.startswith("D_") or net == "RT"):
            continue
        landed = [rect for rect in via3 if bus.y1 <= rect.y1 and rect.y2 <= bus.y2]
        assert len(landed) == 1, net
        grown = [rect for layer, rect in cell.shapes if layer == "metal3" and rect.y1 == bus.y1
                 and rect.y2 == bus.y2 and rect.x1 <= landed[0].x1 and landed[0].x2 <= rect.x2]
        assert grown, net
    for first in risers:
        for second in risers:
            if first is not second:
                assert first.x2 + 0.3 <= second.x1 or second.x2 + 0.3 <= first.x1 or \
                    first.y2 <= second.y1 or second.y2 <= first.y1


@pytest.mark.parametrize("bus,span,grown", [
    (Rect(0.0, 0.0, 10.0, 1.0), (2.0, 4.0), 0.0),
    (Rect(0.0, 0.0, 10.0, 1.0), (9.0, 12.0), 2.0),
    (Rect(0.0, 0.0, 10.0, 1.0), (-3.0, 1.0), 3.0),
], ids=["inside", "past the right end", "past the left end"])
def test_bus_growth(bus, span, grown, report):
    report(f"checking that a landing over {span} grows a bus over 0 to 10 by {grown} um")
    assert array.extension(bus, *span) == grown


@pytest.mark.parametrize("first,second", [("m0", "m1"), ("m1", "m0")], ids=["in order", "swapped"])
def test_best_order_undoes_a_bad_start(first, second, report):
    report(f"checking that the pair exchange finds the cheaper of two orders from {first}, {second}")
    plans = cascode_row.plans()
    cells = {"replica": plans["replica"], first: plans[first], second: plans[second]}
    start = 0.0
    places = array.positions(["replica", first, second], cells, start)
    near, far = places[first], places[second]
    buses = {cells["replica"].source: Rect(0.0, 0.0, 5.0, 1.0),
             cells[first].source: Rect(far, 0.0, far + 4.0, 1.0),
             cells[second].source: Rect(near, 2.0, near + 4.0, 3.0)}
    order = array.best_order(cells, buses, start)
    assert order == ["replica", second, first]
    assert array.channel_cost(order, cells, buses, start) == 0.0
    assert array.channel_cost(["replica", first, second], cells, buses, start) > 0.0


def test_chosen_order_beats_the_segmentation_order(cell, report):
    order = cell.description["row"]["order"]
    plans = cascode_row.plans()
    buses = array.channel_buses(array.tail_array())
    vbp = next(label.rect for label in cell.labels if label.text == "VBP")
    start = round((vbp.x1 + vbp.x2) / 2 - array.VBP_OFFSET, 3)
    plain = ["replica"] + [name for name in placer.CELLS]
    chosen, default = (array.channel_cost(order, plans, buses, start), array.channel_cost(plain, plans, buses, start))
    report(f"checking that the chosen order grows the buses by {chosen:.0f} um against {default:.0f} um in cell order")
    assert order[0] == "replica" and sorted(order) == sorted(plain)
    assert chosen < default


def test_replica_riser_lands_on_vbp(cell, report):
    report("checking that the replica's drain riser stands on the tail array's VBP bus")
    vbp = next(label.rect for label in cell.labels if label.text == "VBP")
    middle = (vbp.x1 + vbp.x2) / 2
    landed = [rect for layer, rect in cell.shapes if layer == "via1" and vbp.y1 < rect.y1 < vbp.y2
              and abs((rect.x1 + rect.x2) / 2 - middle) < 1e-6]
    assert landed


def test_description_adds_the_row_buses(cell, report):
    report("checking that the output bands and the risers are described for the bus density check")
    buses = {bus["name"]: bus for bus in cell.description["straps"]["buses"]}
    assert buses["IOUTP"]["current"] == pytest.approx(sizes.FULL_SCALE_CURRENT)
    assert buses["IOUTN"]["layer"] == "metal4"
    assert sum(1 for name in buses if name.startswith("riser ")) == len(placer.DRAINED)
    assert cell.description["cell"] == array.NAME


def test_description_adds_the_strips(cell, report):
    report("checking the strips described for the density check: one a column, each at its worst current")
    plans = cascode_row.plans()
    strips = {strip["name"]: strip for strip in cell.description["straps"]["strips"]}
    columns = sum(count + 1 for plan in plans.values() for count in plan.tiers if count)
    columns += sum(2 * plan.switch.count + 1 for plan in plans.values() if plan.switch)
    assert len(strips) == len(cell.description["straps"]["strips"]) == columns == 656

    # an MSB cell: 104 uA a cascode finger, 209 uA a switch finger
    finger, switch = plans["m0"].current / 8, plans["m0"].current / 4
    expected = {"m0 tier 0 column 0 D_m0": (finger, ["metal1"]),
                "m0 tier 0 column 1 casc_m0": (2 * finger, ["metal1"]),
                "m0 switch column 1 casc_m0": (switch, ["metal1"]),
                "m0 switch column 0 IOUTP": (switch, ["metal1", "metal2"]),
                "m0 switch column 2 IOUTN": (2 * switch, ["metal1", "metal2"])}
    for name, (current, layers) in expected.items():
        assert strips[name]["current"] == pytest.approx(current), name
        assert strips[name]["layers"] == layers, name


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build the array once through Magic into its own folder."""
    from diomat.primitives.magic import build
    return build(array.dac10_array(), tmp_path_factory.mktemp("dac10_array"))


def test_built_array_passes_the_layout_check(built, report):
    report("checking the built array with the layout check: dummy ring, guard-ring taps, grid drop and density")
    from diomat.checks.layout_check import check
    findings = check(built["gds"], built["description"])
    assert [finding.line() for finding in findings if not finding.passed] == []
    names = {finding.check for finding in findings}
    assert {"grid drop", "bus density", "via density", "strip density", "guard ring taps"} <= names


def test_built_array_has_the_planned_devices(built, report):
    report("checking the devices counted in the GDS against the planned parts")
    from diomat.checks.cell_report import count_devices
    devices = count_devices(built["gds"], array.NAME)
    assert devices.total == sum(array.device_parts().values()) == 1779
    assert devices.shorted == array.device_parts()["spare and array dummies"] + array.device_parts()["dummy ring"]


def test_short_wide_cascode_lands_on_several_lines_of_via1(report):
    report("checking that a cascode cut to W 5 um and L 0.5 um a unit lands its drain strip on four lines of via1")
    from diomat.primitives.magic import Layout

    unit = sizes.UnitSizes(tail=sizes.UNIT.tail, cascode=sizes.Device(width=5.0, length=0.5), switch=sizes.UNIT.switch)
    plan = cascode_row.plans(unit)["m0"]
    assert (plan.cascode.count, plan.cascode.width, plan.tiers) == (2, 80.0, [0, 0, 2])
    drawn = Layout("probe")
    rows = cascode_row.frame()
    cascode_row.draw_cell(drawn, plan, 0.0, rows, unit)

    # the drain column between the two fingers carries 834 uA, 11 via1 at 125 C, in four lines of up to 3
    landings = [rect for layer, rect in drawn.shapes if layer == "via1" and rows.c_b <= rect.y1
                and rect.y2 <= rows.c_b + cascode_row.BUS and rect.y1 > rows.c_b + cascode_row.BUS / 2]
    widths = sorted({round(rect.width, 3) for rect in landings})
    assert cascode_row.vias_needed("via1", plan.current) == 11
    assert widths == [round(cascode_row.VIA + 3 * cascode_row.VIA1_PITCH, 3)]


def test_via1_that_does_not_fit_between_strips_fails(report):
    report("checking that more via1 lines than the column pitch holds are refused")
    from diomat.primitives.magic import Layout

    tier = cascode_row.Tier(0.0, 10.0, 80.0, 0.5, ["VBC"] * 2, ["S", "D", "S"])
    with pytest.raises(ValueError, match="do not fit between the strips"):
        cascode_row.bus_vias(Layout("probe"), tier, "D", 0.0, 30 * 82e-6)


def strip_named(views, name: str) -> dict:
    strips = json.loads(Path(views["description"]).read_text())["straps"]["strips"]
    return next(strip for strip in strips if strip["name"] == name)


def test_strips_pass_their_density_rule(built, report):
    found = findings_by_name(built["gds"], built["description"])["strip density"]
    report(f"checking every strip of the row against its density width: {found.message}")
    assert found.passed
    assert found.message == "656 strips, the least margin replica tier 2 column 1 VBP 0.290 um against 0.264 um, " \
                            "at 125 C"


@pytest.mark.parametrize("side,passed", [(math.ceil, True), (math.floor, False)], ids=["at its rule", "past it"])
def test_strip_cut_to_its_rule(built, tmp_path, side, passed, report):
    strip = strip_named(built, "m0 switch column 1 casc_m0")
    needed = density_width(("metal1",), strip["current"])
    width = round(side(needed / GRID) * GRID, 3)
    report(f"checking that the m0 switch source strip cut to {width:.3f} um against {needed:.4f} um "
           f"{'passes' if passed else 'fails'}")
    x, y = strip["point"]
    left = x - cascode_row.M1_STRIP / 2
    gds, path = edit(built, tmp_path, carve(layout_check.MET1, (left + width, y - 0.2, left + 0.4, y + 0.2)))
    found = findings_by_name(gds, path)["strip density"]
    assert found.passed == passed
    if not passed:
        assert found.message.startswith(f"1 of 656 strips too narrow, the least margin {strip['name']} "
                                        f"{width:.3f} um against {needed:.3f} um")


@pytest.mark.parametrize("scales", [(1.06, 1.08), (1.08, 1.06)], ids=["less later", "less first"])
def test_least_margin_is_reported(built, tmp_path, scales, report):
    data = json.loads(Path(built["description"]).read_text())
    strips = [strip for strip in data["straps"]["strips"]
              if strip["layers"] == ["metal1"] and strip["current"] == pytest.approx(208.56e-6)]
    chosen = [strips[3], strips[200]]
    for strip, scale in zip(chosen, scales):
        strip["current"] *= scale
    least = chosen[scales.index(max(scales))]["name"]
    report(f"checking that {chosen[0]['name']} and {chosen[1]['name']} at {scales} of their current report {least}")
    path = tmp_path / "dac10_array.json"
    path.write_text(json.dumps(data))
    found = findings_by_name(built["gds"], path)["strip density"]
    assert found.passed
    assert f"the least margin {least} 0.290 um against 0.285 um" in found.message


def strip_five(data: dict) -> dict:
    return data["straps"]["strips"][5]


GARBLED = [
    ("no strips", lambda data: data["straps"].pop("strips"), "straps.strips must be a list of strips"),
    ("no strip at all", lambda data: data["straps"].update(strips=[]), "straps.strips must be a list of strips"),
    ("a strip not a table", lambda data: data["straps"]["strips"].__setitem__(5, "m0"), r"strips\[5\] is not a table"),
    ("a strip without a current", lambda data: strip_five(data).pop("current"), r"\[5\].current must be a number"),
    ("a negative current", lambda data: strip_five(data).update(current=-1e-4), "must not be negative"),
    ("a strip without layers", lambda data: strip_five(data).pop("layers"), "layers must be a list of metals"),
    ("an unknown metal", lambda data: strip_five(data).update(layers=["metal1", "metal9"]), "layers must be one of"),
    ("a metal twice", lambda data: strip_five(data).update(layers=["metal1", "metal1"]), "names one metal twice"),
    ("a strip without a point", lambda data: strip_five(data).pop("point"), "point must be a list of 2"),
    ("a name twice", lambda data: strip_five(data).update(name=data["straps"]["strips"][4]["name"]), "is named twice"),
]


@pytest.mark.parametrize("case,change,message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_strips_fail(cell, tmp_path, case, change, message, report):
    report(f"checking that a description with {case} fails before the GDS is read")
    data = json.loads(json.dumps(cell.description))
    change(data)
    path = tmp_path / "dac10_array.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=message):
        check(tmp_path / "none.gds", path)
