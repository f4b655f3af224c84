"""dac10 testbench schematics"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from diomat import cli, files
from diomat.benches import cell_currents
from diomat.benches.carry import carry_codes
from diomat.design import conditions, segmentation, sizes
from diomat.schematics import dac10, unit_cells
from diomat.schematics.unit_cells import SCHEMATIC_DIR, SchematicError

COMMAND = "python3 -m diomat.schematics.testbenches"
GENERATOR = "diomat/schematics/testbenches.py"
SOURCE = "diomat/design/segmentation.py and diomat/schematics/testbenches.py"
REFERENCE = conditions.REFERENCE_CURRENT
LOAD = conditions.LOAD_OHM
FULL_CODE = conditions.FULL_CODE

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
SETTLE_LOAD_F = conditions.LOAD_FARADS
SETTLE_FILE = "settle.txt"
# the bias hold: open during the first operating point, closed for the carry sweep
OPEN_OHM = 1e12
HOLD_OHM = 1e-3
# At the default reltol of 1e-3 ngspice accepts a point once the output current moves by less than
# 27 uA (1 LSB) an iteration, and one point in about 2,500 came out 1.16 uA off, so the sweep tightens it.
CARRY_RELTOL = 1e-6
CARRY_FILE = "carry.txt"
PITCH = 120

# powerup: VDD ramps in 1 us, IREF steps on 0.1 us later and the run lasts three times the 1 us limit after it
RAMP = 1e-6
STEP = 1.1e-6
STEP_EDGE = 10e-9
POWERUP_STOP = 4.1e-6
POWERUP_STEP = 2e-9
POWERUP_MAX = 5e-9
POWERUP_FILE = "powerup.txt"

# psrr: 1 V of AC on VDD, read at 10 kHz, 100 kHz and 1 MHz
PSRR_START = 1e4
PSRR_STOP = 1e6

# glitch: code 511 to 512 with the settle bench's gate edges
GLITCH_FROM = 511
GLITCH_TO = 512
GLITCH_FILE = "glitch.txt"
LOW_GATE = "glow"

# margin probes: one copy of every cell's tail unit, cascode and switch, each terminal on a source of its own
INNER = "m" + sizes.MODEL
PROBE_SYMBOL = unit_cells.kit_model(sizes.MODEL)
# the diffusion figures that the kit's symbol gives every device, the array's included
PROBE_DIFFUSION = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                   "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                   "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def steering(code: int) -> dict[str, bool]:
    """Which cells a code steers to IOUTP: thermometer MSB and sub-MSB, binary LSB."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_CODE:
        raise ValueError(f"code {code!r} is outside 0 to {FULL_CODE}")
    msb, sub, binary = code >> 5, (code >> 3) & 3, code & 7
    on = {}
    for cell in segmentation.CELLS:
        if cell.bus == "T":
            on[cell.name] = cell.bit < msb
        elif cell.bus == "S":
            on[cell.name] = cell.bit < sub
        else:
            on[cell.name] = bool(binary & cell.units)
    return on


def number(value: float) -> str:
    return f"{value:.6g}"


def escape(text: str) -> str:
    """Quote an attribute value for an xschem record, whose braces and quotes are special."""
    return '"' + re.sub(r'([\\"{}])', r"\\\1", text) + '"'


@dataclass
class Part:
    """A testbench element: its xschem symbol, its pins' nets, and the line it netlists to.

    A two-pin part has its plus pin 30 above its origin and its minus pin 30 below; any other
    part gives each pin's offset and net in pins.
    """
    symbol: str
    name: str
    plus: str
    minus: str
    attributes: dict
    line: str
    pins: tuple = ()

    def placed(self) -> tuple:
        """(dx, dy, net, flip) of every pin."""
        return self.pins or ((0, -30, self.plus, True), (0, 30, self.minus, True))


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


