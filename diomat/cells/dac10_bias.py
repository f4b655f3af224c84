"""Bias cell layout"""

from dataclasses import dataclass, field

from diomat.design import bias
from diomat.design.bias import BIAS, BiasSizes, Part
from diomat.primitives import moscap, resistor
from diomat.primitives.fingers import (BUS, CONTACT, CONTACT_INSET, GATE_BAR, LI_OVER, M1_OVER,
                                       POLY_CONTACT_GAP, VIA, Row, draw_row, gate_bar_y, place_via)
from diomat.primitives.magic import GRID, Layout, Rect
from diomat.primitives.mirror import Mirror, draw_with_straps, reversed_rows

NAME = bias.NAME
SUPPLY = "VDD"
TAP = 0.6
TAP_GAP = 0.4         # p-diffusion to an n-tap
RISER = 0.4
RISER_GAP = 0.6
BAR_GAP = 0.3         # gate bar to the tap strip beyond it
VDD_BUS = 2.0
TRACK_GAP = 0.6
TRACK_END = 0.5       # track past its last via
CHANNEL_GAP = 1.0
WELL = 1.0
WELL_GAP = 1.5        # mirror's top tap strip to the n-well
CONNECTOR = 2.0       # m1 joining the two VDD buses at each end
STRAP_GAP = 1.0       # rising mirror straps to the left connector
RESISTOR_GAP = 1.5
RISER_M2 = 0.6        # m2 riser of the drop resistor
M2_STUB = 0.4         # m2 from a gate strap to the bias resistor, wide enough to enclose its via1
REACH = 0.4           # li of a tap strip on into the tap columns at its ends
VIA_PITCH = 1.0       # via1 along the VDD buses


@dataclass
class Placed:
    """What a block leaves for the channel: the x of every via that each net needs on its track."""
    right: float
    vias: dict = field(default_factory=dict)

    def add(self, net: str, x: float):
        self.vias.setdefault(net, []).append(round(x, 3))


