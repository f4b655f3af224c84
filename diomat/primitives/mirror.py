"""Common-centroid mirror"""

import sys
from dataclasses import dataclass
from pathlib import Path

from diomat import cli, files
from diomat.files import ROOT
from diomat.primitives.fingers import (BUS, CONTACT, CONTACT_INSET, DIFF_CONTACT, GATE_BAR, GATE_PITCH,
                                       LI_OVER, M1_OVER, M1_STRIP, POLY_CONTACT_GAP, SD, VIA)
from diomat.primitives.magic import GRID, Layout, Rect

NAME = "mirror_n"
SCHEMATIC = ROOT / "spice" / f"{NAME}.spice"
COMMAND = "python3 -m diomat.primitives.mirror"
DEVICES = ("A", "B")
ENDCAP = 0.13
BAR_CLEAR = 0.5       # last gate bar to the first bus
BUS_GAP = 0.6
TAP = 0.6
TAP_GAP = 0.6
STRAP = 0.4
STRAP_PITCH = 0.9
STRAP_CLEAR = 0.8     # row edge to the first strap
WELL = 1.0

# model, layers, rail net and well of each flavour
KINDS = {
    "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "diff": "mvndiff", "contact": "mvndc",
             "tap": "mvpsubdiff", "tap_contact": "mvpsc", "rail": "VSS", "well": None},
    "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "diff": "mvpdiff", "contact": "mvpdc",
             "tap": "mvnsubdiff", "tap_contact": "mvnsc", "rail": "VDD", "well": "nwell"},
}


@dataclass(frozen=True)
class Mirror:
    """Matched devices A, B, ..., each with an optional cascode stacked on the same diffusion.

    Each letter of the pattern is one unit: two fingers that share a drain, or with a
    cascode the stack S gL D gC O gC D gL S. Units share their source columns, and every
    row ends in shorted dummy fingers. units gives each device's letter count over the
    whole pattern (equal counts when left out), and nets renames the terminals G, VC,
    D<letter> and O<letter>; a cascode drain may take the gate net G, as in a diode.
    """
    name: str = NAME
    pattern: tuple = ("ABBA", "BAAB")
    kind: str = "nfet"
    finger_width: float = 7.5
    length: float = 4.0
    cascode_length: float | None = 1.0
    dummies: int = 1
    devices: tuple = DEVICES
    units: tuple | None = None
    nets: tuple = ()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind {self.kind} is neither nfet nor pfet")
        if not self.pattern or len({len(row) for row in self.pattern}) != 1:
            raise ValueError(f"pattern {self.pattern} needs rows of one length")
        devices = self.devices
        if len(devices) < 2 or len(set(devices)) != len(devices) \
                or not all(isinstance(item, str) and len(item) == 1 and item.isupper() for item in devices):
            raise ValueError(f"devices {devices} must be two or more distinct capital letters")
        letters = "".join(self.pattern)
        if self.units is None:
            wanted = [letters.count(devices[0])] * len(devices)
            if len(devices) == 2:
                needed = f"as many {devices[0]} units as {devices[1]} units"
            else:
                needed = f"as many units of each of {', '.join(devices[:-1])} and {devices[-1]}"
        else:
            if len(self.units) != len(devices) or not all(isinstance(count, int) and count > 0 for count in self.units):
                raise ValueError(f"units {self.units} must give a positive count for each of {', '.join(devices)}")
            wanted = list(self.units)
            needed = ", ".join(f"{count} {device}" for count, device in zip(wanted, devices)) + " units"
        if set(letters) - set(devices) or [letters.count(device) for device in devices] != wanted:
            raise ValueError(f"pattern {self.pattern} needs {needed} and no other letter")
        self._check_nets()
        if self.finger_width < 0.42 or self.length < 0.5:
            raise ValueError(f"finger {self.finger_width} x {self.length} um is under the 5 V minimum")
        if self.cascode_length is not None and self.cascode_length < 0.5:
            raise ValueError(f"cascode length {self.cascode_length} um is under the 5 V minimum")
        if self.dummies < 1:
            raise ValueError("every row needs a dummy finger at each end")

    def _check_nets(self):
        """Refuse renames of unknown terminals, and any that would join two terminals other than O and G."""
        renames = dict(self.nets)
        if len(renames) != len(self.nets):
            raise ValueError(f"nets {self.nets} rename one terminal twice")
        unknown = set(renames) - set(self.terminals)
        if unknown:
            raise ValueError(f"nets rename {', '.join(sorted(unknown))}, which the mirror does not have")
        for terminal, net in renames.items():
            if not isinstance(net, str) or not net or net != net.strip() or " " in net:
                raise ValueError(f"terminal {terminal} needs a net name, not {net!r}")
        seen = {self.rail: self.rail}
        for terminal in self.terminals:
            net = self.net(terminal)
            other = seen.get(net)
            if other is not None and not (terminal.startswith("O") and other == "G"):
                raise ValueError(f"terminals {other} and {terminal} would both be net {net}")
            seen[net] = terminal

    @property
    def terminals(self) -> list[str]:
        """Gate and drain terminals, before any rename."""
        found = ["G"] + [f"D{device}" for device in self.devices]
        if self.cascoded:
            found += ["VC"] + [f"O{device}" for device in self.devices]
        return found

    def net(self, terminal: str) -> str:
        return dict(self.nets).get(terminal, terminal)

    @property
    def rail(self) -> str:
        return KINDS[self.kind]["rail"]

    @property
    def model(self) -> str:
        return KINDS[self.kind]["model"]

    @property
    def cascoded(self) -> bool:
        return self.cascode_length is not None

    @property
    def fingers(self) -> int:
        """Fingers of the first device, and of its cascode."""
        return self.fingers_of(self.devices[0])

    def fingers_of(self, device: str) -> int:
        return 2 * "".join(self.pattern).count(device)

    def groups(self) -> list[dict]:
        """Matched groups: the gate net and the drain net of each device."""
        found = [{"name": "mirror", "gate": self.net("G"),
                  "devices": {device: self.net(f"D{device}") for device in self.devices}}]
        if self.cascoded:
            found.append({"name": "cascode", "gate": self.net("VC"),
                          "devices": {device: self.net(f"O{device}") for device in self.devices}})
        return found

    @property
    def ports(self) -> list[str]:
        found = [self.rail]
        for terminal in self.terminals:
            if self.net(terminal) not in found:
                found.append(self.net(terminal))
        return found


