"""Pair slot of the tail array: two tail fingers on one diffusion

A slot is drawn from its lower left corner. Bottom to top it holds the jog band, where a
drain's m1 turns to its met2 track, the diffusion, the li bar of the VBP gates, and the
VDD rail on m1. The slot's width is the column pitch that the array chooses.
"""

from dataclasses import dataclass

from diomat.design import sizes
from diomat.primitives.fingers import (CONTACT, CONTACT_INSET, DIFF_CONTACT, GATE_BAR, LI_OVER, M1_OVER,
                                       M1_STRIP, POLY_CONTACT_GAP, SD, VIA)
from diomat.primitives.magic import Layout

ENDCAP = 0.13         # poly past the diffusion
JOG = 0.32            # height of the jog band: a via1 with 0.085 um of metal above and below its cut
TAP = 0.5             # n+ tap strip under the VDD rail, which keeps every tail near a well tap
TAP_Y = 0.05          # tap strip above the rail's lower edge
DIFF_Y = 0.75         # diffusion above the slot's base at the base width, room for a gate bar below
RAIL_GAP = 0.17       # VBP bar to the VDD rail
RAIL = 0.8
M1_SPACE = 0.14
DIFF_SPACE = 0.3      # between the diffusions of two slots
POLY_CONTACT_SPACE = 0.235   # poly contact to 5 V p+ diffusion (licon.9 with psdm.5a)
MIN_WIDTH = 0.42      # 5 V finger minimum

# A wider finger grows the diffusion down, which stops short of the tied gates' poly contacts
# on the slot's base and keeps the VDD strips one m1 space above the jog band.
DIFF_FLOOR = round(max(LI_OVER + CONTACT + POLY_CONTACT_SPACE, JOG + M1_SPACE - DIFF_CONTACT + M1_OVER), 3)


class SlotError(ValueError):
    pass


@dataclass(frozen=True)
class SlotGeometry:
    """Vertical stack of one slot, from the tail unit's finger.

    The rows are laid out for base_width. A finger of another width moves only the diffusion's
    lower edge, so the gate bar, the rail and the row pitch stay where base_width puts them.
    """
    width: float = sizes.UNIT.tail.finger_width
    length: float = sizes.UNIT.tail.length
    base_width: float = sizes.UNIT.tail.finger_width

    def __post_init__(self):
        if not MIN_WIDTH - 1e-9 <= self.width <= self.widest + 1e-9:
            raise SlotError(f"a {self.width:g} um tail finger does not fit a slot laid out for {self.base_width:g} um, "
                            f"which takes {MIN_WIDTH:g} to {self.widest:g} um")

    @property
    def widest(self) -> float:
        """Widest finger whose diffusion stays above DIFF_FLOOR."""
        return round(self.base_width + DIFF_Y - DIFF_FLOOR, 3)

    @property
    def diff_y(self) -> float:
        """Bottom of the diffusion above the slot's base."""
        return round(DIFF_Y + self.base_width - self.width, 3)

    @property
    def span(self) -> float:
        """Width of the pair's diffusion: three columns and two gates."""
        return round(3 * SD + 2 * self.length, 3)

    @property
    def diffusion_top(self) -> float:
        return round(DIFF_Y + self.base_width, 3)

    @property
    def bar_y(self) -> float:
        """Bottom of the VBP li bar above the diffusion."""
        return round(self.diffusion_top + POLY_CONTACT_GAP, 3)

    @property
    def rail_y(self) -> float:
        return round(self.bar_y + GATE_BAR + RAIL_GAP, 3)

    @property
    def row_pitch(self) -> float:
        return round(self.rail_y + RAIL + M1_SPACE + 0.01, 3)

    def column_x(self, index: int) -> float:
        return round(index * (SD + self.length), 3)

    def gate_x(self, index: int) -> float:
        return round(SD + index * (SD + self.length), 3)


GEOMETRY = SlotGeometry()


def rail(cell: Layout, x1: float, x2: float, y: float, tap_x1: float, tap_x2: float,
         geometry: SlotGeometry = GEOMETRY):
    """Paint a row's VDD rail from x1 to x2 over an n+ tap strip from tap_x1 to tap_x2."""
    bottom = y + geometry.rail_y
    cell.paint("metal1", x1, bottom, x2, bottom + RAIL)
    tap = bottom + TAP_Y
    cell.paint("mvnsubdiff", tap_x1, tap, tap_x2, tap + TAP)
    contact = tap + (TAP - CONTACT) / 2
    low, high = tap_x1 + 0.1, tap_x2 - 0.1
    cell.paint("mvnsc", low, contact, high, contact + CONTACT)
    cell.paint("locali", low - LI_OVER, contact - LI_OVER, high + LI_OVER, contact + CONTACT + LI_OVER)
    cell.paint("viali", low, contact, high, contact + CONTACT)


