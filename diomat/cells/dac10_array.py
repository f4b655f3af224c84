"""Current-cell array layout"""

import copy

from diomat.cells.tail_array import tail_array
from diomat.design import segmentation, sizes
from diomat.primitives import cascode_row, placer
from diomat.primitives.cascode_row import (BUS, CellPlan, M3_OVER, M4_OVER, VIA2, VIA3, landing, riser_width,
                                           via2_via3)
from diomat.primitives.fingers import CONTACT, VIA
from diomat.primitives.magic import Label, Layout, Rect
from diomat.schematics import dac10
from diomat.schematics.unit_cells import expand_bus

NAME = "dac10_array"
CHANNEL_GAP = 2.0     # lowest channel bus to the row's VBC bus
WELL = 1.0
LABEL = 0.5
REPLICA = "replica"
VBP_OFFSET = 3.8      # replica's VBP riser from its left edge
PORTS = [name for port in dac10.PORTS[NAME] for name in expand_bus(port)]


def channel_buses(array: Layout) -> dict:
    """The met3 drain bus of every owner in the tail array's channel, by net."""
    return {label.text: label.rect for label in array.labels if label.layer == "metal3"}


def extension(bus: Rect, x1: float, x2: float) -> float:
    """Length by which a bus must grow to hold a landing from x1 to x2."""
    return max(0.0, bus.x1 - x1) + max(0.0, x2 - bus.x2)


def positions(order: list[str], cells: dict[str, CellPlan], start: float) -> dict[str, float]:
    x, found = start, {}
    for name in order:
        found[name] = round(x, 3)
        x += cells[name].pitch
    return found


def landing_span(plan: CellPlan, x0: float) -> tuple[float, float]:
    length = max(landing(plan.current), riser_width(plan.current, "metal4"))
    first = x0 + cascode_row.RISER_X
    return first, first + length


def channel_cost(order: list[str], cells: dict[str, CellPlan], buses: dict, start: float) -> float:
    """Total length in um by which the drain buses must grow to reach their cells' risers."""
    places = positions(order, cells, start)
    return sum(extension(buses[cells[name].source], *landing_span(cells[name], places[name])) for name in order)


def best_order(cells: dict[str, CellPlan], buses: dict, start: float) -> list[str]:
    """Order the cells for the shortest channel: the replica first, then exchange pairs while any exchange helps."""
    rest = sorted((name for name in cells if name != REPLICA),
                  key=lambda name: ((buses[cells[name].source].x1 + buses[cells[name].source].x2) / 2,
                                    segmentation_index(name)))
    order = [REPLICA] + rest
    cost = channel_cost(order, cells, buses, start)
    improved = True
    while improved:
        improved = False
        for first in range(1, len(order)):
            for second in range(first + 1, len(order)):
                trial = list(order)
                trial[first], trial[second] = trial[second], trial[first]
                trial_cost = channel_cost(trial, cells, buses, start)
                if trial_cost < cost - 1e-9:
                    order, cost, improved = trial, trial_cost, True
    return order


def segmentation_index(name: str) -> int:
    return [cell.name for cell in segmentation.CELLS].index(name)