# L 4 um for output resistance and matching; at 104.27 uA and tt, 8 fingers of 7.5 um give VGS - VT of
# 0.36 V (ngspice operating point), and the L 1 um cascodes 0.14 V, which keeps the stack low
MIRROR_N = Mirror()


@dataclass(frozen=True)
class Finger:
    net: str              # gate net
    length: float
    device: str | None    # A or B, None for a dummy
    group: str | None


def row_plan(mirror: Mirror, letters: str) -> tuple[list[Finger], list[str]]:
    """Gates and columns of one row, left to right; a row has one more column than gates."""
    rail = mirror.rail
    dummy = Finger(rail, mirror.length, None, None)
    gates = [dummy] * mirror.dummies
    columns = [rail] * mirror.dummies
    for device in letters:
        lower = Finger("G", mirror.length, device, "mirror")
        if mirror.cascoded:
            upper = Finger("VC", mirror.cascode_length, device, "cascode")
            gates += [lower, upper, upper, lower]
            columns += [rail, f"D{device}", f"O{device}", f"D{device}"]
        else:
            gates += [lower, lower]
            columns += [rail, f"D{device}"]
    columns += [rail] * (mirror.dummies + 1)
    gates += [dummy] * mirror.dummies
    return gates, columns


def column_xs(gates: list[Finger]) -> list[float]:
    """Left edge of every column; gate i lies between column i and column i + 1."""
    xs = [0.0]
    for gate in gates:
        xs.append(round(xs[-1] + SD + gate.length, 3))
    return xs


@dataclass(frozen=True)
class Stack:
    """Vertical plan of a row in its own frame, diffusion from 0 to the finger width, gate bars above."""
    width: float
    levels: int
    up_nets: tuple
    down_nets: tuple

    def bar_y(self, level: int) -> float:
        return round(self.width + POLY_CONTACT_GAP + level * GATE_PITCH, 3)

    @property
    def dummy_bar_y(self) -> float:
        return round(-POLY_CONTACT_GAP - GATE_BAR, 3)

    def bus_y(self, net: str) -> float:
        """Bottom of a net's m2 bus."""
        if net in self.up_nets:
            first = self.bar_y(self.levels - 1) + GATE_BAR + BAR_CLEAR
            return round(first + self.up_nets.index(net) * (BUS + BUS_GAP), 3)
        top = self.dummy_bar_y - BAR_CLEAR
        return round(top - BUS - self.down_nets.index(net) * (BUS + BUS_GAP), 3)

    @property
    def up_tap(self) -> float:
        """Bottom of the tap strip above the row."""
        top = self.bus_y(self.up_nets[-1]) + BUS if self.up_nets else self.bar_y(self.levels - 1) + GATE_BAR
        return round(top + TAP_GAP, 3)

    @property
    def down_tap(self) -> float:
        """Bottom of the tap strip below the row."""
        bottom = self.bus_y(self.down_nets[-1]) if self.down_nets else self.dummy_bar_y
        return round(bottom - TAP_GAP - TAP, 3)


