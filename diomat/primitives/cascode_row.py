"""Cascode and switch cells of wide fingers"""

import math
from dataclasses import dataclass

from diomat.design import bias, segmentation, sizes
from diomat.primitives.fingers import (CONTACT, CONTACT_INSET, DIFF_CONTACT, GATE_BAR, GATE_PITCH, LI_OVER,
                                       M1_OVER, M1_STRIP, POLY_CONTACT_GAP, SD, VIA)
from diomat.primitives.magic import GRID, Layout, Rect
from diomat.primitives.straps import density_width, round_up, vias_needed

TIER_FINGERS = 3
TIERS = 3
BAND = segmentation.MAX_FINGER
ENDCAP = 0.13
BUS = 2.1             # m2 source and drain buses: strips from above land on the upper half, from below on the lower
HALF_GAP = 0.14       # m1 between the strips that land from above and from below
VBC_BUS = 0.8
BAR_CLEAR = 0.5
ROW_GAP = 0.6
PORT = 1.0            # gate lines below the lowest bar, where their port labels sit
PAD_X = 0.26          # m1 pad of a bar contact, holding an mcon and a via1
PAD_Y = 0.32
LINE = 0.26           # m2 gate line
VIA2 = 0.28
VIA3 = 0.32
M3_OVER = 0.045       # met3 past a drawn via2, 0.085 past its cut
M4_OVER = 0.03        # met4 and met3 past a drawn via3, 0.09 past its cut
M3_AREA = 0.24
CUT_PITCH = 0.4       # via2 and via3 cuts
VIA1_PITCH = 0.32
M1_SPACE = 0.14
VIA1_STEP = 4.0       # via1 along an output strip, joining its m1 and m2
TAP_SPACE = 0.4       # p+ diffusion to the n+ tap of a lane
TAP = 0.5
STACK = 2.0           # output stack along its strip
LANDING = 0.8         # drawn via area across a bus, two cuts high
M3_SPACE = 0.3
VBC_LINE = 0.4
RISER_X = 0.1         # source riser's landing from the cell's left edge
BAND_GAP = 1.0        # output band below the switch's diffusion top, and between the two bands


@dataclass(frozen=True)
class CellPlan:
    """One cell of the row: its fingers and the nets of its nodes."""
    name: str
    units: int
    cascode: segmentation.Fingers
    switch: segmentation.Fingers | None
    source: str           # tail node, fed from the channel
    drain: str            # cascode drain: the switches' sources, or VBP for the replica
    on: str = ""          # gate of the switch to IOUTP
    off: str = ""

    @property
    def current(self) -> float:
        return self.units * sizes.UNIT_CURRENT

    @property
    def tiers(self) -> list[int]:
        """Fingers of each cascode tier, tier 0 first; a cell uses the last tiers."""
        count = math.ceil(self.cascode.count / TIER_FINGERS)
        if count > TIERS:
            raise ValueError(f"cell {self.name}: {self.cascode.count} cascode fingers need more than {TIERS} tiers")
        fingers = [TIER_FINGERS] * (count - 1) + [self.cascode.count - TIER_FINGERS * (count - 1)]
        return [0] * (TIERS - count) + fingers

    @property
    def span(self) -> float:
        spans = [tier_span(count, sizes.UNIT.cascode.length) for count in self.tiers if count]
        if self.switch:
            spans.append(tier_span(2 * self.switch.count, sizes.UNIT.switch.length))
        return round(max(spans), 3)

    @property
    def pitch(self) -> float:
        return round(self.span + 2 * TAP_SPACE + TAP, 3)


def tier_span(fingers: int, length: float) -> float:
    return round(fingers * (SD + length) + SD, 3)


def plans(unit: sizes.UnitSizes = sizes.UNIT) -> dict[str, CellPlan]:
    """Every cell of the row by name, the 37 DAC cells and the replica's cascode."""
    found = {}
    for cell in segmentation.CELLS:
        found[cell.name] = CellPlan(cell.name, cell.units, cell.cascode(unit), cell.switch(unit),
                                    f"D_{cell.name}", cell.casc, cell.on, cell.off)
    cascode = next(part for part in bias.replica_parts() if part.role == "replica cascode")
    drain, _, source, _ = cascode.nets
    found["replica"] = CellPlan("replica", bias.BIAS.replica_units,
                                segmentation.Fingers(cascode.fingers, cascode.width), None, source, drain)
    return found


