"""dac10 testbench schematics"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from diomat import cellcurrents, cli, dac10_schematic, files, schematic, segmentation, sizes
from diomat.carry import carry_codes
from diomat.dacbench import steering
from diomat.schematic import SCHEMATIC_DIR, SchematicError

COMMAND = "python3 -m diomat.testbench"
GENERATOR = "diomat/testbench.py"
SOURCE = "diomat/segmentation.py and diomat/testbench.py"
REFERENCE = 104.27e-6
LOAD = sizes.LOAD_OHM
FULL_CODE = 1023

# zout: IOUTP held at 1.0 V, one MSB cell on; the two-point DC check steps IOUTP from 0.9 V
ZOUT_CELL = "m0"
ZOUT_VOLTS = 1.0
ZOUT_LOW = 0.9
ZOUT_HZ = 1e3

# settle: the gates switch from code 0 to 1023 in 200 ps, the run ends 14 ns after the edge's midpoint
EDGE_START = 1e-9
EDGE = 200e-12
SETTLE_STOP = EDGE_START + EDGE / 2 + 14e-9
SETTLE_STEP = 5e-12
SETTLE_MAX = 10e-12
SETTLE_LOAD_F = 10e-12
SETTLE_FILE = "settle.txt"
# the bias hold: open during the first operating point, closed for the carry sweep
OPEN_OHM = 1e12
HOLD_OHM = 1e-3
# At the default reltol of 1e-3 ngspice accepts a point once the output current moves by less than
# 27 uA (1 LSB) an iteration, and one point in about 2,500 came out 1.16 uA off, so the sweep tightens it.
CARRY_RELTOL = 1e-6
CARRY_FILE = "carry.txt"
PITCH = 120


def number(value: float) -> str:
    return f"{value:.6g}"


def escape(text: str) -> str:
    """Quote an attribute value for an xschem record, whose braces and quotes are special."""
    return '"' + re.sub(r'([\\"{}])', r"\\\1", text) + '"'


@dataclass
class Part:
    """A two-pin testbench element: its xschem symbol, its pins' nets, and the line it netlists to."""
    symbol: str
    name: str
    plus: str
    minus: str
    attributes: dict
    line: str


def vsource(name: str, plus: str, minus: str, value: str) -> Part:
    return Part("vsource.sym", name, plus, minus, {"value": value, "savecurrent": "false"},
                f"{name} {plus} {minus} {value}")


def isource(name: str, plus: str, minus: str, value: str) -> Part:
    """Current from plus through the source into minus."""
    return Part("isource.sym", name, plus, minus, {"value": value}, f"{name} {plus} {minus} {value}")


def resistor(name: str, plus: str, minus: str, ohms: float) -> Part:
    return Part("res.sym", name, plus, minus, {"value": number(ohms), "m": "1"},
                f"{name} {plus} {minus} {number(ohms)} m=1")


def capacitor(name: str, plus: str, minus: str, farads: float) -> Part:
    return Part("capa.sym", name, plus, minus, {"value": number(farads), "m": "1"},
                f"{name} {plus} {minus} {number(farads)} m=1")


def bsource(name: str, plus: str, minus: str, expression: str) -> Part:
    """A behavioural voltage source, for the gate drive of the carry sweep."""
    return Part("bsource.sym", name, plus, minus, {"VAR": "V", "FUNC": expression, "m": "1"},
                f"{name} {plus} {minus} V = {expression} m=1")


@dataclass
class Bench:
    """One testbench sheet: the dac10 instance with a net on each pin, its sources and its control."""
    name: str
    title: str
    pins: dict
    parts: list = field(default_factory=list)
    control: list = field(default_factory=list)
    # KLU cut the time of these decks by 30 % to 50 % against ngspice's default sparse solver
    options: list = field(default_factory=lambda: [".options klu"])

    def instance_nodes(self) -> list[str]:
        """The nodes of the dac10 instance line, buses expanded as xschem does."""
        nodes = []
        for port in dac10_schematic.PORTS[dac10_schematic.TOP]:
            nodes += expand_label(self.pins[port], len(schematic.expand_bus(port)))
        return nodes

    def lines(self) -> list[str]:
        """The top-level lines that the netlist must hold, the instance first."""
        return ([" ".join(["xdut", *self.instance_nodes(), dac10_schematic.TOP])] + [part.line for part in self.parts]
                + self.options)