def probe(name: str, drain: str, gate: str, source: str, body: str, length: float, width: float,
          mult: int) -> Part:
    """A kit pfet that stands for a device of the array, with its size, fingers and diffusion figures."""
    attributes = {"L": number(length), "W": number(width), "nf": "1", "mult": str(mult),
                  "model": PROBE_SYMBOL, "spiceprefix": "X"}
    line = (f"X{name} {drain} {gate} {source} {body} {sizes.MODEL} L={number(length)} W={number(width)} nf=1 "
            f"{PROBE_DIFFUSION} mult={mult} m={mult}")
    pins = ((20, 30, drain, True), (-20, 0, gate, False), (20, -30, source, True), (20, 0, body, True))
    return Part(f"sky130_fd_pr/{PROBE_SYMBOL}.sym", name, drain, source, attributes, line, pins)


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
        for port in dac10.PORTS[dac10.TOP]:
            nodes += expand_label(self.pins[port], len(unit_cells.expand_bus(port)))
        return nodes

    def lines(self) -> list[str]:
        """The top-level lines that the netlist must hold, the instance first."""
        return ([" ".join(["xdut", *self.instance_nodes(), dac10.TOP])] + [part.line for part in self.parts]
                + self.options)


def expand_label(label: str, width: int) -> list[str]:
    """Nets of a label on a pin of width bits: a bus T[30:0], a list a,b, and a*n for n copies of a."""
    nets = []
    for item in label.split(","):
        repeat = re.fullmatch(r"(.+)\*(\d+)", item)
        if repeat:
            nets += [repeat.group(1)] * int(repeat.group(2))
        else:
            nets += unit_cells.expand_bus(item)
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
    bench.parts = supply_parts() + edge_parts()
    bench.control = [f"tran {number(SETTLE_STEP)} {number(SETTLE_STOP)} 0 {number(SETTLE_MAX)}",
                     f"wrdata {SETTLE_FILE} v(ioutp) v(gon)"]
    return bench


def edge_parts() -> list[Part]:
    """The falling gon and rising goff gate edges, and 37.5 ohm and 10 pF on each output."""
    start, end = number(EDGE_START), number(EDGE_START + EDGE)
    return [
        vsource("vgon", "gon", "0", f"pwl(0 {{vdd}} {start} {{vdd}} {end} 0)"),
        vsource("vgoff", "goff", "0", f"pwl(0 0 {start} 0 {end} {{vdd}})"),
        resistor("rlp", "ioutp", "0", LOAD), capacitor("clp", "ioutp", "0", SETTLE_LOAD_F),
        resistor("rln", "ioutn", "0", LOAD), capacitor("cln", "ioutn", "0", SETTLE_LOAD_F),
    ]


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
    states = cell_currents.sweep_states()
    steered = [{cell.name: bool(state[index]) for index, cell in enumerate(segmentation.CELLS)} for state in states]
    bench = Bench("linearity", f"dac10 cell currents and output conductance, one DC sweep over {len(states)} points",
                  pins(bus_labels()), options=[f".options klu reltol={number(CARRY_RELTOL)}"])
    bench.parts = supply_parts() + [vsource("vidx", "idx", "0", "0")]
    bench.parts += held_parts(cell_currents.ioutp_volts(), [0.0] * len(states)) + gate_parts(steered)
    bench.control = [*hold_bias(), f"dc vidx 0 {len(states) - 1} 1",
                     f"wrdata {cell_currents.FILE_NAME} i(vmp) i(vmn) v(ioutp)"]
    return bench


def code_gates(code: int) -> dict[str, str]:
    """Labels that tie every gate for one code: 0 V steers a cell to IOUTP, VDD steers it away.

    The low gates sit on a 0 V source, because xschem cannot repeat the net 0 on a bus label.
    """
    steered = steering(code)
    on = {name: LOW_GATE if value else "vdd" for name, value in steered.items()}
    off = {name: "vdd" if value else LOW_GATE for name, value in steered.items()}
    return gate_labels(on, off)


def low_gate() -> Part:
    return vsource("vglow", LOW_GATE, "0", "0")