def _contact_column(cell: Layout, geometry: SlotGeometry, x: float, y: float) -> float:
    """Contact one source or drain column through li to m1; return the contact's left x."""
    left = x + CONTACT_INSET
    low, high = y + geometry.diff_y + DIFF_CONTACT, y + geometry.diffusion_top - DIFF_CONTACT
    cell.paint("mvpdc", left, low, left + CONTACT, high)
    cell.paint("locali", left, low - LI_OVER, left + CONTACT, high + LI_OVER)
    cell.paint("viali", left, low, left + CONTACT, high)
    return left


def _strip(cell: Layout, left: float, low: float, high: float):
    cell.paint("metal1", left - M1_OVER, low, left - M1_OVER + M1_STRIP, high)


def _gate(cell: Layout, geometry: SlotGeometry, x: float, y: float, up: bool):
    """Paint one gate finger with its poly contact, above the diffusion or below it."""
    middle = x + geometry.length / 2
    if up:
        bar = y + geometry.bar_y
        cell.paint("poly", x, y + geometry.diff_y - ENDCAP, x + geometry.length, bar + GATE_BAR)
    else:
        bar = y
        cell.paint("poly", x, bar, x + geometry.length, y + geometry.diffusion_top + ENDCAP)
    cell.paint("polycont", middle - CONTACT / 2, bar + LI_OVER, middle + CONTACT / 2, bar + LI_OVER + CONTACT)
    return middle


def draw_pair(cell: Layout, x: float, y: float, left: str, right: str,
              geometry: SlotGeometry = GEOMETRY) -> dict:
    """Paint one pair slot with its diffusion's left edge at x and the slot's base at y.

    left and right name the owners of the two units: one cell name twice gives S g D g S
    with the drain down to the jog band; two names give D g S g D; "spare" and "dummy"
    units have gate and drain on VDD, so they are shorted dummies.
    Returns the x of each drain contact that needs a track, by owner.
    """
    tied = {"spare", "dummy"}
    if left != right and left not in tied and right not in tied:
        # two drains would turn into the same jog band and could touch
        raise ValueError(f"a pair of two cells ({left}, {right}) cannot be drawn; one unit must be a spare")
    cell.paint("mvpdiff", x, y + geometry.diff_y, x + geometry.span, y + geometry.diffusion_top)
    if left == right:
        columns = ["VDD", left, "VDD"]
    else:
        columns = [left, "VDD", right]
    columns = ["VDD" if net in tied else net for net in columns]
    rail_top = y + geometry.rail_y + RAIL

    # contact the columns: VDD up to the rail, a drain down into the jog band
    drains = {}
    contacts = []
    for index, net in enumerate(columns):
        contact = _contact_column(cell, geometry, x + geometry.column_x(index), y)
        contacts.append(contact)
        if net == "VDD":
            _strip(cell, contact, y + geometry.diff_y + DIFF_CONTACT - M1_OVER, rail_top)
        else:
            _strip(cell, contact, y, y + geometry.diffusion_top - DIFF_CONTACT + M1_OVER)
            drains[net] = contact + CONTACT / 2

    # gates of cell units go up to the row's VBP bar; tied gates go down to a li bar on VDD
    for index, owner in enumerate((left, right)):
        gate_x = x + geometry.gate_x(index)
        if owner not in tied:
            _gate(cell, geometry, gate_x, y, up=True)
            continue
        middle = _gate(cell, geometry, gate_x, y, up=False)
        # tie the gate to a VDD column beside it
        column = index + 1 if left != right else index
        contact = contacts[column]
        low_x = min(contact, middle - CONTACT / 2 - LI_OVER)
        high_x = max(contact + CONTACT, middle + CONTACT / 2 + LI_OVER)
        cell.paint("locali", low_x, y, high_x, y + GATE_BAR)
        cell.paint("locali", contact, y, contact + CONTACT, y + geometry.diff_y + DIFF_CONTACT)
    return drains