def expand_label(label: str, width: int) -> list[str]:
    """Nets of a label on a pin of width bits: a bus T[30:0], a list a,b, and a*n for n copies of a."""
    nets = []
    for item in label.split(","):
        repeat = re.fullmatch(r"(.+)\*(\d+)", item)
        if repeat:
            nets += [repeat.group(1)] * int(repeat.group(2))
        else:
            nets += schematic.expand_bus(item)
    if len(nets) != width:
        raise SchematicError(f"label {label!r} gives {len(nets)} nets for a pin of {width}")
    return nets


def gate_labels(on: dict[str, str], off: dict[str, str]) -> dict[str, str]:
    """Labels of the control buses from the net of every cell's on gate and off gate."""
    labels = {}
    for bus, _ in segmentation.BUSES:
        cells = sorted((cell for cell in segmentation.CELLS if cell.bus == bus), key=lambda cell: -cell.bit)
        for name, table in ((bus, on), (f"{bus}B", off)):
            nets = [table[cell.name] for cell in cells]
            groups = []
            for net in nets:
                if groups and groups[-1][0] == net:
                    groups[-1][1] += 1
                else:
                    groups.append([net, 1])
            labels[f"{name}[{len(cells) - 1}:0]"] = ",".join(net if count == 1 else f"{net}*{count}"
                                                             for net, count in groups)
    return labels


def supply_parts() -> list[Part]:
    return [vsource("vdd", "vdd", "0", "{vdd}"), isource("iref", "vdd", "iref", number(REFERENCE))]


def pins(gates: dict[str, str]) -> dict[str, str]:
    return {"VDD": "vdd", "VSS": "0", "IREF": "iref", "IOUTP": "ioutp", "IOUTN": "ioutn",
            "VBP": "vbp", "VBC": "vbc", **gates}


def zout_bench() -> Bench:
    """AC at 1 kHz with IOUTP held at 1.0 V and one MSB cell on, then a two-point DC check."""
    on = {cell.name: ("gon" if cell.name == ZOUT_CELL else "goff") for cell in segmentation.CELLS}
    off = {cell.name: ("goff" if cell.name == ZOUT_CELL else "gon") for cell in segmentation.CELLS}
    bench = Bench("zout", f"dac10 output impedance of MSB cell {ZOUT_CELL} at {number(ZOUT_HZ)} Hz, "
                  f"IOUTP at {ZOUT_VOLTS:g} V", pins(gate_labels(on, off)))
    bench.parts = supply_parts() + [vsource("vgon", "gon", "0", "0"), vsource("vgoff", "goff", "0", "{vdd}"),
                                    vsource("vout", "ioutp", "0", f"dc {ZOUT_VOLTS:g} ac 1"),
                                    resistor("rln", "ioutn", "0", LOAD)]
    step = ZOUT_VOLTS - ZOUT_LOW
    bench.control = [
        # The source takes the cell's current, so a higher IOUTP lowers i(vout) and the resistance is -dV/dI.
        f"dc vout {ZOUT_LOW:g} {ZOUT_VOLTS:g} {step:g}",
        f"let zout_dc_ohm = -{step:g} / (i(vout)[1] - i(vout)[0])",
        "print zout_dc_ohm",
        f"ac lin 1 {number(ZOUT_HZ)} {number(ZOUT_HZ)}",
        "let zout_msb_ohm = -1 / real(i(vout))",
        "print zout_msb_ohm",
    ]
    return bench


