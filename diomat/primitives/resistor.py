"""Precision poly resistor"""

from dataclasses import dataclass

from diomat.primitives.magic import Layout, Rect

# body width of each high-resistance poly model
WIDTHS = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
HEAD = 2.16           # xpc past each end of the body: a 2 um contact slot with its 0.08 um border (licon.1c)
HEAD_BORDER = 0.08    # head edge to the mcon inside it
EXTRACTED_EXTRA = 0.16   # Magic adds this to the body's drawn length (l=l+0.16 in the tech file)


@dataclass(frozen=True)
class Resistor:
    """A straight xhrpoly body of one model, with an xpc contact head at each end."""
    model: str
    length: float

    def __post_init__(self):
        if self.model not in WIDTHS:
            raise ValueError(f"{self.model} is not a high-resistance poly model")
        if round(self.length - EXTRACTED_EXTRA, 3) < 0.5:
            raise ValueError(f"resistor length {self.length} um is under the 0.5 um minimum")

    @property
    def width(self) -> float:
        return WIDTHS[self.model]

    @property
    def body(self) -> float:
        """Drawn length of the body, which Magic extracts as the model's length."""
        return round(self.length - EXTRACTED_EXTRA, 3)

    @property
    def height(self) -> float:
        return round(self.body + 2 * HEAD, 3)


def draw(cell: Layout, resistor: Resistor, x: float, y: float) -> tuple[Rect, Rect]:
    """Paint the resistor upright from its lower left corner; return the m1 of the lower and upper head."""
    width = resistor.width
    body_y1 = round(y + HEAD, 3)
    body_y2 = round(body_y1 + resistor.body, 3)
    cell.paint("xhrpoly", x, body_y1, x + width, body_y2)

    # contact each head through li to m1 over its whole length
    heads = []
    for low in (y, body_y2):
        high = low + HEAD
        cell.paint("xpc", x, low, x + width, high)
        cell.paint("viali", x + HEAD_BORDER, low + HEAD_BORDER, x + width - HEAD_BORDER, high - HEAD_BORDER)
        heads.append(cell.paint("metal1", x, low, x + width, high))
    return heads[0], heads[1]
