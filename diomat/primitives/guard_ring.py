"""N-well guard ring with n+ taps at a fixed pitch, and a p+ substrate ring outside

The n+ taps sit with their centres on a rectangular path whose sides are whole multiples
of the tap pitch, so that a tap stands at every corner and every pitch. An m1 ring over the
taps carries VDD. The n-well covers the path and all that it encloses. Outside the well a
continuous p+ ring carries VSS on its own m1 ring.
"""

import math
from dataclasses import dataclass

from diomat.primitives.fingers import CONTACT, LI_OVER
from diomat.primitives.magic import Layout, Rect

TAP_PITCH = 4.0
TAP = 0.6             # n+ tap square
RING_M1 = 0.6
WELL_OVER = 0.6       # n-well past the taps
P_GAP = 1.0           # n-well edge to the p+ ring
P_RING = 0.6
CLEAR = 1.5           # enclosed content to the taps' inner edge


@dataclass(frozen=True)
class GuardRing:
    path: Rect        # centres of the corner taps
    pitch: float
    well: Rect
    outer: Rect       # outside of the p+ ring

    def tap_centres(self) -> list[tuple[float, float]]:
        """Centres of every tap, counter-clockwise from the lower left corner."""
        path = self.path
        along_x = round(path.width / self.pitch)
        along_y = round(path.height / self.pitch)
        centres = [(path.x1 + index * self.pitch, path.y1) for index in range(along_x)]
        centres += [(path.x2, path.y1 + index * self.pitch) for index in range(along_y)]
        centres += [(path.x2 - index * self.pitch, path.y2) for index in range(along_x)]
        centres += [(path.x1, path.y2 - index * self.pitch) for index in range(along_y)]
        return [(round(x, 3), round(y, 3)) for x, y in centres]


def plan(inner: Rect, pitch: float = TAP_PITCH) -> GuardRing:
    """Place the tap path around inner, its sides grown to whole pitches."""
    margin = CLEAR + TAP / 2
    x1, y1 = round(inner.x1 - margin, 3), round(inner.y1 - margin, 3)
    width = math.ceil(round((inner.width + 2 * margin) / pitch, 6)) * pitch
    height = math.ceil(round((inner.height + 2 * margin) / pitch, 6)) * pitch
    path = Rect(x1, y1, round(x1 + width, 3), round(y1 + height, 3))
    well = path.grown(TAP / 2 + WELL_OVER)
    outer = well.grown(P_GAP + P_RING)
    return GuardRing(path, pitch, well, outer)


def _frame(cell: Layout, layer: str, outside: Rect, width: float) -> list[Rect]:
    """Paint a closed frame of one layer, its outer edge on outside."""
    o = outside
    return [
        cell.paint(layer, o.x1, o.y1, o.x2, o.y1 + width),
        cell.paint(layer, o.x1, o.y2 - width, o.x2, o.y2),
        cell.paint(layer, o.x1, o.y1 + width, o.x1 + width, o.y2 - width),
        cell.paint(layer, o.x2 - width, o.y1 + width, o.x2, o.y2 - width),
    ]


def guard_ring(ring: GuardRing) -> Layout:
    cell = Layout("guard_ring")

    # n+ taps on the path, each contacted up to the VDD ring
    for x, y in ring.tap_centres():
        cell.paint("mvnsubdiff", x - TAP / 2, y - TAP / 2, x + TAP / 2, y + TAP / 2)
        cell.paint("mvnsc", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        li = CONTACT / 2 + LI_OVER
        cell.paint("locali", x - li, y - li, x + li, y + li)
        cell.paint("viali", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    _frame(cell, "metal1", ring.path.grown(RING_M1 / 2), RING_M1)
    cell.paint("nwell", ring.well.x1, ring.well.y1, ring.well.x2, ring.well.y2)

    # continuous p+ ring outside the well, contacted along every side
    outer = ring.outer
    _frame(cell, "mvpsubdiff", outer, P_RING)
    inset = (P_RING - CONTACT) / 2
    contact = outer.grown(-inset)
    strip = CONTACT
    sides = [
        Rect(contact.x1 + 0.2, contact.y1, contact.x2 - 0.2, contact.y1 + strip),
        Rect(contact.x1 + 0.2, contact.y2 - strip, contact.x2 - 0.2, contact.y2),
        Rect(contact.x1, contact.y1 + P_RING, contact.x1 + strip, contact.y2 - P_RING),
        Rect(contact.x2 - strip, contact.y1 + P_RING, contact.x2, contact.y2 - P_RING),
    ]
    for side in sides:
        cell.paint("mvpsc", side.x1, side.y1, side.x2, side.y2)
        cell.paint("viali", side.x1, side.y1, side.x2, side.y2)
    _frame(cell, "locali", outer.grown(-(inset - LI_OVER)), CONTACT + 2 * LI_OVER)
    vss = _frame(cell, "metal1", outer, P_RING)
    cell.label("VSS", "metal1", vss[2])
    return cell