def bias_mirror(parts: list[Part]) -> Mirror:
    """The NMOS mirror of the bias, its letters, sizes and nets read from the parts."""
    lower = [part for part in parts if part.role == "mirror"]
    upper = {part.name[-1]: part for part in parts if part.role == "mirror cascode"}
    devices = tuple(part.name[-1] for part in lower)
    if not lower or set(upper) != set(devices):
        raise ValueError("every mirror device needs its cascode, named by the same letter")
    first, cascode = lower[0], upper[devices[0]]
    for part in lower:
        stacked = upper[part.name[-1]]
        if (part.width, part.length, part.nets[1:]) != (first.width, first.length, first.nets[1:]) \
                or (stacked.width, stacked.length, stacked.nets[1]) != (first.width, cascode.length, cascode.nets[1]) \
                or stacked.nets[2] != part.nets[0] or stacked.fingers != part.fingers or part.fingers % 2:
            raise ValueError(f"{part.name} and {stacked.name} do not fit the mirror's stacked letters")
    if first.nets[2:] != ("VSS", "VSS"):
        raise ValueError("the mirror's sources and body must be VSS")
    units = tuple(part.fingers // 2 for part in lower)
    renames = [("G", first.nets[1]), ("VC", cascode.nets[1])]
    for part in lower:
        letter = part.name[-1]
        renames += [(f"D{letter}", part.nets[0]), (f"O{letter}", upper[letter].nets[0])]
    return Mirror(name=f"{NAME}_mirror", pattern=reversed_rows(devices, units), kind="nfet",
                  finger_width=first.width, length=first.length, cascode_length=cascode.length,
                  devices=devices, units=units,
                  nets=tuple((terminal, net) for terminal, net in renames if terminal != net))


def finger_row(part: Part) -> Row:
    """A plain pfet row: S g D g S ... with every gate on the part's gate net."""
    drain, gate, source, _ = part.nets
    columns = [source if index % 2 == 0 else drain for index in range(part.fingers + 1)]
    return Row(part.width, part.length, [gate] * part.fingers, columns)


def is_cap(part: Part) -> bool:
    drain, gate, source, body = part.nets
    return drain == source == body == SUPPLY and gate != SUPPLY


def tap(cell: Layout, x1: float, y1: float, x2: float, y2: float, metal: bool, reach: float = 0.0):
    """Paint an n-tap strip with a row of contacts along it, on li, and with metal on m1 as well.

    reach runs the li on past both ends of the strip, to the li of the tap columns it abuts.
    """
    cell.paint("mvnsubdiff", x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        middle = (y1 + y2) / 2
        contact = Rect(round(x1 + 0.2, 3), round(middle - CONTACT / 2, 3), round(x2 - 0.2, 3),
                       round(middle + CONTACT / 2, 3))
    else:
        middle = (x1 + x2) / 2
        contact = Rect(round(middle - CONTACT / 2, 3), round(y1 + 0.2, 3), round(middle + CONTACT / 2, 3),
                       round(y2 - 0.2, 3))
    cell.paint("mvnsc", contact.x1, contact.y1, contact.x2, contact.y2)
    across = (reach, 0.0) if x2 - x1 >= y2 - y1 else (0.0, reach)
    cell.paint("locali", contact.x1 - LI_OVER - across[0], contact.y1 - LI_OVER - across[1],
               contact.x2 + LI_OVER + across[0], contact.y2 + LI_OVER + across[1])
    if metal:
        cell.paint("viali", contact.x1, contact.y1, contact.x2, contact.y2)
        cell.paint("metal1", x1, y1, x2, y2)


# upper tier: hangs from the VDD bus, columns and gate down to the channel

def row_depth(part: Part) -> float:
    """Upper VDD bus down to the bottom of the block's lower tap strip."""
    return round(BAR_GAP + GATE_BAR + POLY_CONTACT_GAP + part.width + TAP_GAP + TAP, 3)


def row_width(part: Part) -> float:
    return round(TAP + TAP_GAP + finger_row(part).span + 2 * RISER_GAP + RISER, 3)


def draw_upper_row(cell: Layout, part: Part, x: float, bus_y: float, tracks: dict) -> Placed:
    """A finger row right of the tap column at x, with its gate bar run out to an m1 riser on the right."""
    row = finger_row(part)
    gate = part.nets[1]
    diffusion_x = x + TAP + TAP_GAP
    y = round(bus_y - BAR_GAP - GATE_BAR - POLY_CONTACT_GAP - row.width, 3)
    up = {SUPPLY: bus_y} if SUPPLY in row.columns else {}
    down = {net: tracks[net] for net in row.columns if net != SUPPLY}
    bars = draw_row(cell, row, diffusion_x, y, [gate], up, down)
    placed = Placed(round(x + row_width(part), 3))
    for index, net in enumerate(row.columns):
        if net in down:
            placed.add(net, diffusion_x + row.column_x(index) + CONTACT_INSET + CONTACT / 2)

    # run the gate bar out to the riser and down to the gate's track
    low, _ = bars[gate]
    riser_to_track(cell, placed, tracks, gate, y + gate_bar_y(row, 0), low - CONTACT / 2 - LI_OVER,
                   round(diffusion_x + row.span + RISER_GAP, 3))

    # tap strip under the row, on li so that the strips cross it
    return tap_under(cell, placed, x, y)


def riser_to_track(cell: Layout, placed: Placed, tracks: dict, gate: str, bar: float, start: float, riser: float):
    """Run a gate's li bar from start out to a riser, and the riser down to the gate's track."""
    cell.paint("locali", start, bar, riser + RISER, bar + GATE_BAR)
    middle = riser + RISER / 2
    cell.paint("viali", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)
    cell.paint("metal1", riser, tracks[gate], riser + RISER, bar + LI_OVER + CONTACT + M1_OVER)
    place_via(cell, middle, tracks[gate] + BUS / 2)
    placed.add(gate, middle)


def tap_under(cell: Layout, placed: Placed, x: float, y: float) -> Placed:
    strip = y - TAP_GAP - TAP
    tap(cell, x + TAP, strip, placed.right, strip + TAP, metal=False, reach=REACH)
    return placed


# lower tier: the MOS capacitors stand on the lower VDD bus, plates up to the channel

def cap_row(part: Part) -> Row:
    drain, gate, _, _ = part.nets
    return moscap.cap_row(part.width, part.length, part.fingers, gate, drain)


def cap_height(part: Part) -> float:
    """Lower VDD bus's top up to the top of the cap's upper tap strip."""
    return round(TAP_GAP + part.width + POLY_CONTACT_GAP + GATE_BAR + BAR_GAP + TAP, 3)


def cap_width(part: Part) -> float:
    return round(TAP + 2 * TAP_GAP + cap_row(part).span, 3)


def draw_lower_cap(cell: Layout, part: Part, x: float, bus_y: float, tracks: dict) -> Placed:
    row = cap_row(part)
    y = round(bus_y + VDD_BUS + TAP_GAP, 3)
    middle = moscap.draw(cell, row, x + TAP + TAP_GAP, y, bus_y, tracks[row.gates[0]])
    placed = Placed(round(x + cap_width(part), 3))
    placed.add(row.gates[0], middle)

    # tap strip over the cap, on li so that the plate's stub crosses it
    strip = y + row.width + POLY_CONTACT_GAP + GATE_BAR + BAR_GAP
    tap(cell, x + TAP, strip, placed.right, strip + TAP, metal=False, reach=REACH)
    return placed


def vdd_bus(cell: Layout, x1: float, x2: float, tap_x1: float, tap_x2: float, y: float) -> Rect:
    """An m1 and m2 VDD bus over a contacted n-tap strip, joined by a row of via1."""
    bus = cell.paint("metal1", x1, y, x2, y + VDD_BUS)
    cell.paint("metal2", tap_x1, y, tap_x2, y + VDD_BUS)
    middle = y + VDD_BUS / 2
    tap(cell, tap_x1, middle - TAP / 2, tap_x2, middle + TAP / 2, metal=True)
    via_y = y + VDD_BUS - 0.4
    count = int((tap_x2 - tap_x1 - 0.6) // VIA_PITCH) + 1
    for index in range(count):
        via_x = tap_x1 + 0.3 + index * VIA_PITCH
        cell.paint("via1", via_x - VIA / 2, via_y - VIA / 2, via_x + VIA / 2, via_y + VIA / 2)
    return bus


def dac10_bias(sizes: BiasSizes = BIAS) -> Layout:
    """Draw the bias from its parts.

    The NMOS mirror sits at the bottom. The pfets share one n-well above it, in two tiers
    around a channel of m2 tracks, one for each net that joins them. The upper tier hangs
    from the upper VDD bus and takes its columns and gates down to the channel. The lower
    tier holds the MOS capacitors, which stand on the lower VDD bus with their plates taken
    up to the channel on tracks of their own below the upper tier's. The resistors sit
    right of the mirror's gate straps.
    """
    parts = bias.cell_parts(sizes)
    cell = Layout(NAME)

    # sort the parts into the mirror, the pfet tiers and the resistors
    pair = bias_mirror(parts)
    pfets = [part for part in parts if part.model == bias.PFET]
    caps = [part for part in pfets if is_cap(part)]
    upper = [part for part in pfets if not is_cap(part)]
    resistors = [part for part in parts if part.resistor]
    drawn = {f"M{kind}{letter}" for kind in "NK" for letter in pair.devices}
    left_out = [part.name for part in parts if part not in pfets + resistors and part.name not in drawn]
    if left_out:
        raise ValueError(f"no place in the layout for {', '.join(left_out)}")

    # draw the mirror, keeping port labels as ports and the rest as plain labels for the centroid check
    nmos, straps = draw_with_straps(pair)
    cell.shapes.extend(nmos.shapes)
    for item in nmos.labels:
        cell.label(item.text, item.layer, item.rect, port=item.text in bias.PORTS)
    mirror_box = nmos.bbox()

    # give each net of the pfets its track: the lower tier's plates below the upper tier's nets
    lower_nets = list(dict.fromkeys(part.nets[1] for part in caps))
    upper_nets = []
    for part in upper:
        nets = [part.nets[1]] + [net for net in part.nets[:3] if net != SUPPLY]
        upper_nets += [net for net in nets if net != SUPPLY and net not in upper_nets]
    drop = [part for part in resistors if SUPPLY in part.nets[:2]]
    for part in drop:
        far = part.nets[1] if part.nets[0] == SUPPLY else part.nets[0]
        if far not in upper_nets:
            upper_nets.append(far)
    tracks_order = [("lower", net) for net in lower_nets] + [("upper", net) for net in upper_nets]

    # find the mirror straps that rise to the channel, left of the well
    rising = {}
    for (side, terminal), strap in straps.items():
        if side == "left" and pair.net(terminal) in lower_nets + upper_nets:
            rising[pair.net(terminal)] = strap
    rise_x2 = max((strap.x2 for strap in rising.values()), default=mirror_box.x1)
    left_connector = round(rise_x2 + STRAP_GAP, 3)
    tiers_x = round(left_connector + CONNECTOR + WELL, 3)

    # stack the lower tier, the channel and the upper tier above the mirror
    well_y1 = round(mirror_box.y2 + WELL_GAP, 3)
    lower_bus = round(well_y1 + WELL, 3)
    lower_top = round(lower_bus + VDD_BUS + max((cap_height(part) for part in caps), default=0.0), 3)
    track_y = {}
    y = round(lower_top + CHANNEL_GAP, 3)
    for key in tracks_order:
        track_y[key] = y
        y = round(y + BUS + TRACK_GAP, 3)
    channel_top = round(y - TRACK_GAP, 3)
    floor = round(channel_top + CHANNEL_GAP, 3)
    depths = [row_depth(part) for part in upper]
    upper_bus = round(floor + max(depths, default=0.0), 3)
    well_y2 = round(upper_bus + VDD_BUS + WELL, 3)

    # draw the upper tier left to right, a tap column before each block
    vias = {}
    columns = []
    x = tiers_x
    tracks = {net: track_y[("upper", net)] for net in upper_nets}
    for part in upper:
        columns.append(x)
        placed = draw_upper_row(cell, part, x, upper_bus, tracks)
        for net, found in placed.vias.items():
            vias.setdefault(("upper", net), []).extend(found)
        x = placed.right
    columns.append(x)
    upper_right = round(x + TAP, 3)
    for column in columns:
        tap(cell, column, floor, column + TAP, upper_bus, metal=True)

    # draw the lower tier the same way
    columns = []
    x = tiers_x
    tracks = {net: track_y[("lower", net)] for net in lower_nets}
    for part in caps:
        columns.append(x)
        placed = draw_lower_cap(cell, part, x, lower_bus, tracks)
        for net, found in placed.vias.items():
            vias.setdefault(("lower", net), []).extend(found)
        x = placed.right
    columns.append(x)
    lower_right = round(x + TAP, 3) if caps else tiers_x
    for column in columns if caps else []:
        tap(cell, column, lower_bus + VDD_BUS, column + TAP, lower_top, metal=True)

    # join the two VDD buses at both ends with wide m1 connectors
    tiers_right = max(upper_right, lower_right)
    right_connector = round(tiers_right + WELL, 3)
    vdd_bus(cell, left_connector, right_connector + CONNECTOR, tiers_x, upper_right, upper_bus)
    lower = vdd_bus(cell, left_connector, right_connector + CONNECTOR, tiers_x, max(lower_right, tiers_x + 1.0),
                    lower_bus)
    for connector in (left_connector, right_connector):
        cell.paint("metal1", connector, lower_bus, connector + CONNECTOR, upper_bus + VDD_BUS)
    supply = Rect(left_connector, upper_bus, right_connector + CONNECTOR, upper_bus + VDD_BUS)
    cell.label(SUPPLY, "metal1", supply)

    # run the rising mirror straps up through every track of their net
    for net, strap in rising.items():
        keys = [key for key in tracks_order if key[1] == net]
        top = max(track_y[key] for key in keys) + BUS
        cell.paint("metal1", strap.x1, strap.y2 - 0.01, strap.x2, top)
        middle = (strap.x1 + strap.x2) / 2
        for key in keys:
            place_via(cell, middle, track_y[key] + BUS / 2)
            vias.setdefault(key, []).append(middle)

    # place the resistors right of the mirror's gate straps
    gate_straps = {pair.net(terminal): strap for (side, terminal), strap in straps.items() if side == "right"}
    x = round(max(strap.x2 for strap in gate_straps.values()) + RESISTOR_GAP, 3)
    for part in resistors:
        body = resistor.Resistor(part.model, part.length)
        if part.nets[0] in gate_straps and part.nets[1] in gate_straps:
            x = draw_gate_resistor(cell, body, part, x, gate_straps)
        elif part in drop:
            x = draw_drop_resistor(cell, body, part, x, well_y1, lower, track_y, vias)
        else:
            raise ValueError(f"{part.name} joins neither two mirror gate straps nor {SUPPLY} and a channel net")

    # draw the tracks from their first via to their last
    for key, found in vias.items():
        cell.paint("metal2", min(found) - TRACK_END, track_y[key], max(found) + TRACK_END, track_y[key] + BUS)

    # cover the pfets with one n-well
    cell.paint("nwell", tiers_x - WELL, well_y1, tiers_right + WELL, well_y2)

    cell.description = {
        "cell": NAME,
        "generator": "diomat/cells/dac10_bias.py",
        "grid": GRID,
        "pattern": list(pair.pattern),
        "centroid": {"groups": pair.groups()},
    }
    return cell


def draw_gate_resistor(cell: Layout, body: resistor.Resistor, part: Part, x: float, straps: dict) -> float:
    """Upright beside the gate straps: the upper head on the second net's strap, the lower on the first's."""
    low_net, high_net = part.nets[:2]
    high_strap, low_strap = straps[high_net], straps[low_net]
    top_middle = round((high_strap.y1 + high_strap.y2) / 2, 3)
    y = round(top_middle + resistor.HEAD / 2 - body.height, 3)
    lower, upper = resistor.draw(cell, body, x, y)

    # each head to its strap, on m1 to the nearer one and on m2 past it to the other
    near, far = (high_strap, low_strap) if high_strap.x1 > low_strap.x1 else (low_strap, high_strap)
    heads = {high_net: upper, low_net: lower}
    near_net = high_net if near is high_strap else low_net
    far_net = low_net if near_net == high_net else high_net
    head = heads[near_net]
    middle = (head.y1 + head.y2) / 2
    cell.paint("metal1", near.x1, middle - 0.3, head.x1 + 0.01, middle + 0.3)
    if not near.y1 <= middle - 0.3 or not middle + 0.3 <= near.y2:
        cell.paint("metal1", near.x1, min(near.y1, middle - 0.3), near.x2, max(near.y2, middle + 0.3))
    head = heads[far_net]
    middle = round((head.y1 + head.y2) / 2, 3)
    strap_x = (far.x1 + far.x2) / 2
    cell.paint("metal1", far.x1, min(far.y1, middle - 0.3), far.x2, max(far.y2, middle + 0.3))
    head_x = (head.x1 + head.x2) / 2
    for via_x in (strap_x, head_x):
        cell.paint("via1", via_x - VIA / 2, middle - VIA / 2, via_x + VIA / 2, middle + VIA / 2)
    cell.paint("metal2", strap_x - VIA / 2, middle - M2_STUB / 2, head_x + VIA / 2, middle + M2_STUB / 2)
    return round(x + body.width + RESISTOR_GAP, 3)


def draw_drop_resistor(cell: Layout, body: resistor.Resistor, part: Part, x: float, well_y1: float,
                       bus: Rect, track_y: dict, vias: dict) -> float:
    """Upright below the well: the upper head on the lower VDD bus, the lower one up an m2 riser to its track."""
    far = part.nets[1] if part.nets[0] == SUPPLY else part.nets[0]
    x = max(x, round(bus.x2 + RESISTOR_GAP, 3))
    y = round(well_y1 - RESISTOR_GAP - body.height, 3)
    lower, upper = resistor.draw(cell, body, x, y)

    # the upper head up to the lower VDD bus, which runs on to it on m1
    cell.paint("metal1", bus.x2 - 0.01, bus.y1, upper.x2, bus.y2)
    cell.paint("metal1", upper.x1, upper.y2 - 0.01, upper.x2, bus.y1 + 0.01)

    # the lower head up an m2 riser to the far net's track
    key = ("upper", far)
    middle_x = round((lower.x1 + lower.x2) / 2, 3)
    middle_y = round((lower.y1 + lower.y2) / 2, 3)
    cell.paint("via1", middle_x - VIA / 2, middle_y - VIA / 2, middle_x + VIA / 2, middle_y + VIA / 2)
    cell.paint("metal2", middle_x - RISER_M2 / 2, middle_y - VIA / 2, middle_x + RISER_M2 / 2, track_y[key] + BUS)
    vias.setdefault(key, []).append(middle_x)
    return round(x + body.width + RESISTOR_GAP, 3)