def settle_bench() -> Bench:
    """Code 0 to 1023 with 200 ps gate edges into 37.5 ohm and 10 pF on each output."""
    on = {cell.name: "gon" for cell in segmentation.CELLS}
    off = {cell.name: "goff" for cell in segmentation.CELLS}
    bench = Bench("settle", "dac10 settling from code 0 to 1023, 200 ps gate edges, 37.5 ohm and 10 pF",
                  pins(gate_labels(on, off)))
    start, end = number(EDGE_START), number(EDGE_START + EDGE)
    bench.parts = supply_parts() + [
        vsource("vgon", "gon", "0", f"pwl(0 {{vdd}} {start} {{vdd}} {end} 0)"),
        vsource("vgoff", "goff", "0", f"pwl(0 0 {start} 0 {end} {{vdd}})"),
        resistor("rlp", "ioutp", "0", LOAD), capacitor("clp", "ioutp", "0", SETTLE_LOAD_F),
        resistor("rln", "ioutn", "0", LOAD), capacitor("cln", "ioutn", "0", SETTLE_LOAD_F),
    ]
    bench.control = [f"tran {number(SETTLE_STEP)} {number(SETTLE_STOP)} 0 {number(SETTLE_MAX)}",
                     f"wrdata {SETTLE_FILE} v(ioutp) v(gon)"]
    return bench


def bus_labels() -> dict[str, str]:
    """Every control bus on a label of its own name, for the benches whose gates follow the sweep index."""
    labels = {}
    for bus, _ in segmentation.BUSES:
        top = segmentation.width(bus) - 1
        labels[f"{bus}[{top}:0]"] = f"{bus}[{top}:0]"
        labels[f"{bus}B[{top}:0]"] = f"{bus}B[{top}:0]"
    return labels


def table(values: list[float]) -> str:
    """A pwl of the sweep index v(idx) that takes value k at index k."""
    return "pwl(v(idx), " + ", ".join(f"{index}, {number(value)}" for index, value in enumerate(values)) + ")"


def held_parts(ioutp: list[float], ioutn: list[float]) -> list[Part]:
    """Both outputs held by tables of the sweep index through 0 V sources that read their currents, and the bias hold."""
    return [
        vsource("vmp", "ioutp", "holdp", "0"), bsource("bhp", "holdp", "0", table(ioutp)),
        vsource("vmn", "ioutn", "holdn", "0"), bsource("bhn", "holdn", "0", table(ioutn)),
        vsource("vbph", "vbph", "0", "0"), resistor("rbph", "vbp", "vbph", OPEN_OHM),
        vsource("vbch", "vbch", "0", "0"), resistor("rbch", "vbc", "vbch", OPEN_OHM),
    ]


def gate_parts(steered: list[dict[str, bool]]) -> list[Part]:
    """The gates of every cell as tables of the sweep index, 0 V on the side that a point steers it to."""
    parts = []
    for cell in segmentation.CELLS:
        parts += [
            bsource(f"bg_{cell.name}", cell.on, "0", "vdd * " + table([0 if on[cell.name] else 1 for on in steered])),
            bsource(f"bgb_{cell.name}", cell.off, "0", "vdd * " + table([1 if on[cell.name] else 0 for on in steered])),
        ]
    return parts


def hold_bias() -> list[str]:
    """Control lines that hold VBP and VBC at the bias's own operating point."""
    return ["op", "alter vbph dc = v(vbp)", "alter vbch dc = v(vbc)",
            f"alter rbph = {number(HOLD_OHM)}", f"alter rbch = {number(HOLD_OHM)}"]


