"""dac10 schematics"""

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from diomat import cli, files
from diomat.design import bias as bias_module
from diomat.design import segmentation, sizes
from diomat.schematics import unit_cells
from diomat.schematics.unit_cells import SCHEMATIC_DIR, SchematicError, label, number

COMMAND = "python3 -m diomat.schematics.dac10"
GENERATOR = "diomat/schematics/dac10.py"
BIAS = bias_module.NAME
ARRAY = "dac10_array"
TOP = "dac10"
NAMES = (BIAS, ARRAY, TOP)
SOURCES = {BIAS: "diomat/design/bias.py",
           ARRAY: "diomat/design/sizes.py, diomat/design/segmentation.py, diomat/design/bias.py",
           TOP: "diomat/design/segmentation.py"}
PORTS = {
    BIAS: tuple(bias_module.PORTS),
    ARRAY: ("VDD", "VSS", "VBP", "VBC", "IOUTP", "IOUTN", *segmentation.control_ports()),
    TOP: ("VDD", "VSS", "IREF", "IOUTP", "IOUTN", *segmentation.control_ports(), "VBP", "VBC"),
}
# directions of the ports; VBP and VBC go into the array and come out of the bias and the block
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IREF": "in", "IOUTP": "out", "IOUTN": "out"}
BIAS_OUTPUTS = {BIAS: "out", ARRAY: "in", TOP: "out"}
PORT_SYMBOLS = {"inout": "iopin", "in": "ipin", "out": "opin"}
SHOWN_PROBLEMS = 30
PIN_PITCH = 20
HALF_WIDTH = 120


def direction(cell: str, port: str) -> str:
    if port in ("VBP", "VBC"):
        return BIAS_OUTPUTS[cell]
    return DIRECTIONS.get(port, "in")


# the drawing

class Sheet:
    """Records of one schematic: ports, kit devices and the labels on their pins."""

    def __init__(self, name: str, title: str):
        self.name = name
        self.texts = [f"T {{{title}}} 0 -200 0 0 0.6 0.6 {{}}"]
        self.parts = []
        self.labels = 0

    def label(self, x: int, y: int, net: str, flip: bool = True):
        self.labels += 1
        self.parts.append(label(x, y, net, f"l{self.labels}", flip))

    def ports(self, x: int = -400, y: int = 0):
        for index, port in enumerate(PORTS[self.name]):
            kind = PORT_SYMBOLS[direction(self.name, port)]
            self.parts.append(f"C {{{kind}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    def mos(self, x: int, y: int, name: str, model: str, nets: tuple, length: float, width: float, mult: int):
        """A kit MOS of mult fingers of width, its nets given as drain, gate, source, body."""
        symbol = unit_cells.kit_model(model)
        drain, gate, source, body = nets
        self.parts.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} L={number(length)} "
                          f"W={number(width)} nf=1 mult={mult} model={symbol} spiceprefix=X}}")
        # a pfet has its source on top, an nfet its drain
        top, bottom = (source, drain) if symbol.startswith("pfet") else (drain, source)
        self.label(x - 20, y, gate, flip=False)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y, body)
        self.label(x + 20, y + 30, bottom)

    def resistor(self, x: int, y: int, name: str, model: str, nets: tuple, length: float, mult: int):
        """A kit poly resistor; xschem lists its pins M, P, B, so the first net goes on M."""
        symbol = unit_cells.kit_model(model)
        first, second, body = nets
        self.parts.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} L={number(length)} "
                          f"model={symbol} spiceprefix=X mult={mult}}}")
        self.label(x, y + 30, first)
        self.label(x, y - 30, second)
        self.label(x - 20, y, body, flip=False)

    def text(self) -> str:
        lines = unit_cells.note(self.name, GENERATOR, COMMAND, SOURCES[self.name])
        lines += ["G {}", "K {}", "V {}", "S {}", "E {}", *self.texts, *self.parts]
        return "\n".join(lines) + "\n"


