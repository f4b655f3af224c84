"""Magic Tcl writer"""

import json
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from diomat import files
from diomat.cli import FlowError
from diomat.kit import kit_file

GRID = 0.005


class MagicError(FlowError):
    pass


def to_grid(value: float) -> int:
    """Convert microns to Magic internal units on the 5 nm grid."""
    units = round(value / GRID)
    if abs(units * GRID - value) > 1e-6:
        raise MagicError(f"{value} um is off the {GRID} um grid")
    return units


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise MagicError(f"empty rectangle {self}")

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin: float) -> "Rect":
        return Rect(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass
class Layout:
    """Shapes of one Magic cell, painted in order."""
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    description: dict | None = None   # what the layout check reads beside the GDS

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Rect:
        rect = Rect(round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))
        self.shapes.append((layer, rect))
        return rect

    def label(self, text: str, layer: str, rect: Rect, port: bool = True):
        self.labels.append(Label(text, layer, rect, port))

    def add(self, other: "Layout"):
        """Copy another cell's shapes and labels into this one, in place."""
        self.shapes.extend(other.shapes)
        self.labels.extend(other.labels)

    def bbox(self, layers=None) -> Rect:
        rects = [rect for layer, rect in self.shapes if layers is None or layer in layers]
        if not rects:
            raise MagicError(f"cell {self.name} has no shapes")
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    def tcl(self) -> str:
        lines = ["drc off", "snap internal", f"load {self.name} -force", "select top cell"]

        # paint the layers
        for layer, rect in self.shapes:
            lines.append(f"box {to_grid(rect.x1)} {to_grid(rect.y1)} "
                         f"{to_grid(rect.x2)} {to_grid(rect.y2)}")
            lines.append(f"paint {layer}")

        # label the ports
        for index, item in enumerate(self.labels, start=1):
            rect = item.rect
            lines.append(f"box {to_grid(rect.x1)} {to_grid(rect.y1)} "
                         f"{to_grid(rect.x2)} {to_grid(rect.y2)}")
            # brace the text, because a bus bit such as T[1] is a command substitution in Tcl
            lines.append(f"label {{{item.text}}} FreeSans 0.2um 0 0 0 c {item.layer}")
            if item.port:
                lines.append(f"port {{{item.text}}} make {index}")
                lines.append(f"port {{{item.text}}} use signal")
        lines.append("select top cell")
        return "\n".join(lines) + "\n"


def magicrc() -> Path:
    return kit_file("magic", "sky130A.magicrc")


def require() -> Path:
    """Check that Magic and the kit's setup are there, and return the setup file."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    return magicrc()


def run(script: Path, folder: Path, timeout: int = 900) -> subprocess.CompletedProcess:
    """Run a Tcl script in Magic in batch with the kit's setup, in folder."""
    rcfile = require()
    try:
        return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic took over {timeout} s on {script}") from error


def build(layout: Layout, folder: Path, timeout: int = 900) -> dict:
    """Write the cell's Tcl, run Magic in batch, and save the .mag and the GDS."""
    require()
    folder = Path(folder).resolve()
    mag = folder / "mag" / f"{layout.name}.mag"
    gds = folder / "gds" / f"{layout.name}.gds"
    tcl_dir = folder / "tcl"
    tcl_dir.mkdir(parents=True, exist_ok=True)

    # save into an empty scratch folder, because Magic loads a .mag it finds and paints over it
    script = layout.tcl() + "\n".join([
        f"save {layout.name}",
        "gds compress 0",
        f"gds write {layout.name}.gds",
        "quit -noprompt",
    ]) + "\n"
    tcl_path = tcl_dir / f"{layout.name}.tcl"
    tcl_path.write_text(script)

    # keep the old views until both new ones are complete
    with files.scratch(mag.parent) as work:
        result = run(tcl_path, work, timeout)
        (tcl_dir / f"{layout.name}.out").write_text(result.stdout + result.stderr)
        built = {"mag": work / mag.name, "gds": work / gds.name}
        if result.returncode != 0 or not all(path.is_file() for path in built.values()):
            raise MagicError(f"Magic failed on {tcl_path} (exit {result.returncode})")
        views = {"gds": gds, "mag": mag}
        if layout.description is not None:
            views["description"] = gds.with_suffix(".json")
            draft = work / views["description"].name
            draft.write_text(json.dumps(layout.description, indent=1) + "\n")
            files.publish(draft, views["description"])
        files.publish(built["gds"], gds)
        files.publish(built["mag"], mag)
    return views