def carry_bench(codes: list[int] | None = None) -> Bench:
    """One DC sweep over the carry codes, each point starting from the last.

    ngspice's Newton iteration does not converge at DC from one point to the next with a free
    output node near 1 V or with the bias free, and falls back to gmin stepping at every point
    (about 3 s a point on the dac10 schematic). So each output is held at 37.5 ohm times the ideal
    current of its code and its current is measured, and VBP and VBC are held at the bias's own
    operating point, taken by an op before the sweep. The bias draws no gate current, so holding
    its outputs changes nothing at DC, and the held output departs from 37.5 ohm times the current
    by less than the gain error, which the cells' output conductance turns into far less than
    1e-4 LSB. The gates follow pwl tables of the sweep index, because a step function of the index
    (floor or u) gave a false solution after a carry.
    """
    codes = carry_codes() if codes is None else list(codes)
    if codes != sorted(set(codes)) or not codes or codes[0] < 0 or codes[-1] > FULL_CODE:
        raise SchematicError(f"carry codes must rise from 0 to {FULL_CODE} without repeats")
    steered = [steering(code) for code in codes]
    bench = Bench("carry", f"dac10 carry codes, one DC sweep over {len(codes)} codes", pins(bus_labels()),
                  options=[f".options klu reltol={number(CARRY_RELTOL)}"])
    unit = REFERENCE / 4
    bench.parts = supply_parts() + [vsource("vidx", "idx", "0", "0"), bsource("bcode", "code", "0", table(codes))]
    bench.parts += held_parts([LOAD * unit * code for code in codes], [LOAD * unit * (FULL_CODE - code) for code in codes])
    bench.parts += gate_parts(steered)
    bench.control = [*hold_bias(), f"dc vidx 0 {len(codes) - 1} 1", f"wrdata {CARRY_FILE} i(vmp) i(vmn) v(code)"]
    return bench


def linearity_bench() -> Bench:
    """One DC sweep of 40 points that gives every cell's current and the array's output conductance.

    It steps as the carry bench does, with both outputs and the bias held: all cells off, each cell
    alone on IOUTP at 0 V, then every cell on with IOUTP at 0 V and at 1.0 V. IOUTN stays at 0 V, so
    the cells do not load each other and their currents add.
    """
    states = cellcurrents.sweep_states()
    steered = [{cell.name: bool(state[index]) for index, cell in enumerate(segmentation.CELLS)} for state in states]
    bench = Bench("linearity", f"dac10 cell currents and output conductance, one DC sweep over {len(states)} points",
                  pins(bus_labels()), options=[f".options klu reltol={number(CARRY_RELTOL)}"])
    bench.parts = supply_parts() + [vsource("vidx", "idx", "0", "0")]
    bench.parts += held_parts(cellcurrents.ioutp_volts(), [0.0] * len(states)) + gate_parts(steered)
    bench.control = [*hold_bias(), f"dc vidx 0 {len(states) - 1} 1",
                     f"wrdata {cellcurrents.FILE_NAME} i(vmp) i(vmn) v(ioutp)"]
    return bench


BENCHES = {"zout": zout_bench, "settle": settle_bench, "carry": carry_bench, "linearity": linearity_bench}
NAMES = tuple(BENCHES)