def loads() -> list[Part]:
    """Each output into 37.5 ohm through a 0 V source that reads its current."""
    return [vsource("vmp", "ioutp", "loadp", "0"), resistor("rlp", "loadp", "0", LOAD),
            vsource("vmn", "ioutn", "loadn", "0"), resistor("rln", "loadn", "0", LOAD)]


def probes() -> list[Part]:
    """For every cell a tail unit, its cascode and its IOUTP switch, each terminal on a source of its own.

    The sources are moved onto the array's node voltages before a second operating point, so the
    probes load nothing. Each probe is drawn as the device that it stands for, fingers and
    diffusion figures included, because the kit's drain and source resistance moves VDS inside the
    device by several millivolts.
    """
    unit = sizes.UNIT
    parts = [vsource("vq_vdd", "q_vdd", "0", "3.3"), vsource("vq_vbp", "q_vbp", "0", "1.4"),
             vsource("vq_vbc", "q_vbc", "0", "0.6"), vsource("vq_out", "q_out", "0", "1")]
    for cell in segmentation.CELLS:
        name = cell.name
        tail, cascode, switch = cell.tail_device(unit), cell.cascode(unit), cell.switch(unit)
        parts += [
            vsource(f"vq_tail_{name}", f"q_tail_{name}", "0", "2.3"),
            vsource(f"vq_casc_{name}", f"q_casc_{name}", "0", "1.6"),
            probe(f"MQT_{name}", f"q_tail_{name}", "q_vbp", "q_vdd", "q_vdd", tail.length, tail.width, 1),
            probe(f"MQC_{name}", f"q_casc_{name}", "q_vbc", f"q_tail_{name}", "q_vdd", unit.cascode.length,
                  cascode.width, cascode.count),
            probe(f"MQS_{name}", "q_out", "0", f"q_casc_{name}", "q_vdd", unit.switch.length, switch.width,
                  switch.count),
        ]
    return parts


def probe_vector(device: str, cell: str, what: str) -> str:
    return f"@m.xmq{device}_{cell}.{INNER}[{what}]"


def set_probes(index: str = "") -> list[str]:
    """Move the probe sources onto the array's node voltages, taken at vector index if given."""
    def node(name):
        return f"v({name}){index}"

    lines = [f"alter vq_vdd dc = {node('vdd')}", f"alter vq_vbp dc = {node('vbp')}",
             f"alter vq_vbc dc = {node('vbc')}", f"alter vq_out dc = {node('ioutp')}"]
    for cell in segmentation.CELLS:
        lines += [f"alter vq_tail_{cell.name} dc = {node(f'xdut.xarray.{cell.tail}')}",
                  f"alter vq_casc_{cell.name} dc = {node(f'xdut.xarray.{cell.casc}')}"]
    return lines


def margins() -> list[str]:
    """Least VSD minus VDSsat over the cells, read from the probes after their operating point.

    VSD is the probe's own, inside its drain and source resistance, as the device that it stands
    for sees it.
    """
    lines = []
    for cell in segmentation.CELLS:
        for device, prefix in (("t", "mt"), ("c", "mc"), ("s", "ms")):
            lines.append(f"let {prefix}_{cell.name} = abs({probe_vector(device, cell.name, 'vds')}) "
                         f"- abs({probe_vector(device, cell.name, 'vdsat')})")
    first = segmentation.CELLS[0].name
    for figure, prefix in (("tail_margin_v", "mt"), ("cascode_margin_v", "mc"), ("switch_margin_v", "ms")):
        lines.append(f"let {figure} = {prefix}_{first}")
        for cell in segmentation.CELLS[1:]:
            lines += [f"if {prefix}_{cell.name} < {figure}", f"let {figure} = {prefix}_{cell.name}", "end"]
    return lines + ["print tail_margin_v cascode_margin_v switch_margin_v"]