def stack(mirror: Mirror) -> Stack:
    drains = tuple(f"D{device}" for device in mirror.devices)
    if mirror.cascoded:
        return Stack(mirror.finger_width, 2, tuple(f"O{device}" for device in mirror.devices), drains)
    return Stack(mirror.finger_width, 1, (), drains)


def row_origins(mirror: Mirror) -> list[tuple[float, bool]]:
    """Origin y of each row's frame and whether it is flipped; neighbouring rows share a tap strip."""
    plan = stack(mirror)
    origins = []
    y = round(-plan.down_tap, 3)
    for index in range(len(mirror.pattern)):
        flipped = index % 2 == 1
        origins.append((y, flipped))
        if flipped:
            y = round(y - 2 * plan.down_tap - TAP, 3)
        else:
            y = round(y + 2 * plan.up_tap + TAP, 3)
    return origins


class Frame:
    """Paints a row in its own frame into the cell, flipped about y = 0 when asked."""

    def __init__(self, cell: Layout, y0: float, flipped: bool):
        self.cell, self.y0, self.flipped = cell, y0, flipped

    def y(self, local: float) -> float:
        return round(self.y0 - local if self.flipped else self.y0 + local, 3)

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Rect:
        low, high = sorted((self.y(y1), self.y(y2)))
        return self.cell.paint(layer, x1, low, x2, high)


def finger_centres(mirror: Mirror) -> list[tuple[Finger, float, float]]:
    """Centre of every gate over diffusion, in the cell, dummies included."""
    found = []
    for letters, (y0, flipped) in zip(mirror.pattern, row_origins(mirror)):
        gates, _ = row_plan(mirror, letters)
        xs = column_xs(gates)
        middle = y0 - mirror.finger_width / 2 if flipped else y0 + mirror.finger_width / 2
        for index, gate in enumerate(gates):
            found.append((gate, round(xs[index] + SD + gate.length / 2, 4), round(middle, 4)))
    return found


def draw_row(frame: Frame, mirror: Mirror, letters: str, plan: Stack) -> dict:
    """Paint one row with its taps and buses; return the x extent of each gate net's li bar."""
    layers = KINDS[mirror.kind]
    gates, columns = row_plan(mirror, letters)
    xs = column_xs(gates)
    width = mirror.finger_width
    span = xs[-1] + SD
    rail = mirror.rail
    levels = {"G": 0, "VC": 1}

    # draw the diffusion and the tap strips on both sides
    frame.paint(layers["diff"], 0.0, 0.0, span, width)
    for bottom in (plan.down_tap, plan.up_tap):
        tap_strip(frame, layers, bottom, span)

    # draw the gates up to their bars, and the dummies down to their ties
    bars = {}
    for index, gate in enumerate(gates):
        x = xs[index] + SD
        middle = x + gate.length / 2
        if gate.device is None:
            bar = plan.dummy_bar_y
            frame.paint("poly", x, bar, x + gate.length, width + ENDCAP)
        else:
            bar = plan.bar_y(levels[gate.net])
            frame.paint("poly", x, -ENDCAP, x + gate.length, bar + GATE_BAR)
            low, high = bars.get(gate.net, (middle, middle))
            bars[gate.net] = (min(low, middle), max(high, middle))
        frame.paint("polycont", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)

    # tie each end's dummies to the outer column with one li bar below the row
    ends = [(0, mirror.dummies), (len(gates) - mirror.dummies, len(gates))]
    for first, last in ends:
        outer = 0 if first == 0 else len(columns) - 1
        contact = xs[outer] + CONTACT_INSET
        middles = [xs[index] + SD + gates[index].length / 2 for index in range(first, last)]
        low = min(contact, min(middles) - CONTACT / 2 - LI_OVER)
        high = max(contact + CONTACT, max(middles) + CONTACT / 2 + LI_OVER)
        bar = plan.dummy_bar_y
        frame.paint("locali", low, bar, high, bar + GATE_BAR)
        frame.paint("locali", contact, bar, contact + CONTACT, DIFF_CONTACT)

    # contact the columns and run their strips to a bus, or from tap to tap for the rail
    for index, net in enumerate(columns):
        x = xs[index] + CONTACT_INSET
        frame.paint(layers["contact"], x, DIFF_CONTACT, x + CONTACT, width - DIFF_CONTACT)
        frame.paint("locali", x, DIFF_CONTACT - LI_OVER, x + CONTACT, width - DIFF_CONTACT + LI_OVER)
        frame.paint("viali", x, DIFF_CONTACT, x + CONTACT, width - DIFF_CONTACT)
        low, high = DIFF_CONTACT - M1_OVER, width - DIFF_CONTACT + M1_OVER
        if net == rail:
            low, high = plan.down_tap, plan.up_tap + TAP
        elif net in plan.up_nets:
            high = plan.bus_y(net) + BUS
        else:
            low = plan.bus_y(net)
        left = x - M1_OVER
        frame.paint("metal1", left, low, left + M1_STRIP, high)
        if net != rail:
            middle = x + CONTACT / 2
            bus = plan.bus_y(net) + BUS / 2
            frame.paint("via1", middle - VIA / 2, bus - VIA / 2, middle + VIA / 2, bus + VIA / 2)
    return {net: (low, high) for net, (low, high) in bars.items()}