def bias_text(bias: bias_module.BiasSizes = bias_module.BIAS) -> str:
    """The bias, drawn from diomat.design.bias.cell_parts()."""
    parts = bias_module.cell_parts(bias)
    sheet = Sheet(BIAS, f"{BIAS}: wide-swing cascode bias, {len(parts)} parts")
    sheet.ports()
    for index, part in enumerate(parts):
        x, y = 200 * (index % 6), 200 * (index // 6)
        if part.resistor:
            sheet.resistor(x, y, part.name, part.model, part.nets, part.length, part.fingers)
        else:
            sheet.mos(x, y, part.name, part.model, part.nets, part.length, part.width, part.fingers)
    return sheet.text()


@dataclass(frozen=True)
class Group:
    """Cells of one size and bus, drawn as one instance vector when there are several."""
    cells: tuple

    @property
    def prefix(self) -> str:
        first = self.cells[0]
        return first.name[:-len(str(first.bit))]

    @property
    def vector(self) -> bool:
        return len(self.cells) > 1

    def name(self, stem: str) -> str:
        """Name of one device or net of every cell, as a vector hi..lo when the group is one."""
        if not self.vector:
            return f"{stem}{self.cells[0].name}"
        return f"{stem}{self.prefix}[{self.cells[-1].bit}..{self.cells[0].bit}]"

    def bus(self, on: bool) -> str:
        first = self.cells[0]
        if not self.vector:
            return first.on if on else first.off
        stem = first.bus if on else f"{first.bus}B"
        return f"{stem}[{self.cells[-1].bit}:{first.bit}]"


def groups(cells: list = segmentation.CELLS) -> list[Group]:
    """Runs of cells of one bus and unit count whose names end in their bits, counting up."""
    found = []
    for cell in cells:
        if found:
            last = found[-1].cells[-1]
            same = (cell.bus == last.bus and cell.units == last.units and cell.bit == last.bit + 1
                    and cell.name == f"{found[-1].prefix}{cell.bit}"
                    and last.name.endswith(str(last.bit)))
            if same:
                found[-1] = Group(found[-1].cells + (cell,))
                continue
        found.append(Group((cell,)))
    return found


def array_text(unit: sizes.UnitSizes = sizes.UNIT, model: str = sizes.MODEL,
               bias: bias_module.BiasSizes = bias_module.BIAS) -> str:
    """The array: every cell's tails as one vector, the cascodes and switches of each group, and the bias's replica."""
    cells = segmentation.CELLS
    units = sum(cell.units for cell in cells)
    sheet = Sheet(ARRAY, f"{ARRAY}: {len(cells)} cells, {units} tail units")
    sheet.ports()

    # draw the tails, one instance vector a cell
    for index, cell in enumerate(cells):
        # Use the double-dot index, which netlists as XMT_m0_31 to XMT_m0_0, because ngspice reads
        # a bracket in a device name as an index and cannot reach the device through @m.
        name = f"MT_{cell.name}_" + (f"[{cell.units - 1}..0]" if cell.units > 1 else "0")
        tail = cell.tail_device(unit)
        sheet.mos(200 * index, 0, name, model, (cell.tail, "VBP", "VDD", "VDD"), tail.length, tail.width, 1)

    # draw the cascode and the switch pair of every group under the tails
    for index, group in enumerate(groups(cells)):
        x = 400 * index
        cascode = group.cells[0].cascode(unit)
        switch = group.cells[0].switch(unit)
        tail, casc = group.name("tail_"), group.name("casc_")
        sheet.mos(x, 300, group.name("MC_"), model, (casc, "VBC", tail, "VDD"),
                  unit.cascode.length, cascode.width, cascode.count)
        sheet.mos(x, 500, group.name("MSP_"), model, ("IOUTP", group.bus(True), casc, "VDD"),
                  unit.switch.length, switch.width, switch.count)
        sheet.mos(x, 700, group.name("MSN_"), model, ("IOUTN", group.bus(False), casc, "VDD"),
                  unit.switch.length, switch.width, switch.count)

    # draw the replica's tails and cascode, which sit in the tail array and the cascode row
    for index, part in enumerate(bias_module.replica_parts(bias)):
        sheet.mos(200 * index, 1000, part.name, part.model, part.nets, part.length, part.width, part.fingers)
    return sheet.text()


@dataclass(frozen=True)
class Symbol:
    text: str
    pins: dict     # port -> (x, y)


def box_symbol(name: str, comment: str) -> Symbol:
    """A box symbol with VDD on top, VSS below, inputs left and outputs right, its pins in port order."""
    ports = PORTS[name]
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in ports:
        side = {"VDD": "top", "VSS": "bottom"}.get(port) or ("left" if direction(name, port) == "in" else "right")
        sides[side].append(port)
    # leave the top of the box to the titles, and keep every pin on the 20 grid
    rows = max(len(sides["left"]), len(sides["right"]))
    half = -(-(30 + 10 * rows) // PIN_PITCH) * PIN_PITCH
    first = -half + 60
    edge = HALF_WIDTH
    pins, leads, texts = {}, [], []
    for side, members in sides.items():
        for index, port in enumerate(members):
            offset = PIN_PITCH * 4 * index
            if side == "left":
                x, y = -edge - 20, first + PIN_PITCH * index
                leads.append(f"L 4 {x} {y} {-edge} {y} {{}}")
                texts.append(f"T {{{port}}} {-edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
            elif side == "right":
                x, y = edge + 20, first + PIN_PITCH * index
                leads.append(f"L 4 {edge} {y} {x} {y} {{}}")
                texts.append(f"T {{{port}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
            elif side == "top":
                x, y = offset, -half - 20
                leads.append(f"L 4 {x} {y} {x} {-half} {{}}")
                texts.append(f"T {{{port}}} {x + 5} {-half + 2} 0 0 0.2 0.2 {{}}")
            else:
                x, y = offset, half + 20
                leads.append(f"L 4 {x} {half} {x} {y} {{}}")
                texts.append(f"T {{{port}}} {x + 5} {half - 16} 0 0 0.2 0.2 {{}}")
            pins[port] = (x, y)

    # list the pins in subcircuit order, because xschem takes the port order from them
    boxes = [f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction(name, port)}}}"
             for port in ports for x, y in [pins[port]]]
    lines = unit_cells.note(name, GENERATOR, COMMAND, SOURCES[name]) + unit_cells.SYMBOL_RECORDS + [
        *leads,
        *boxes,
        f"P 4 5 {-edge} {-half} {edge} {-half} {edge} {half} {-edge} {half} {-edge} {-half} {{}}",
        f"T {{@symname}} 0 {-half + 5} 0 0 0.3 0.3 {{hcenter=true}}",
        f"T {{{comment}}} 0 {-half + 30} 0 0 0.2 0.2 {{hcenter=true}}",
        f"T {{@name}} 0 {half + 25} 0 0 0.3 0.3 {{hcenter=true}}",
        *texts,
    ]
    return Symbol("\n".join(lines) + "\n", pins)


def symbols() -> dict[str, Symbol]:
    units = sum(cell.units for cell in segmentation.CELLS)
    return {
        BIAS: box_symbol(BIAS, "wide-swing cascode bias"),
        ARRAY: box_symbol(ARRAY, f"{len(segmentation.CELLS)} cells, {units} units"),
        TOP: box_symbol(TOP, "current cells and bias"),
    }


def top_text(found: dict[str, Symbol] | None = None) -> str:
    """The block: the array and the bias, their pins joined by labels."""
    found = found or symbols()
    sheet = Sheet(TOP, f"{TOP}: current-cell array and bias")
    sheet.ports()
    for instance, cell, (x0, y0) in (("xarray", ARRAY, (0, 0)), ("xbias", BIAS, (600, 0))):
        sheet.parts.append(f"C {{{cell}.sym}} {x0} {y0} 0 0 {{name={instance}}}")
        for port in PORTS[cell]:
            x, y = found[cell].pins[port]
            sheet.label(x0 + x, y0 + y, port, flip=x > 0)
    return sheet.text()


def texts(unit: sizes.UnitSizes = sizes.UNIT, bias: bias_module.BiasSizes = bias_module.BIAS) -> dict[str, str]:
    """Every file that the generator writes, by file name."""
    found = symbols()
    sheets = {BIAS: bias_text(bias), ARRAY: array_text(unit, bias=bias), TOP: top_text(found)}
    written = {}
    for name in NAMES:
        written[f"{name}.sch"] = sheets[name]
        written[f"{name}.sym"] = found[name].text
    return written


def write_schematics(folder: Path = SCHEMATIC_DIR, unit: sizes.UnitSizes = sizes.UNIT,
                     bias: bias_module.BiasSizes = bias_module.BIAS) -> list[Path]:
    """Write the .sch and .sym of the bias, the array and the block, and return the .sch paths."""
    unit_cells.check_sizes(unit)
    found = texts(unit, bias)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in found.items():
        files.write_text(folder / file_name, text)
    return [folder / f"{name}.sch" for name in NAMES]


def check_current(folder: Path) -> dict[str, Path]:
    """Refuse a .sch or .sym that is missing or differs from what the generator writes."""
    for file_name, text in texts().items():
        path = Path(folder) / file_name
        if not path.is_file():
            raise SchematicError(f"no {path}, run {COMMAND} first")
        if path.read_text() != text:
            raise SchematicError(f"{path} is out of date with its sources, run {COMMAND} first")
    return {name: Path(folder) / f"{name}.sch" for name in NAMES}


# the netlist check

@dataclass(frozen=True)
class Expected:
    """One device that a netlist must hold, with the numbers that its line must give."""
    name: str
    role: str
    nodes: tuple
    model: str
    values: tuple = ()     # (key, number) pairs; mult, where given, must equal m


def ports(cell: str) -> list[str]:
    return [name for port in PORTS[cell] for name in unit_cells.expand_bus(port)]


def mos(name: str, role: str, nets: tuple, model: str, length: float, width: float, count: int) -> Expected:
    return Expected(name, role, tuple(nets), model, (("L", length), ("W", width), ("nf", 1), ("m", count)))


def part_devices(parts: list) -> list[Expected]:
    found = []
    for part in parts:
        if part.resistor:
            found.append(Expected(f"X{part.name}", part.role, part.nets, part.model,
                                  (("L", part.length), ("m", part.fingers))))
        else:
            found.append(mos(f"X{part.name}", part.role, part.nets, part.model, part.length, part.width,
                             part.fingers))
    return found


def bias_devices(bias: bias_module.BiasSizes = bias_module.BIAS) -> list[Expected]:
    return part_devices(bias_module.cell_parts(bias))


def array_devices(unit: sizes.UnitSizes = sizes.UNIT, model: str = sizes.MODEL,
                  bias: bias_module.BiasSizes = bias_module.BIAS) -> list[Expected]:
    found = []
    for cell in segmentation.CELLS:
        cascode, switch, tail = cell.cascode(unit), cell.switch(unit), cell.tail_device(unit)
        for index in reversed(range(cell.units)):
            found.append(mos(f"XMT_{cell.name}_{index}", "tail", (cell.tail, "VBP", "VDD", "VDD"), model,
                             tail.length, tail.width, 1))
        found.append(mos(f"XMC_{cell.name}", "cascode", (cell.casc, "VBC", cell.tail, "VDD"), model,
                         unit.cascode.length, cascode.width, cascode.count))
        for side, output, gate in (("P", "IOUTP", cell.on), ("N", "IOUTN", cell.off)):
            found.append(mos(f"XMS{side}_{cell.name}", "switch", (output, gate, cell.casc, "VDD"), model,
                             unit.switch.length, switch.width, switch.count))
    return found + part_devices(bias_module.replica_parts(bias))


# roles of the block's subcircuit instances, which hold kit devices but are none
INSTANCE_ROLES = ("array", "bias")


def top_devices() -> list[Expected]:
    return [Expected("xarray", "array", tuple(ports(ARRAY)), ARRAY),
            Expected("xbias", "bias", tuple(ports(BIAS)), BIAS)]


def expected(cell: str, unit: sizes.UnitSizes = sizes.UNIT,
             bias: bias_module.BiasSizes = bias_module.BIAS) -> dict[str, list[Expected]]:
    """Every subcircuit that the netlist of cell must hold, with its devices."""
    found = {BIAS: bias_devices(bias), ARRAY: array_devices(unit, bias=bias)}
    if cell == TOP:
        return {TOP: top_devices(), **found}
    if cell not in found:
        raise SchematicError(f"unknown cell {cell!r}, known: {', '.join(NAMES)}")
    return {cell: found[cell]}


def check_subcircuit(name: str, subcircuit: unit_cells.Subcircuit, wanted: list[Expected],
                     problems: list) -> Counter:
    """Hold one subcircuit to its expected devices and return its devices counted by role."""
    wanted_ports = ports(name)
    if subcircuit.ports != wanted_ports:
        first = next((index for index, (got, want) in enumerate(zip(subcircuit.ports, wanted_ports)) if got != want),
                     min(len(subcircuit.ports), len(wanted_ports)))
        problems.append(f"{subcircuit.where}: {name} has {len(subcircuit.ports)} ports, expected {len(wanted_ports)}, "
                        f"the first difference at port {first + 1}: "
                        f"{' '.join(subcircuit.ports[first:first + 3]) or 'none'} "
                        f"against {' '.join(wanted_ports[first:first + 3]) or 'none'}")
    table = {device.name: device for device in wanted}
    devices = subcircuit.devices
    for extra in sorted(set(devices) - set(table)):
        problems.append(f"{devices[extra].where}: unexpected device {extra} in {name}")
    counts = Counter()
    for device in wanted:
        found = devices.get(device.name)
        if found is None:
            problems.append(f"{name}: no device {device.name} ({device.role})")
            continue
        counts[device.role] += 1
        where = f"{found.where}: {device.name}"
        if found.nodes != list(device.nodes):
            problems.append(f"{where} nodes {' '.join(found.nodes)}, expected {' '.join(device.nodes)}")
        if found.model != device.model:
            problems.append(f"{where} model {found.model}, expected {device.model}")
        for key, value in device.values:
            unit_cells.expect_number(found.values, key, value, where, problems)
        if "mult" in found.values and "m" in dict(device.values):
            unit_cells.expect_number(found.values, "mult", dict(device.values)["m"], where, problems)

    # count the devices by role, so that a missing or extra device shows in its role's count
    wanted_counts = Counter(device.role for device in wanted)
    for role, count in wanted_counts.items():
        if counts[role] != count:
            problems.append(f"{name}: {counts[role]} {role} devices, expected {count}")
    return counts


def check_netlist(path: Path, cell: str, unit: sizes.UnitSizes = sizes.UNIT,
                  bias: bias_module.BiasSizes = bias_module.BIAS) -> Counter:
    """Check one xschem netlist of dac10, dac10_array or dac10_bias against the sizes.

    Return its devices counted by role; raise SchematicError on any difference.
    """
    found = unit_cells.read_subcircuits(path)
    wanted = expected(cell, unit, bias)
    problems = []
    for extra in sorted(set(found) - set(wanted)):
        problems.append(f"{found[extra].where}: unexpected subcircuit {extra}")
    counts = Counter()
    for name, devices in wanted.items():
        if name not in found:
            problems.append(f"{Path(path).name}: no subcircuit {name}")
            continue
        counts += check_subcircuit(name, found[name], devices, problems)
    if problems:
        shown = problems[:SHOWN_PROBLEMS]
        if len(problems) > len(shown):
            shown.append(f"... and {len(problems) - len(shown)} more")
        raise SchematicError(f"{Path(path).name} does not match the sizes:\n" + "\n".join(shown))
    return counts


def summary(counts: Counter) -> str:
    return ", ".join(f"{count} {role}" for role, count in counts.items())


def main(argv: list[str] | None = None) -> int:
    args = unit_cells.command_line(COMMAND, "Write or netlist the schematics of dac10").parse_args(argv)

    # write the schematics and symbols
    if args.netlist is None:
        for path in write_schematics(args.folder):
            print(f"wrote {path} and its symbol", flush=True)
        return 0

    # netlist every cell, the block last, each checked before it replaces the old one
    schematics = check_current(args.folder)
    command = f"{COMMAND} --netlist {args.netlist}" + (" --lvs" if args.lvs else "")
    for name in NAMES:
        counts = Counter()
        comment = [f"{name}.spice is generated by xschem in batch from {name}.sch ({command}).",
                   f"Each device was checked against the sizes by {GENERATOR}."]
        target = unit_cells.netlist(schematics[name], args.netlist, lvs=args.lvs, comment=comment,
                                   check=lambda path, name=name: counts.update(check_netlist(path, name)))
        kit = sum(count for role, count in counts.items() if role not in INSTANCE_ROLES)
        print(f"netlisted {target}, {kit} kit devices match the sizes ({summary(counts)})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