def bias_bench() -> Bench:
    """Operating point at code 1023, then the probes on the array's node voltages."""
    bench = Bench("bias", "dac10 bias margins at code 1023, outputs into 37.5 ohm", pins(code_gates(FULL_CODE)))
    bench.parts = supply_parts() + [low_gate()] + loads() + probes()
    bench.control = ["set numdgt=8", "op", "let vbp_v = v(vbp)", "let vbc_v = v(vbc)", "print vbp_v vbc_v",
                     *set_probes(), "op", *margins()]
    return bench


def gain_bench() -> Bench:
    """Operating point at code 1023: the full-scale current against 255.75 times IREF."""
    bench = Bench("gain", "dac10 full-scale gain error at code 1023, outputs into 37.5 ohm",
                  pins(code_gates(FULL_CODE)))
    bench.parts = supply_parts() + [low_gate()] + loads()
    bench.control = ["set numdgt=8", "op", "let full_scale_ma = i(vmp) * 1e3",
                     f"let gain_error_pct = (i(vmp) / {conditions.IDEAL_FULL_SCALE_CURRENT:.9e} - 1) * 100",
                     "print full_scale_ma gain_error_pct"]
    return bench


def powerup_bench() -> Bench:
    """VDD ramp, then IREF stepped on at code 1023; the post script reads the waveforms.

    The margins are taken at the last time point: the probe sources are set from it and one
    operating point of the probes follows, whose own solution of the array is not read.
    """
    bench = Bench("powerup", "dac10 power-up at code 1023: VDD ramp, then the IREF step",
                  pins(code_gates(FULL_CODE)))
    bench.parts = [vsource("vdd", "vdd", "0", f"pwl(0 0 {number(RAMP)} {{vdd}})"),
                   isource("iref", "vdd", "iref",
                           f"pwl(0 0 {number(STEP)} 0 {number(STEP + STEP_EDGE)} {number(REFERENCE)})"),
                   low_gate(), *loads(), *probes()]
    bench.control = ["set numdgt=8",
                     f"tran {number(POWERUP_STEP)} {number(POWERUP_STOP)} 0 {number(POWERUP_MAX)} uic",
                     f"wrdata {POWERUP_FILE} v(ioutp) v(vbp) v(vbc)",
                     *set_probes("[length(time) - 1]"), "op", *margins()]
    return bench


def psrr_bench() -> Bench:
    """AC from VDD to IOUTP at code 1023, both outputs into 37.5 ohm, IREF without AC."""
    bench = Bench("psrr", "dac10 supply rejection at code 1023: 1 V of AC on VDD, outputs into 37.5 ohm",
                  pins(code_gates(FULL_CODE)))
    bench.parts = [vsource("vdd", "vdd", "0", "dc {vdd} ac 1"),
                   isource("iref", "vdd", "iref", f"dc {number(REFERENCE)} ac 0"), low_gate(),
                   resistor("rlp", "ioutp", "0", LOAD), resistor("rln", "ioutn", "0", LOAD)]
    bench.control = [f"ac dec 1 {number(PSRR_START)} {number(PSRR_STOP)}",
                     "let psrr_10k_db = -db(v(ioutp)[0])", "let psrr_100k_db = -db(v(ioutp)[1])",
                     "let psrr_db = -db(v(ioutp)[2])",
                     "let vbp_gain = mag(v(vbp)[2])", "let vbc_gain = mag(v(vbc)[2])",
                     "let vbp_error_pct = 100 * mag(1 - v(vbp)[2])",
                     "print psrr_10k_db psrr_100k_db psrr_db vbp_gain vbc_gain vbp_error_pct"]
    return bench