def tap_strip(frame: Frame, layers: dict, bottom: float, span: float):
    """Paint a contacted tap strip with its m1 rail across the row."""
    frame.paint(layers["tap"], 0.0, bottom, span, bottom + TAP)
    contact = bottom + (TAP - CONTACT) / 2
    frame.paint(layers["tap_contact"], 0.2, contact, span - 0.2, contact + CONTACT)
    frame.paint("locali", 0.12, contact - LI_OVER, span - 0.12, contact + CONTACT + LI_OVER)
    frame.paint("viali", 0.2, contact, span - 0.2, contact + CONTACT)
    frame.paint("metal1", 0.0, bottom, span, bottom + TAP)


def draw(mirror: Mirror) -> Layout:
    return draw_with_straps(mirror)[0]


def draw_with_straps(mirror: Mirror) -> tuple[Layout, dict]:
    """Draw the mirror; also return the m1 strap of each terminal by side ("left" or "right")."""
    cell = Layout(mirror.name)
    plan = stack(mirror)
    gates, _ = row_plan(mirror, mirror.pattern[0])
    span = column_xs(gates)[-1] + SD
    drains = list(plan.down_nets + plan.up_nets)
    gate_nets = ["G", "VC"] if mirror.cascoded else ["G"]
    left_strap = {net: round(-STRAP_CLEAR - STRAP - index * STRAP_PITCH, 3) for index, net in enumerate(drains)}
    right_strap = {net: round(span + STRAP_CLEAR + index * STRAP_PITCH, 3) for index, net in enumerate(gate_nets)}

    # a cascode drain on the gate net runs its buses on to the gate strap
    diode = [net for net in plan.up_nets if mirror.net(net) == mirror.net("G")]

    # draw the rows, each row's buses out to the drain straps on the left
    buses = {net: [] for net in drains}
    bars = {net: [] for net in gate_nets}
    for letters, (y0, flipped) in zip(mirror.pattern, row_origins(mirror)):
        frame = Frame(cell, y0, flipped)
        extents = draw_row(frame, mirror, letters, plan)
        for net in drains:
            bottom = plan.bus_y(net)
            right = right_strap["G"] + STRAP if net in diode else span
            buses[net].append(frame.paint("metal2", left_strap[net], bottom, right, bottom + BUS))
            if net in diode:
                middle = right_strap["G"] + STRAP / 2
                bus = bottom + BUS / 2
                frame.paint("via1", middle - VIA / 2, bus - VIA / 2, middle + VIA / 2, bus + VIA / 2)

        # run each gate bar out to its strap on the right, past the nearer straps
        for net, (low, _) in extents.items():
            level = 0 if net == "G" else 1
            bar = plan.bar_y(level)
            strap = right_strap[net]
            frame.paint("locali", low - CONTACT / 2 - LI_OVER, bar, strap + STRAP, bar + GATE_BAR)
            contact = strap + (STRAP - CONTACT) / 2
            frame.paint("viali", contact, bar + LI_OVER, contact + CONTACT, bar + LI_OVER + CONTACT)
            bars[net].append(Rect(strap, min(frame.y(bar), frame.y(bar + GATE_BAR)),
                                  strap + STRAP, max(frame.y(bar), frame.y(bar + GATE_BAR))))

    # join each drain net's buses with an m1 strap, and each gate net's bars; label each net once
    labelled = set()
    straps = {}

    def label(net: str, rect: Rect):
        if mirror.net(net) not in labelled:
            labelled.add(mirror.net(net))
            cell.label(mirror.net(net), "metal1", rect)

    for net in drains:
        x = left_strap[net]
        low = min(bus.y1 for bus in buses[net])
        high = max(bus.y2 for bus in buses[net])
        strap = cell.paint("metal1", x, low, x + STRAP, high)
        straps[("left", net)] = strap
        for bus in buses[net]:
            middle = (bus.y1 + bus.y2) / 2
            cell.paint("via1", x + (STRAP - VIA) / 2, middle - VIA / 2, x + (STRAP + VIA) / 2, middle + VIA / 2)
        label(net, strap)
    for net in gate_nets:
        ends = bars[net] + [bus for name in diode for bus in buses[name]] if net == "G" else bars[net]
        low = min(bar.y1 for bar in ends)
        high = max(bar.y2 for bar in ends)
        middle = (low + high) / 2
        low, high = min(low, middle - 0.4), max(high, middle + 0.4)
        strap = cell.paint("metal1", right_strap[net], low, right_strap[net] + STRAP, high)
        straps[("right", net)] = strap
        label(net, strap)

    # label the rail on the lowest tap strip
    first_y, _ = row_origins(mirror)[0]
    rail = Rect(0.0, round(first_y + plan.down_tap, 3), span, round(first_y + plan.down_tap + TAP, 3))
    cell.label(mirror.rail, "metal1", rail)

    # cover a pfet pair with one n-well
    well = KINDS[mirror.kind]["well"]
    if well:
        box = cell.bbox()
        cell.paint(well, box.x1 - WELL, box.y1 - WELL, box.x2 + WELL, box.y2 + WELL)

    # name the groups and their drains for the layout check, which finds the fingers in the GDS
    cell.description = {
        "cell": mirror.name,
        "generator": "diomat/primitives/mirror.py",
        "grid": GRID,
        "pattern": list(mirror.pattern),
        "centroid": {"groups": mirror.groups()},
    }
    return cell, straps


