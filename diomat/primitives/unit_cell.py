"""Unit cascode cell with switch pair"""

from diomat.design import sizes
from diomat.primitives.fingers import (BUS, CONTACT, GATE_BAR, LI_OVER, M1_OVER, VIA, Row,
                                       draw_row, gate_bar_y)
from diomat.primitives.magic import Layout

PORTS = ["VDD", "VBP", "VBC", "SW", "SWB", "IOUTP", "IOUTN"]
BUS_GAP = 0.6
ROW_GAP = 0.6
BAR_CLEAR = 0.5
PAD = 0.6
PAD_SIZE = 0.4
TAP = 0.6
TAP_GAP = 0.8
STRAP = 0.4
WELL = 1.0


def cell_name(kind: str) -> str:
    return f"unit_cell_{kind}"


def plain_row(device: sizes.Device, units: int, gate: str, source: str, drain: str) -> Row:
    fingers = units * device.fingers
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Row(device.finger_width, device.length, [gate] * fingers, columns)


def switch_row(device: sizes.Device, units: int) -> Row:
    """Interleave the pair as DP g S g DN g S g DP ... so each source column is shared."""
    fingers = units * device.fingers
    columns, gates = [], []
    for index in range(2 * fingers + 1):
        if index % 2:
            columns.append("casc")
        else:
            columns.append("IOUTP" if (index // 2) % 2 == 0 else "IOUTN")
    for index in range(2 * fingers):
        drain = columns[index] if index % 2 == 0 else columns[index + 1]
        gates.append("SW" if drain == "IOUTP" else "SWB")
    return Row(device.finger_width, device.length, gates, columns)


def gate_pad(cell: Layout, net: str, bar_y: float, x_from: float, x_to: float):
    """Run a gate bar out past the row and put a labelled m1 pad on it."""
    cell.paint("locali", x_from, bar_y, x_to + CONTACT + 2 * LI_OVER, bar_y + GATE_BAR)
    contact_x = x_to + LI_OVER
    cell.paint("viali", contact_x, bar_y + LI_OVER, contact_x + CONTACT, bar_y + LI_OVER + CONTACT)
    middle = bar_y + LI_OVER + CONTACT / 2
    pad = cell.paint("metal1", contact_x - M1_OVER, middle - PAD_SIZE / 2,
                     contact_x - M1_OVER + PAD_SIZE, middle + PAD_SIZE / 2)
    cell.label(net, "metal1", pad)


def tap_strip(cell: Layout, y: float, right: float, strap_x: float):
    """Paint an n-tap strip with an li run and tie its left end to the well strap."""
    cell.paint("mvnsubdiff", 0.0, y, right, y + TAP)
    contact_y = y + (TAP - CONTACT) / 2
    cell.paint("mvnsc", 0.2, contact_y, right - 0.2, contact_y + CONTACT)
    cell.paint("locali", strap_x, contact_y - LI_OVER, right - 0.12, contact_y + CONTACT + LI_OVER)
    cell.paint("viali", strap_x + 0.08, contact_y, strap_x + 0.08 + CONTACT, contact_y + CONTACT)
    return contact_y


def unit_cell(kind: str, unit: sizes.UnitSizes = sizes.UNIT) -> Layout:
    units = sizes.CELLS[kind]
    cell = Layout(cell_name(kind))
    tail = plain_row(unit.tail, units, "VBP", "VDD", "tail")
    cascode = plain_row(unit.cascode, units, "VBC", "tail", "casc")
    switch = switch_row(unit.switch, units)
    span = max(tail.span, cascode.span, switch.span)
    bus_span = span

    # stack the taps, buses and rows from the bottom
    y = 0.0
    y_tap_bottom = y
    y += TAP + TAP_GAP
    bus_ioutn = y
    y += BUS + BUS_GAP
    bus_ioutp = y
    y += BUS + ROW_GAP
    y_switch = y
    y += gate_bar_y(switch, 1) + GATE_BAR + BAR_CLEAR
    bus_casc = y
    y += BUS + ROW_GAP
    y_tap_middle = y
    y += TAP + TAP_GAP
    y_cascode = y
    y += gate_bar_y(cascode, 0) + GATE_BAR + BAR_CLEAR
    y_tap_upper = y
    y += TAP + TAP_GAP
    bus_tail = y
    y += BUS + ROW_GAP
    y_tail = y
    y += gate_bar_y(tail, 0) + GATE_BAR + BAR_CLEAR
    bus_vdd = y
    y += BUS + BUS_GAP
    y_tap = y

    # draw the rows
    draw_row(cell, switch, 0.0, y_switch, ["SW", "SWB"], {"casc": bus_casc},
             {"IOUTP": bus_ioutp, "IOUTN": bus_ioutn})
    draw_row(cell, cascode, 0.0, y_cascode, ["VBC"], {"tail": bus_tail}, {"casc": bus_casc})
    draw_row(cell, tail, 0.0, y_tail, ["VBP"], {"VDD": bus_vdd}, {"tail": bus_tail})

    # draw the m2 buses
    buses = {}
    for net, bottom in (("IOUTN", bus_ioutn), ("IOUTP", bus_ioutp), ("casc", bus_casc),
                        ("tail", bus_tail), ("VDD", bus_vdd)):
        buses[net] = cell.paint("metal2", 0.0, bottom, bus_span, bottom + BUS)
    for net in ("IOUTN", "IOUTP", "VDD"):
        cell.label(net, "metal2", buses[net])

    # merge the strips that land on a shared bus from both sides
    for net in ("casc", "tail"):
        bus = buses[net]
        cell.paint("metal1", bus.x1 + 0.08, bus.y1, bus.x2, bus.y2)

    # bring the gate bars out to pads
    pad_x = span + PAD
    for row, y0, nets in ((switch, y_switch, ["SW", "SWB"]), (cascode, y_cascode, ["VBC"]),
                          (tail, y_tail, ["VBP"])):
        for level, net in enumerate(nets):
            first = row.gate_x(row.gates.index(net)) + row.length / 2 - CONTACT / 2 - LI_OVER
            gate_pad(cell, net, y0 + gate_bar_y(row, level), first, pad_x)

    # tie the well to VDD with tap strips, the top one joined to the source strips
    tap_right = span
    strap_x = -STRAP - 0.6
    contact_y = tap_strip(cell, y_tap, tap_right, strap_x)
    cell.paint("viali", 0.2, contact_y, tap_right - 0.2, contact_y + CONTACT)
    cell.paint("metal1", 0.14, bus_vdd, tap_right - 0.14, contact_y + CONTACT + 0.03)
    lowest = tap_strip(cell, y_tap_bottom, tap_right, strap_x)
    tap_strip(cell, y_tap_middle, tap_right, strap_x)
    tap_strip(cell, y_tap_upper, tap_right, strap_x)

    # strap the taps on the left edge, clear of the column strips
    cell.paint("metal1", strap_x, lowest - 0.03, strap_x + STRAP, contact_y + CONTACT + 0.03)
    cell.paint("metal1", strap_x, bus_vdd, 0.14, bus_vdd + BUS)

    # cover everything with one n-well
    box = cell.bbox()
    cell.paint("nwell", box.x1 - WELL, box.y1 - WELL, box.x2 + WELL, box.y2 + WELL)
    return cell