def glitch_bench() -> Bench:
    """Code 511 to 512 with the settle bench's gate edges into 37.5 ohm and 10 pF on each output."""
    before, after = steering(GLITCH_FROM), steering(GLITCH_TO)
    on, off = {}, {}
    for cell in segmentation.CELLS:
        name = cell.name
        if before[name] == after[name]:
            on[name], off[name] = (LOW_GATE, "vdd") if after[name] else ("vdd", LOW_GATE)
        else:
            on[name], off[name] = ("gon", "goff") if after[name] else ("goff", "gon")
    bench = Bench("glitch", f"dac10 glitch from code {GLITCH_FROM} to {GLITCH_TO}, 200 ps gate edges, "
                  "37.5 ohm and 10 pF", pins(gate_labels(on, off)))
    bench.parts = supply_parts() + [low_gate()] + edge_parts()
    bench.control = [f"tran {number(SETTLE_STEP)} {number(SETTLE_STOP)} 0 {number(SETTLE_MAX)}",
                     f"wrdata {GLITCH_FILE} v(ioutp) v(gon)"]
    return bench


BENCHES = {"zout": zout_bench, "settle": settle_bench, "carry": carry_bench, "linearity": linearity_bench,
           "bias": bias_bench, "gain": gain_bench, "powerup": powerup_bench, "psrr": psrr_bench,
           "glitch": glitch_bench}
NAMES = tuple(BENCHES)


def sheet_text(bench: Bench) -> str:
    """The xschem testbench: the dac10 symbol, a label on each pin, the sources in a row, the control."""
    name = f"tb_{bench.name}"
    lines = unit_cells.note(name, GENERATOR, COMMAND, SOURCE)
    lines += ["G {}", "K {}", "V {}", "S {}", "E {}", f"T {{{bench.title}}} -200 -300 0 0 0.5 0.5 {{}}"]
    symbol = dac10.symbols()[dac10.TOP]
    lines.append(f"C {{{dac10.TOP}.sym}} 0 0 0 0 {{name=xdut}}")
    labels = 0

    def label(x, y, net, flip):
        nonlocal labels
        labels += 1
        lines.append(unit_cells.label(x, y, net, f"l{labels}", flip))

    used = {pin[2] for part in bench.parts for pin in part.placed()}
    for port in dac10.PORTS[dac10.TOP]:
        x, y = symbol.pins[port]
        label(x, y, bench.pins[port], x > 0)
        # mark VBP and VBC open where no source holds them, because xschem warns of a net with one pin
        if port in ("VBP", "VBC") and bench.pins[port] not in used:
            lines.append(f"C {{noconn.sym}} {x} {y} 0 0 {{name=n{port.lower()}}}")
    for index, part in enumerate(bench.parts):
        x, y = 400 + PITCH * (index % 16), 200 * (index // 16)
        attributes = " ".join(f"{key}={escape(value)}" for key, value in part.attributes.items())
        lines.append(f"C {{{part.symbol}}} {x} {y} 0 0 {{name={part.name} {attributes}}}")
        for dx, dy, net, flip in part.placed():
            label(x + dx, y + dy, net, flip)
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
    for _, text in unit_cells.joined_lines(path):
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
    lines = [text.strip() for _, text in unit_cells.joined_lines(path)]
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
    heads = [text.split()[1] for _, text in unit_cells.joined_lines(path) if text.lower().startswith(".subckt ")]
    if dac10.TOP not in heads:
        raise SchematicError(f"{path.name} holds no subcircuit {dac10.TOP}")


def netlist(sheets: Path, out: Path) -> list[Path]:
    """Netlist every testbench into out as a top-level deck, each checked before it replaces the old one."""
    check_current(sheets)
    written = []
    for name, make in BENCHES.items():
        bench = make()
        comment = [f"tb_{name}.spice is generated by xschem in batch from tb_{name}.sch ({COMMAND} --netlist).",
                   f"Its elements and control were checked against {GENERATOR}."]
        written.append(unit_cells.netlist(Path(sheets) / f"tb_{name}.sch", out, comment=comment, top=True,
                                         check=lambda path, bench=bench: check_netlist(path, bench)))
    return written


def main(argv: list[str] | None = None) -> int:
    args = unit_cells.command_line(COMMAND, "Write or netlist the dac10 testbench schematics").parse_args(argv)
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