def sheet_text(bench: Bench) -> str:
    """The xschem testbench: the dac10 symbol, a label on each pin, the sources in a row, the control."""
    name = f"tb_{bench.name}"
    lines = schematic.note(name, GENERATOR, COMMAND, SOURCE)
    lines += ["G {}", "K {}", "V {}", "S {}", "E {}", f"T {{{bench.title}}} -200 -300 0 0 0.5 0.5 {{}}"]
    symbol = dac10_schematic.symbols()[dac10_schematic.TOP]
    lines.append(f"C {{{dac10_schematic.TOP}.sym}} 0 0 0 0 {{name=xdut}}")
    labels = 0

    def label(x, y, net, flip):
        nonlocal labels
        labels += 1
        lines.append(schematic.label(x, y, net, f"l{labels}", flip))

    used = {net for part in bench.parts for net in (part.plus, part.minus)}
    for port in dac10_schematic.PORTS[dac10_schematic.TOP]:
        x, y = symbol.pins[port]
        label(x, y, bench.pins[port], x > 0)
        # mark VBP and VBC open where no source holds them, because xschem warns of a net with one pin
        if port in ("VBP", "VBC") and bench.pins[port] not in used:
            lines.append(f"C {{noconn.sym}} {x} {y} 0 0 {{name=n{port.lower()}}}")
    for index, part in enumerate(bench.parts):
        x, y = 400 + PITCH * (index % 16), 200 * (index // 16)
        attributes = " ".join(f"{key}={escape(value)}" for key, value in part.attributes.items())
        lines.append(f"C {{{part.symbol}}} {x} {y} 0 0 {{name={part.name} {attributes}}}")
        label(x, y - 30, part.plus, True)
        label(x, y + 30, part.minus, True)
    control = "\n".join([*bench.options, ".control", *bench.control, ".endc"])
    lines.append(f"C {{code_shown.sym}} -200 400 0 0 {{name=control only_toplevel=true value={escape(control)}}}")
    return "\n".join(lines) + "\n"


def texts() -> dict[str, str]:
    return {f"tb_{name}.sch": sheet_text(make()) for name, make in BENCHES.items()}


def write_sheets(folder: Path = SCHEMATIC_DIR) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [files.write_text(folder / name, text) for name, text in texts().items()]


def check_current(folder: Path) -> None:
    for name, text in texts().items():
        path = Path(folder) / name
        if not path.is_file():
            raise SchematicError(f"no {path}, run {COMMAND} first")
        if path.read_text() != text:
            raise SchematicError(f"{path} is out of date with its generator, run {COMMAND} first")


def top_statements(path: Path) -> list[str]:
    """The statements of a testbench netlist outside every subcircuit and the control block, words joined by one space."""
    found, inside, control = [], False, False
    for _, text in schematic.joined_lines(path):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not inside and not control and keyword != ".end":
            found.append(" ".join(words))
    return found


def control_block(path: Path) -> list[str]:
    lines = [text.strip() for _, text in schematic.joined_lines(path)]
    if ".control" not in lines or ".endc" not in lines:
        raise SchematicError(f"{Path(path).name} has no control block")
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def check_netlist(path: Path, bench: Bench) -> None:
    """Hold a netlisted testbench to the elements and the control that the generator drew."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no netlist at {path}")
    got, wanted = top_statements(path), bench.lines()
    problems = [f"missing: {line[:120]}" for line in wanted if line not in got]
    problems += [f"unexpected: {line[:120]}" for line in got if line not in wanted]
    if control_block(path) != bench.control:
        problems.append("the control block differs from the generator's")
    if len(got) != len(set(got)):
        problems.append("a statement is given twice")
    if problems:
        raise SchematicError(f"{path.name} does not match its testbench:\n" + "\n".join(problems[:20]))
    # the block itself is checked device by device when dac10.spice is netlisted
    heads = [text.split()[1] for _, text in schematic.joined_lines(path) if text.lower().startswith(".subckt ")]
    if dac10_schematic.TOP not in heads:
        raise SchematicError(f"{path.name} holds no subcircuit {dac10_schematic.TOP}")


def netlist(sheets: Path, out: Path) -> list[Path]:
    """Netlist every testbench into out as a top-level deck, each checked before it replaces the old one."""
    check_current(sheets)
    written = []
    for name, make in BENCHES.items():
        bench = make()
        comment = [f"tb_{name}.spice is generated by xschem in batch from tb_{name}.sch ({COMMAND} --netlist).",
                   f"Its elements and control were checked against {GENERATOR}."]
        written.append(schematic.netlist(Path(sheets) / f"tb_{name}.sch", out, comment=comment, top=True,
                                         check=lambda path, bench=bench: check_netlist(path, bench)))
    return written


def main(argv: list[str] | None = None) -> int:
    args = schematic.command_line(COMMAND, "Write or netlist the dac10 testbench schematics").parse_args(argv)
    if args.lvs:
        raise SchematicError("a testbench has no LVS netlist")
    if args.netlist is None:
        for path in write_sheets(args.folder):
            print(f"wrote {path}", flush=True)
        return 0
    for path in netlist(args.folder, args.netlist):
        print(f"netlisted {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
