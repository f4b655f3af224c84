"""Wide-swing cascode bias"""

from dataclasses import dataclass

from diomat.design import segmentation, sizes

NAME = "dac10_bias"
PORTS = ("VDD", "VSS", "IREF", "VBP", "VBC")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = sizes.MODEL


@dataclass(frozen=True)
class Part:
    """One schematic device, its fingers given as m of one finger width.

    A MOS device lists its nets as drain, gate, source, body. A poly resistor lists
    its two ends and its body, and its width is fixed by the model name.
    """
    name: str
    model: str
    nets: tuple
    width: float
    length: float
    fingers: int = 1
    role: str = ""

    @property
    def resistor(self) -> bool:
        return "__res_" in self.model

    @property
    def total_width(self) -> float:
        return round(self.width * self.fingers, 3)


@dataclass(frozen=True)
class BiasSizes:
    """Sizes of the bias, chosen by the five-corner search of diomat.studies.bias_corners.

    The NMOS mirror is drawn in letters of two fingers. The replica and the VBC
    branch run at multiples of IREF so that both bias nodes settle within 1 us.
    """
    mirror_finger: float = 15.0
    mirror_length: float = 4.0
    mirror_cascode_length: float = 1.0
    reference_letters: int = 2
    replica_letters: int = 4            # replica at 2 IREF
    vbc_letters: int = 16               # VBC branch at 8 IREF
    cascode_resistor_length: float = 5.0     # res_high_po_0p35 from IREF to G
    replica_units: int = segmentation.REPLICA_UNITS
    triode_finger: float = 15.0         # tail copy held in triode, four tail units a finger
    triode_fingers: int = 7
    drop_resistor_length: float = 3.5   # res_high_po_2p85 from VDD to the triode source
    vbp_cap_fingers: int = 4
    vbc_cap_fingers: int = 10
    cap_finger: float = 20.0
    cap_length: float = 8.0

    @property
    def replica_ratio(self) -> int:
        return self.replica_letters // self.reference_letters

    @property
    def vbc_ratio(self) -> int:
        return self.vbc_letters // self.reference_letters

    def diode(self, unit: sizes.UnitSizes = sizes.UNIT) -> segmentation.Fingers:
        """Diode cascode at the array cascode's current density, 4 units an IREF, in the array's fingers."""
        return segmentation.fingers(4 * self.vbc_ratio * unit.cascode.width)

    def replica_cascode(self, unit: sizes.UnitSizes = sizes.UNIT) -> segmentation.Fingers:
        return segmentation.fingers(self.replica_units * unit.cascode.width)


BIAS = BiasSizes()


def parts(bias: BiasSizes = BIAS) -> list[Part]:
    """Every device of dac10_bias, in netlist order."""
    unit = sizes.UNIT
    finger, length, short = bias.mirror_finger, bias.mirror_length, bias.mirror_cascode_length
    found = []

    # add the NMOS mirror: A takes IREF, B sinks the replica, C sinks the VBC branch
    for letter, letters, drain, output in (("A", bias.reference_letters, "DA", "G"),
                                           ("B", bias.replica_letters, "DB", "VBP"),
                                           ("C", bias.vbc_letters, "DC", "VBC")):
        found.append(Part(f"MN{letter}", NFET, (drain, "G", "VSS", "VSS"), finger, length, 2 * letters, "mirror"))
        found.append(Part(f"MK{letter}", NFET, (output, "IREF", drain, "VSS"), finger, short, 2 * letters,
                          "mirror cascode"))

    # drop IREF over a resistor to bias the mirror cascodes
    found.append(Part("RK", "sky130_fd_pr__res_high_po_0p35", ("IREF", "G", "VSS"), 0.35,
                      bias.cascode_resistor_length, 1, "cascode bias resistor"))

    # add the replica: tails as the array's, under a cascode at the array's density
    found.append(Part("MRT", PFET, ("RT", "VBP", "VDD", "VDD"), unit.tail.width, unit.tail.length,
                      bias.replica_units, "replica tail"))
    replica = bias.replica_cascode(unit)
    found.append(Part("MRC", PFET, ("VBP", "VBC", "RT", "VDD"), replica.width, unit.cascode.length,
                      replica.count, "replica cascode"))

    # add the VBC branch: fixed drop, triode tail copy, diode cascode copy
    found.append(Part("RD", "sky130_fd_pr__res_high_po_2p85", ("VDD", "P", "VSS"), 2.85,
                      bias.drop_resistor_length, 1, "drop resistor"))
    found.append(Part("MTR", PFET, ("X", "VBC", "P", "VDD"), bias.triode_finger, unit.tail.length,
                      bias.triode_fingers, "triode tail copy"))
    diode = bias.diode(unit)
    found.append(Part("MDC", PFET, ("VBC", "VBC", "X", "VDD"), diode.width, unit.cascode.length,
                      diode.count, "diode cascode copy"))

    # add the MOS capacitors to VDD
    found.append(Part("MCP", PFET, ("VDD", "VBP", "VDD", "VDD"), bias.cap_finger, bias.cap_length,
                      bias.vbp_cap_fingers, "VBP capacitor"))
    found.append(Part("MCC", PFET, ("VDD", "VBC", "VDD", "VDD"), bias.cap_finger, bias.cap_length,
                      bias.vbc_cap_fingers, "VBC capacitor"))
    return found


REPLICA_ROLES = ("replica tail", "replica cascode")


def cell_parts(bias: BiasSizes = BIAS) -> list[Part]:
    """The devices of the dac10_bias cell: all but the replica, which dac10_array holds."""
    return [part for part in parts(bias) if part.role not in REPLICA_ROLES]


def replica_parts(bias: BiasSizes = BIAS) -> list[Part]:
    """The replica's tails and cascode, drawn in dac10_array with the array's own."""
    return [part for part in parts(bias) if part.role in REPLICA_ROLES]


def spice_line(part: Part, prefix: str = "X") -> str:
    if part.resistor:
        return f"{prefix}{part.name} {' '.join(part.nets)} {part.model} L={part.length:g} mult=1 m=1"
    return (f"{prefix}{part.name} {' '.join(part.nets)} {part.model} "
            f"L={part.length:g} W={part.width:g} nf=1 m={part.fingers}")


def subcircuit(bias: BiasSizes = BIAS) -> str:
    """The bias as a SPICE subcircuit, for the sizing decks."""
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    lines += [spice_line(part) for part in parts(bias)]
    return "\n".join(lines + [".ends"]) + "\n"