@dataclass(frozen=True)
class Frame:
    """Heights of the row's buses and tiers; edge is the row's lower edge."""
    edge: float
    switch_top: float
    c_b: float
    tier_top: tuple       # diffusion top of tiers 0, 1 and 2 at a full band
    s_b: float
    c_a: float
    s_a: float
    vbc: float
    top: float

    @property
    def p_band(self) -> tuple[float, float]:
        return band(self, 0)

    @property
    def n_band(self) -> tuple[float, float]:
        return band(self, 1)


def band_height(current: float = sizes.FULL_SCALE_CURRENT) -> float:
    """Height of each output band on met4, for the full-scale current at 125 C."""
    return round_up(density_width(("metal4",), current))


def band(frame: Frame, index: int) -> tuple[float, float]:
    height = band_height()
    top = round(frame.switch_top - BAND_GAP - index * (height + BAND_GAP), 3)
    return round(top - height, 3), top


def frame(edge: float = 0.0) -> Frame:
    """Stack the tiers and buses of the row up from its lower edge.

    Top to bottom a cell holds the source bus S_a, tier 0, the drain bus C_a, tier 1 (drawn
    upside down), the source bus S_b, tier 2, the drain bus C_b and the switch tier. Every
    cell uses the same heights, and a cell with one cascode tier uses tier 2 only.
    """
    switch_top = round(edge + PORT + GATE_BAR + GATE_PITCH + POLY_CONTACT_GAP + BAND, 3)
    c_b = round(switch_top + POLY_CONTACT_GAP + GATE_PITCH + GATE_BAR + BAR_CLEAR, 3)
    tier2_top = round(c_b + BUS + ROW_GAP + BAND, 3)
    s_b = round(tier2_top + POLY_CONTACT_GAP + GATE_BAR + BAR_CLEAR, 3)
    tier1_top = round(s_b + BUS + BAR_CLEAR + GATE_BAR + POLY_CONTACT_GAP + BAND, 3)
    c_a = round(tier1_top + ROW_GAP, 3)
    tier0_top = round(c_a + BUS + ROW_GAP + BAND, 3)
    s_a = round(tier0_top + POLY_CONTACT_GAP + GATE_BAR + BAR_CLEAR, 3)
    vbc = round(s_a + BUS + ROW_GAP, 3)
    return Frame(edge, switch_top, c_b, (tier0_top, tier1_top, tier2_top), s_b, c_a, s_a, vbc,
                 round(vbc + VBC_BUS, 3))


def height() -> float:
    rows = frame()
    return round(rows.top - rows.edge, 3)


# painting helpers