def dac10_array(placement: placer.Placement | None = None) -> Layout:
    """Draw the tail array, the channel, the cascode row and the output bands."""
    array = tail_array(placement)
    cell = Layout(NAME)
    cell.shapes = list(array.shapes)
    cell.labels = [Label(label.text, label.layer, label.rect, port=label.text in PORTS) for label in array.labels]
    buses = channel_buses(array)
    description = copy.deepcopy(array.description)

    # place the row under the channel, the replica's VBP riser on the tail array's VBP bus
    cells = cascode_row.plans()
    vbp = next(label.rect for label in array.labels if label.text == "VBP")
    vbp_x = round((vbp.x1 + vbp.x2) / 2, 3)
    start = round(vbp_x - VBP_OFFSET, 3)
    channel_bottom = min(rect.y1 for rect in buses.values())
    rows = cascode_row.frame(0.0)
    rows = cascode_row.frame(round(channel_bottom - CHANNEL_GAP - (rows.top - rows.edge), 3))
    order = best_order(cells, buses, start)
    places = positions(order, cells, start)

    # draw the cells and bring each source riser up to its drain bus
    drawn, risers, strips = {}, [], []
    for name in order:
        plan = cells[name]
        found = cascode_row.draw_cell(cell, plan, places[name], rows)
        drawn[name] = found
        strips += found["strips"]
        bus = buses[plan.source]
        first, last = landing_span(plan, places[name])
        if first < bus.x1 or last > bus.x2:
            cell.paint("metal3", min(first - M3_OVER, bus.x1), bus.y1, max(last + M3_OVER, bus.x2), bus.y2)
        middle = (bus.y1 + bus.y2) / 2
        cell.paint("via3", first, middle - VIA3 / 2, last, middle + VIA3 / 2)
        cell.paint("metal4", first - M4_OVER, middle - VIA3 / 2 - M4_OVER, last + M4_OVER, middle + VIA3 / 2 + M4_OVER)
        x1, x2 = found["riser"]
        top = found["riser_top"] + BUS / 2
        cell.paint("metal4", x1, top, x2, middle)
        risers.append({"name": f"riser {plan.source}", "layer": "metal4", "direction": "vertical",
                       "current": plan.current, "point": [round((x1 + x2) / 2, 3), round((top + middle) / 2, 3)]})

    # join every cascode gate to one VBC bus over the row
    left = places[order[0]] - WELL
    right = drawn[order[-1]]["lane"] + cascode_row.TAP / 2 + WELL
    vbc = cell.paint("metal2", left, rows.vbc, right, rows.vbc + cascode_row.VBC_BUS)
    cell.label("VBC", "metal2", vbc)

    # take the replica's cascode drain up to VBP
    replica = drawn[REPLICA]
    riser = riser_width(cells[REPLICA].current, "metal4")
    x1, x2 = round(vbp_x - riser / 2, 3), round(vbp_x + riser / 2, 3)
    length = landing(cells[REPLICA].current)
    cascode_row.stack(cell, round(vbp_x - length / 2, 3), rows.c_b, length)
    land = round(vbp.y1 + 0.5, 3)
    cell.paint("metal4", x1, rows.c_b + BUS / 2, x2, land + 0.2)
    via2_via3(cell, vbp_x - VIA2 / 2, vbp_x + VIA2 / 2, land - 0.2, land + 0.2)
    cell.paint("metal2", vbp_x - VIA2 / 2, land - 0.245, vbp_x + VIA2 / 2, land + 0.245)
    cell.paint("via1", vbp_x - VIA / 2, land - VIA / 2, vbp_x + VIA / 2, land + VIA / 2)

    # tie the row's well to the guard ring through the lane right of the replica
    lane = replica["lane"]
    ring_y = array.description["guard_ring"]["path"][1]
    tap_y = round(replica["low"] + 1.0, 3)
    for y in (tap_y, ring_y):
        if y == tap_y:
            cell.paint("viali", lane - CONTACT / 2, y - CONTACT / 2, lane + CONTACT / 2, y + CONTACT / 2)
        cell.paint("metal1", lane - VIA / 2, y - 0.16, lane + VIA / 2, y + 0.16)
        cell.paint("via1", lane - VIA / 2, y - VIA / 2, lane + VIA / 2, y + VIA / 2)
        cell.paint("metal2", lane - VIA2 / 2, y - 0.25, lane + VIA2 / 2, y + 0.25)
        via2_via3(cell, lane - VIA2 / 2, lane + VIA2 / 2, y - 0.16, y + 0.16)
    cell.paint("metal4", lane - 0.2, tap_y, lane + 0.2, ring_y)

    # draw the output bands over the switch tiers
    switches = [name for name in order if cells[name].switch]
    band_x1 = round(places[switches[0]] - 0.5, 3)
    band_x2 = round(drawn[switches[-1]]["right"] + 0.5, 3)
    for net, (low, high) in (("IOUTP", rows.p_band), ("IOUTN", rows.n_band)):
        band = cell.paint("metal4", band_x1, low, band_x2, high)
        cell.label(net, "metal4", Rect(band_x1, low, band_x1 + 2.0, high))
        risers.append({"name": net, "layer": "metal4", "direction": "horizontal",
                       "current": sizes.FULL_SCALE_CURRENT, "point": [round(band_x1 + 1.0, 3), round((low + high) / 2, 3)]})

    # label the gate lines at the row's lower edge
    for name in switches:
        for net, x in drawn[name]["lines"].items():
            cell.label(net, "metal2", Rect(round(x - cascode_row.LINE / 2, 3), rows.edge,
                                           round(x + cascode_row.LINE / 2, 3), rows.edge + LABEL))

    # cover the row with one n-well
    low = min(found["low"] for found in drawn.values())
    cell.paint("nwell", left, low - WELL, right, rows.tier_top[0] + WELL)

    description["cell"] = NAME
    description["generator"] = "diomat/cells/dac10_array.py"
    description["straps"]["buses"] = description["straps"]["buses"] + risers
    description["straps"]["strips"] = strips
    description["row"] = {"order": order, "channel_growth": round(channel_cost(order, cells, buses, start), 3)}
    description["devices"] = device_parts(cells)
    cell.description = description
    return cell


def device_parts(cells: dict[str, CellPlan] | None = None) -> dict[str, int]:
    """Kit devices of the array by part, one device a finger, as the extraction gives them."""
    cells = cells or cascode_row.plans()
    slots = placer.ROWS * 2 * placer.PAIR_COLUMNS
    ring = 2 * (2 * (placer.PAIR_COLUMNS + 2) + 2 * placer.ROWS)
    cell_units = sum(placer.CELL_UNITS.values())
    return {
        "cell tails": cell_units,
        "replica tails": placer.REPLICA_UNITS,
        "spare and array dummies": slots - cell_units - placer.REPLICA_UNITS,
        "dummy ring": ring,
        "cascodes": sum(plan.cascode.count for plan in cells.values()),
        "switches": sum(2 * plan.switch.count for plan in cells.values() if plan.switch),
    }