def spread_row(counts: dict) -> str:
    """Each letter's units spread evenly along one row, as a palindrome when at most one count is odd."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        return _spread(counts)
    half = _spread({letter: count // 2 for letter, count in counts.items() if count // 2})
    return half + "".join(odd) + half[::-1]


def _spread(counts: dict) -> str:
    length = sum(counts.values())
    places = sorted(((index + 0.5) * length / count, order, letter)
                    for order, (letter, count) in enumerate(counts.items()) for index in range(count))
    return "".join(letter for _, _, letter in places)


def reversed_rows(devices: tuple, units: tuple) -> tuple[str, str]:
    """Two rows, the second the first reversed, which puts every device's centroid on the centre."""
    if len(devices) != len(units) or any(count < 2 or count % 2 for count in units):
        raise ValueError(f"units {units} of {', '.join(devices)} must be even to split over two rows")
    first = spread_row({device: count // 2 for device, count in zip(devices, units)})
    return first, first[::-1]


def mirror_n() -> Layout:
    return draw(MIRROR_N)


def schematic_text(mirror: Mirror = MIRROR_N) -> str:
    """The pair's netlist, each device's fingers as m; the shorted dummies are left out."""
    rail = mirror.rail
    lines = [
        f"* {mirror.name} is generated by diomat/primitives/mirror.py ({COMMAND} --schematic).",
        "* Edit the sizes in the generator and run it again instead of editing this file.",
        "* The shorted dummies at the ends of every row are not listed; LVS drops them.",
        f".subckt {mirror.name} {' '.join(mirror.ports)}",
    ]
    net = mirror.net
    for device in mirror.devices:
        size = f"W={mirror.finger_width:g} nf=1 m={mirror.fingers_of(device)}"
        lines.append(f"XM{device} {net('D' + device)} {net('G')} {rail} {rail} {mirror.model} "
                     f"L={mirror.length:g} {size}")
    if mirror.cascoded:
        for device in mirror.devices:
            size = f"W={mirror.finger_width:g} nf=1 m={mirror.fingers_of(device)}"
            lines.append(f"XMC{device} {net('O' + device)} {net('VC')} {net('D' + device)} {rail} {mirror.model} "
                         f"L={mirror.cascode_length:g} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    return files.schematic_command(COMMAND, "Write the mirror pair's schematic netlist", SCHEMATIC, schematic_text, argv)


if __name__ == "__main__":
    sys.exit(cli.run(main))