def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def box(cell: Layout, layer: str, x: float, y: float, width: float, height: float) -> Rect:
    """Paint a box centred on (x, y)."""
    return cell.paint(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via2_via3(cell: Layout, x1: float, x2: float, y1: float, y2: float, via3: bool = True):
    """Join m2 to met3, and met3 to met4, over a drawn via2 from (x1, y1) to (x2, y2)."""
    cell.paint("via2", x1, y1, x2, y2)
    m3 = [x1 - M3_OVER, y1 - M3_OVER, x2 + M3_OVER, y2 + M3_OVER]
    if via3:
        grow_x = max(0.0, (VIA3 - (x2 - x1)) / 2)
        grow_y = max(0.0, (VIA3 - (y2 - y1)) / 2)
        v3 = [x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y]
        cell.paint("via3", *v3)
        cell.paint("metal4", v3[0] - M4_OVER, v3[1] - M4_OVER, v3[2] + M4_OVER, v3[3] + M4_OVER)
        m3 = [min(m3[0], v3[0] - M4_OVER), min(m3[1], v3[1] - M4_OVER),
              max(m3[2], v3[2] + M4_OVER), max(m3[3], v3[3] + M4_OVER)]

    # keep every met3 pad at the least area
    width, height = m3[2] - m3[0], m3[3] - m3[1]
    if width * height < M3_AREA:
        grow = snap((M3_AREA / width - height) / 2 + GRID)
        m3[1], m3[3] = m3[1] - grow, m3[3] + grow
    cell.paint("metal3", *m3)


def bar_pad(cell: Layout, x: float, bar: float):
    """Contact a gate bar (its li from bar to bar + GATE_BAR) up to met2 at x."""
    middle = round(bar + GATE_BAR / 2, 3)
    box(cell, "viali", x, middle, CONTACT, CONTACT)
    box(cell, "metal1", x, middle, PAD_X, PAD_Y)
    box(cell, "via1", x, middle, VIA, VIA)
    box(cell, "metal2", x, middle, VIA, PAD_Y)


@dataclass
class Tier:
    """One row of fingers: its diffusion, its columns' nets and where their strips go."""
    x0: float
    bottom: float
    width: float
    length: float
    gates: list
    columns: list

    @property
    def pitch(self) -> float:
        return SD + self.length

    @property
    def top(self) -> float:
        return round(self.bottom + self.width, 3)

    def column_x(self, index: int) -> float:
        """Centre of a column's contact."""
        return round(self.x0 + index * self.pitch + CONTACT_INSET + CONTACT / 2, 3)

    def gate_x(self, index: int) -> float:
        return round(self.x0 + index * self.pitch + SD + self.length / 2, 3)


def draw_tier(cell: Layout, tier: Tier, above: list, below: list, strips: dict):
    """Paint a tier with its gate bars and its columns' m1 strips.

    above and below list the gate nets whose li bars lie above or below the diffusion,
    nearest first. strips maps each column net to the (low, high) y of its m1 strip.
    Returns the y of each bar's lower edge by (net, side).
    """
    span = tier_span(len(tier.gates), tier.length)
    cell.paint("mvpdiff", tier.x0, tier.bottom, tier.x0 + span, tier.top)
    bars = {}
    for level, net in enumerate(above):
        bars[(net, "above")] = round(tier.top + POLY_CONTACT_GAP + level * GATE_PITCH, 3)
    for level, net in enumerate(below):
        bars[(net, "below")] = round(tier.bottom - POLY_CONTACT_GAP - GATE_BAR - level * GATE_PITCH, 3)

    # draw the gates up and down to their bars
    reach = {}
    for index, net in enumerate(tier.gates):
        x = round(tier.x0 + index * tier.pitch + SD, 3)
        high = bars[(net, "above")] + GATE_BAR if (net, "above") in bars else tier.top + ENDCAP
        low = bars[(net, "below")] if (net, "below") in bars else tier.bottom - ENDCAP
        cell.paint("poly", x, low, x + tier.length, high)
        middle = tier.gate_x(index)
        for side in ("above", "below"):
            if (net, side) in bars:
                bar = bars[(net, side)]
                box(cell, "polycont", middle, bar + GATE_BAR / 2, CONTACT, CONTACT)
                first, last = reach.get((net, side), (middle, middle))
                reach[(net, side)] = (min(first, middle), max(last, middle))
    for key, (first, last) in reach.items():
        bar = bars[key]
        cell.paint("locali", first - CONTACT / 2 - LI_OVER, bar, last + CONTACT / 2 + LI_OVER, bar + GATE_BAR)

    # contact every column and run its strip
    low_contact, high_contact = tier.bottom + DIFF_CONTACT, tier.top - DIFF_CONTACT
    for index, net in enumerate(tier.columns):
        left = round(tier.x0 + index * tier.pitch + CONTACT_INSET, 3)
        cell.paint("mvpdc", left, low_contact, left + CONTACT, high_contact)
        cell.paint("locali", left, low_contact - LI_OVER, left + CONTACT, high_contact + LI_OVER)
        cell.paint("viali", left, low_contact, left + CONTACT, high_contact)
        low, high = strips[net]
        cell.paint("metal1", left - M1_OVER, min(low, low_contact - M1_OVER), left - M1_OVER + M1_STRIP,
                   max(high, high_contact + M1_OVER))
    return bars


def bus_vias(cell: Layout, tier: Tier, net: str, bus: float, current_per_column: float):
    """Land the strips of one net's columns on the m2 bus from bus to bus + BUS, in the half that faces the tier.

    The cuts stand in one line along the strip, or in several lines side by side where a
    short, wide finger carries more current than one line holds.
    """
    count = vias_needed("via1", current_per_column)
    half = (BUS - HALF_GAP) / 2
    per_line = int((half - 0.06 - VIA) // VIA1_PITCH) + 1
    lines = math.ceil(count / per_line)
    length = round(VIA + (min(count, per_line) - 1) * VIA1_PITCH, 3)
    width = round(VIA + (lines - 1) * VIA1_PITCH, 3)
    if width / 2 + M1_SPACE + M1_STRIP / 2 > tier.pitch:
        raise ValueError(f"{count} via1 cuts do not fit between the strips at a pitch of {tier.pitch} um")
    if tier.bottom > bus:
        low = round(bus + BUS - 0.03 - length, 3)
    else:
        low = round(bus + 0.03, 3)
    for index, column in enumerate(tier.columns):
        if column == net:
            x = tier.column_x(index)
            cell.paint("via1", x - width / 2, low, x + width / 2, low + length)
            cell.paint("metal1", x - width / 2, low - 0.03, x + width / 2, low + length + 0.03)
            cell.paint("metal2", x - width / 2, low - 0.03, x + width / 2, low + length + 0.03)


def strip_end(tier: Tier, bus: float) -> tuple[float, float]:
    """The (low, high) of a strip that runs from a tier to its half of a bus."""
    middle = bus + BUS / 2
    if tier.bottom > bus:
        return round(middle + HALF_GAP / 2, 3), tier.top
    return tier.bottom, round(middle - HALF_GAP / 2, 3)


def strip_y(tier: Tier, bus: float) -> float:
    """A y on a strip between its tier and the bus that it lands on, where it carries its whole current."""
    if tier.bottom > bus:
        return round((bus + BUS + tier.bottom) / 2, 3)
    return round((tier.top + bus) / 2, 3)


def strips_of(name: str, tier: Tier, net: str, currents, y: float, layers: tuple = ("metal1",)) -> list[dict]:
    """Describe the strips of one net's columns for the density check; currents(index) gives a column's current."""
    found = []
    for index, column in enumerate(tier.columns):
        if column == net:
            found.append({"name": f"{name} column {index} {net}", "layers": list(layers), "direction": "vertical",
                          "current": currents(index), "point": [tier.column_x(index), y]})
    return found


def fingers_beside(tier: Tier, index: int) -> int:
    return sum(1 for gate in (index - 1, index) if 0 <= gate < len(tier.gates))


def landing(current: float) -> float:
    """Length of a drawn via2 or via3 area, two cuts high, that carries current."""
    count = max(vias_needed("via2", current), vias_needed("via3", current))
    return round(VIA3 + (math.ceil(count / 2) - 1) * CUT_PITCH, 3)


def stack(cell: Layout, x1: float, bus: float, length: float, via3: bool = True):
    """Land on an m2 bus from met3 (and met4) over length from x1."""
    middle = bus + BUS / 2
    via2_via3(cell, x1, x1 + length, middle - LANDING / 2, middle + LANDING / 2, via3)



def riser_width(current: float, layer: str) -> float:
    return max(0.3, round_up(density_width((layer,), current)))


def draw_cell(cell: Layout, plan: CellPlan, x0: float, rows: Frame, unit: sizes.UnitSizes = sizes.UNIT) -> dict:
    """Paint one cell with its left edge at x0, and its own tap lane on its right.

    Returns the x range of the source riser and the y of its highest landing, the x of the
    gate lines, which run down on m2 to the row's lower edge, and the description of every
    strip that carries the cell's current.
    """
    finger_current = plan.current / plan.cascode.count
    right = round(x0 + plan.span, 3)
    lane = round(right + TAP_SPACE + TAP / 2, 3)
    source, drain = plan.source, plan.drain
    used = [position for position, count in enumerate(plan.tiers) if count]
    found = {"x0": x0, "right": right, "lane": lane, "lines": {}, "strips": []}

    # draw the cascode tiers, tier 1 upside down
    s_bus = {0: rows.s_a, 1: rows.s_b, 2: rows.s_b}
    c_bus = {0: rows.c_a, 1: rows.c_a, 2: rows.c_b}
    bars, lowest = [], []
    for position in used:
        count = plan.tiers[position]
        width = plan.cascode.width
        flipped = position == 1
        if flipped:
            bottom = round(rows.tier_top[position] - BAND, 3)
        else:
            bottom = round(rows.tier_top[position] - width, 3)
        lowest.append(bottom)
        columns = [source if index % 2 == 0 else drain for index in range(count + 1)]
        tier = Tier(x0, bottom, width, unit.cascode.length, ["VBC"] * count, columns)
        source_bus, drain_bus = s_bus[position], c_bus[position]
        strips = {source: strip_end(tier, source_bus), drain: strip_end(tier, drain_bus)}
        found_bars = draw_tier(cell, tier, [] if flipped else ["VBC"], ["VBC"] if flipped else [], strips)
        for net, bus in ((source, source_bus), (drain, drain_bus)):
            indices = [index for index, column in enumerate(columns) if column == net]
            most = max(fingers_beside(tier, index) for index in indices)
            bus_vias(cell, tier, net, bus, most * finger_current)
            cell.paint("metal2", x0, bus, right, bus + BUS)
            found["strips"] += strips_of(f"{plan.name} tier {position}", tier, net,
                                         lambda index: fingers_beside(tier, index) * finger_current,
                                         strip_y(tier, bus))
        pad = max(index for index, column in enumerate(columns) if column == drain)
        bars.append((tier.column_x(pad), tier.gate_x(count - 1), found_bars[("VBC", "below" if flipped else "above")]))

    # take VBC from each bar to its line over the tap lane
    for pad_x, gate_x, bar in bars:
        cell.paint("locali", min(gate_x, pad_x) - CONTACT / 2 - LI_OVER, bar,
                   max(gate_x, pad_x) + CONTACT / 2 + LI_OVER, bar + GATE_BAR)
        bar_pad(cell, pad_x, bar)
        middle = bar + GATE_BAR / 2
        cell.paint("metal2", min(pad_x - VIA / 2, lane - VIA2 / 2 - 0.05), middle - PAD_Y / 2,
                   max(pad_x + VIA / 2, lane + VIA2 / 2 + 0.05), middle + PAD_Y / 2)
        via2_via3(cell, lane - VIA2 / 2, lane + VIA2 / 2, middle - PAD_Y / 2 + 0.02, middle + PAD_Y / 2 - 0.02,
                  via3=False)
    low_bar = min(bar for _, _, bar in bars)
    cell.paint("metal3", lane - VBC_LINE / 2, low_bar, lane + VBC_LINE / 2, rows.vbc + VBC_BUS)
    cell.paint("via2", lane - VIA2 / 2, rows.vbc + 0.1, lane + VIA2 / 2, rows.vbc + VBC_BUS - 0.1)

    # land the source riser on each source bus and the drain riser on each drain bus
    taken = {position: plan.tiers[position] * finger_current for position in used}
    on_a = taken.get(0, 0.0)
    on_b = sum(current for position, current in taken.items() if position > 0)
    riser = riser_width(plan.current, "metal4")
    length = max(landing(max(on_a, on_b)), riser)
    first = round(x0 + RISER_X, 3)
    if 0 in taken:
        stack(cell, first, rows.s_a, length)
    stack(cell, first, rows.s_b, length)
    found["riser"] = (first, round(first + riser, 3))
    found["riser_top"] = rows.s_a if 0 in taken else rows.s_b
    if 0 in taken:
        cell.paint("metal4", first, rows.s_b + BUS / 2, first + riser, rows.s_a + BUS / 2)
    if len(used) > 1:
        drain_current = sum(current for position, current in taken.items() if position < 2)
        start = round(first + length + 2 * M3_OVER + M3_SPACE, 3)
        drain_length = landing(drain_current)
        if start + drain_length > right:
            raise ValueError(f"cell {plan.name}: the drain riser does not fit beside the source riser")
        stack(cell, start, rows.c_a, drain_length, via3=False)
        stack(cell, start, rows.c_b, drain_length, via3=False)
        width = riser_width(drain_current, "metal3")
        cell.paint("metal3", start, rows.c_b + BUS / 2, start + width, rows.c_a + BUS / 2)

    # draw the switch pair interleaved as P S N S P ..., its gates contacted at both ends
    if plan.switch:
        fingers = 2 * plan.switch.count
        columns, gates = [], []
        for index in range(fingers + 1):
            columns.append(drain if index % 2 else ("IOUTP" if (index // 2) % 2 == 0 else "IOUTN"))
        for index in range(fingers):
            output = columns[index] if index % 2 == 0 else columns[index + 1]
            gates.append(plan.on if output == "IOUTP" else plan.off)
        width = plan.switch.width
        tier = Tier(x0, round(rows.switch_top - width, 3), width, unit.switch.length, gates, columns)
        lowest.append(tier.bottom)
        stacks = {"IOUTP": (round(rows.p_band[1] - 0.5 - STACK, 3), round(rows.p_band[1] - 0.5, 3)),
                  "IOUTN": (round(rows.n_band[1] - 0.5 - STACK, 3), round(rows.n_band[1] - 0.5, 3))}
        strips = {drain: strip_end(tier, rows.c_b),
                  "IOUTP": (min(tier.bottom, stacks["IOUTP"][0]), tier.top),
                  "IOUTN": (min(tier.bottom, stacks["IOUTN"][0]), tier.top)}
        bars = draw_tier(cell, tier, [plan.on, plan.off], [plan.on, plan.off], strips)
        switch_current = plan.current / plan.switch.count
        bus_vias(cell, tier, drain, rows.c_b, switch_current)
        cell.paint("metal2", x0, rows.c_b, right, rows.c_b + BUS)

        # describe the source strips at one finger's current, because each lies between a finger of either
        # switch and the two switches of a pair share the cell's current
        name = f"{plan.name} switch"
        found["strips"] += strips_of(name, tier, drain, lambda index: switch_current, strip_y(tier, rows.c_b))

        # double each output strip on m2 and take it up to its band on met4
        for index, net in enumerate(columns):
            if net == drain:
                continue
            x = tier.column_x(index)
            low = min(strips[net][0], tier.bottom + DIFF_CONTACT - M1_OVER)
            high = tier.top - DIFF_CONTACT + M1_OVER
            cell.paint("metal2", x - M1_STRIP / 2, low, x + M1_STRIP / 2, high)
            steps = max(1, math.floor((high - low - VIA) / VIA1_STEP))
            for step in range(steps + 1):
                y = snap(low + 0.03 + step * (high - low - 0.06 - VIA) / steps)
                cell.paint("via1", x - VIA / 2, y, x + VIA / 2, y + VIA)
            carried = fingers_beside(tier, index) * switch_current
            if max(vias_needed("via2", carried), vias_needed("via3", carried)) > 5:
                raise ValueError(f"cell {plan.name}: an output column carries more than its stack takes")
            first, last = stacks[net]
            via2_via3(cell, x - VIA2 / 2, x + VIA2 / 2, first, last)

        # describe each output strip at its stack with both fingers beside it, which belong to one switch
        for net in ("IOUTP", "IOUTN"):
            first, last = stacks[net]
            found["strips"] += strips_of(name, tier, net,
                                         lambda index: fingers_beside(tier, index) * switch_current,
                                         round((first + last) / 2, 3), ("metal1", "metal2"))

        # contact each gate at both ends and run its m2 line down to the row's lower edge
        on_x, off_x = tier.gate_x(0), tier.gate_x(1)
        top_on, top_off = bars[(plan.on, "above")], bars[(plan.off, "above")]
        pads = [(tier.column_x(0), top_on, on_x), (tier.column_x(2), top_off, off_x),
                (tier.column_x(0), bars[(plan.on, "below")], on_x), (tier.column_x(1), bars[(plan.off, "below")], off_x)]
        for pad_x, bar, line_x in pads:
            cell.paint("locali", min(pad_x, line_x) - CONTACT / 2 - LI_OVER, bar,
                       max(pad_x, line_x) + CONTACT / 2 + LI_OVER, bar + GATE_BAR)
            bar_pad(cell, pad_x, bar)
            middle = bar + GATE_BAR / 2
            cell.paint("metal2", min(pad_x, line_x) - VIA / 2, middle - PAD_Y / 2,
                       max(pad_x, line_x) + VIA / 2, middle + PAD_Y / 2)
        for line_x, top_bar in ((on_x, top_on), (off_x, top_off)):
            cell.paint("metal2", line_x - LINE / 2, rows.edge, line_x + LINE / 2,
                       top_bar + GATE_BAR / 2 + PAD_Y / 2)
        found["lines"] = {plan.on: on_x, plan.off: off_x}

    # tie the well under the cell to a tap lane on its right, close enough for the latch-up rule
    low, high = min(lowest), rows.tier_top[0]
    cell.paint("mvnsubdiff", lane - TAP / 2, low, lane + TAP / 2, high)
    cell.paint("mvnsc", lane - CONTACT / 2, low + 0.2, lane + CONTACT / 2, high - 0.2)
    cell.paint("locali", lane - CONTACT / 2 - LI_OVER, low + 0.12, lane + CONTACT / 2 + LI_OVER, high - 0.12)
    found["low"] = low
    return found
