"""Device count and picture of a built cell"""

from dataclasses import dataclass
from pathlib import Path

from diomat.checks.layout_check import LAYERS, read_gds
from diomat.cli import FlowError
from diomat.files import publish, scratch
from diomat.kit import KitError, kit_file

# conductors above diffusion, tap and poly, bottom up
STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
PICTURE_SIDE = 1600

# layers drawn when the kit has no KLayout layer properties: source, colour, stipple
PICTURE_LAYERS = (
    ("nwell", "64/20", "#268c6b", 1),
    ("diff", "65/20", "#00cc66", 5),
    ("tap", "65/44", "#66ffbb", 5),
    ("poly", "66/20", "#ff0000", 9),
    ("polyres", "66/13", "#ffcc00", 2),
    ("licon", "66/44", "#ffff00", 0),
    ("li", "67/20", "#ccccd9", 8),
    ("mcon", "67/44", "#8080ff", 0),
    ("met1", "68/20", "#0000ff", 10),
    ("via1", "68/44", "#ff8000", 0),
    ("met2", "69/20", "#ff00ff", 11),
    ("via2", "69/44", "#808080", 0),
    ("met3", "70/20", "#00ffff", 12),
    ("via3", "70/44", "#804000", 0),
    ("met4", "71/20", "#80ff00", 13),
    ("via4", "71/44", "#004080", 0),
    ("met5", "72/20", "#c080ff", 14),
)


@dataclass(frozen=True)
class Devices:
    """Devices of a drawing as Magic extracts them: one for each gate region and each resistor body."""
    mos: int
    resistors: int
    shorted: int

    @property
    def total(self) -> int:
        return self.mos + self.resistors

    def line(self) -> str:
        return (f"{self.total} devices ({self.mos} MOS, {self.shorted} of them shorted, "
                f"{self.resistors} poly resistors)")


def read_cell(gds: Path, cell: str):
    """Read a GDS and return its layout and the named cell."""
    return read_gds(gds, cell)


def count_devices(gds: Path, cell: str) -> Devices:
    """Count the MOS gates and poly resistors of a cell, and the gates shorted to both their diffusion sides."""
    import klayout.db as db

    layout, top = read_cell(gds, cell)

    # flatten first, because KLayout leaves out subcells that share no net with their parent
    top.flatten(True)
    try:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in ("diff", "tap", "poly", "polyres") + STACK:
            index = layout.find_layer(*LAYERS[name])
            layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

        # split the diffusion at each gate, and leave the resistor bodies out of the poly
        poly = layers["poly"] - layers["polyres"]
        gate = layers["diff"] & poly
        source_drain = layers["diff"] - poly
        for region, name in ((poly, "poly_conductor"), (gate, "gate"), (source_drain, "source_drain")):
            l2n.register(region, name)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": poly})

        # join the conductors
        for region in (poly, source_drain, layers["tap"]) + tuple(layers[name] for name in STACK):
            l2n.connect(region)
        for region in (poly, source_drain, layers["tap"]):
            l2n.connect(region, layers["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()

        gates = gate.merged().count()
        resistors = layers["polyres"].merged().count()
    except RuntimeError as error:
        raise FlowError(f"cannot extract the devices of {cell} in {gds}: {str(error).splitlines()[0]}") from error

    circuit = l2n.netlist().circuit_by_name(cell)
    devices = list(circuit.each_device()) if circuit is not None else []
    if len(devices) != gates:
        raise FlowError(f"{cell} in {gds} has {gates} gates, but only {len(devices)} have a diffusion on each side")

    # count the gates whose source, gate and drain are one net
    shorted = sum(1 for device in devices
                  if len({device.net_for_terminal(terminal).cluster_id for terminal in ("S", "G", "D")}) == 1)
    return Devices(gates, resistors, shorted)


def picture_size(width: float, height: float, side: int = PICTURE_SIDE) -> tuple[int, int]:
    """Pixel size of a picture whose long side is side pixels, at the drawing's aspect."""
    if width <= 0 or height <= 0:
        raise FlowError(f"cannot draw a picture of an empty cell ({width:g} um by {height:g} um)")
    scale = side / max(width, height)
    return max(1, round(width * scale)), max(1, round(height * scale))


def layer_properties(view):
    """Load the kit's KLayout layer colours, or a small set of our own when the kit has none."""
    import klayout.lay as lay

    try:
        view.load_layer_props(str(kit_file("klayout", "tech", "sky130A.lyp")))
        return
    except KitError:
        pass

    for name, source, colour, stipple in PICTURE_LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)


def write_picture(gds: Path, cell: str, path: Path, side: int = PICTURE_SIDE) -> tuple[int, int]:
    """Draw a cell with all its levels into a PNG file; return its width and height in pixels."""
    import klayout.lay as lay

    _, top = read_cell(gds, cell)
    box = top.dbbox()
    size = picture_size(box.width(), box.height(), side)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).set_cell_name(cell)
    layer_properties(view)
    view.max_hier()
    view.zoom_fit()

    # write under a scratch name so that a stopped build leaves no half picture
    path = Path(path)
    with scratch(path.parent) as work:
        built = work / path.name
        try:
            view.save_image(str(built), *size)
        except RuntimeError as error:
            raise FlowError(f"cannot write the picture of {cell}: {str(error).splitlines()[0]}") from error
        if not built.is_file():
            raise FlowError(f"KLayout wrote no picture of {cell}")
        publish(built, path)
    return size
