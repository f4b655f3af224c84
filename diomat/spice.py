"""ngspice runs"""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from diomat.cli import FlowError
from diomat.files import ROOT
from diomat.kit import kit_file

LIMITS = ROOT / "signoff" / "dac10.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.\[\]]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")


class SpiceError(FlowError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def model_lib(kit: str = "sky130A") -> Path:
    return kit_file("combined", "sky130.lib.spice", kit=kit)


def require(kit: str = "sky130A") -> Path:
    """Check that ngspice and the kit's models are there, and return the model library."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    return model_lib(kit)


def corners(limits: Path = LIMITS) -> list[Corner]:
    data = tomllib.loads(Path(limits).read_text())
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "nom"),
                    c.get("cap", "nom"))
             for c in data.get("corner", [])]
    if not found:
        raise SpiceError(f"no [[corner]] in {limits}")
    return found


def corner(name: str, limits: Path = LIMITS) -> Corner:
    for item in corners(limits):
        if item.name == name:
            return item
    raise SpiceError(f"no corner named {name} in {limits}")


def header(process: str, temp: float, kit: str = "sky130A") -> str:
    return f".lib {model_lib(kit)} {process}\n.temp {temp:g}\n"


def corner_header(corner: Corner, kit: str = "sky130A") -> str:
    """Models of one corner with its resistor and capacitor corner, as the sign-off decks load them.

    The kit's .lib sections hold every process corner at nominal resistors and capacitors, so
    the parts of a section are listed here with the corner's own resistor and capacitor files.
    """
    for value in (corner.res, corner.cap):
        if value not in ("nom", "low", "high"):
            raise SpiceError(f"corner {corner.name}: resistor and capacitor corners are nom, low or high, not {value}")
    if (corner.res == "nom") != (corner.cap == "nom"):
        raise SpiceError(f"corner {corner.name}: give res and cap both, or neither")
    folder = model_lib(kit).parent
    rescap = "typical" if corner.res == "nom" else corner.res
    capacitor = "typical" if corner.cap == "nom" else corner.cap
    parts = [f".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    names += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{capacitor}.spice", f"rescap/res_{rescap}__cap_{capacitor}__lin.spice"]
    for name in names:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"kit {kit} has no {path}")
        parts.append(f".include {path}")
    return "\n".join(parts + [f".temp {corner.temp:g}"]) + "\n"


def parse_figures(text: str) -> dict[str, float]:
    """Read every 'name = number' line that ngspice printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck: str, folder: Path, name: str = "run", timeout: int = 600) -> dict[str, float]:
    """Run one deck in batch in its own folder on one thread and return its figures."""
    require()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # copy the kit's init so that model checks are skipped
    shutil.copyfile(kit_file("combined", "spinit"), folder / ".spiceinit")

    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck_path} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck_path}")
    # skip the echoed title, which may name a figure such as a gain error
    fatal = [line for line in log.splitlines() if not line.startswith("Circuit: ")
             and re.search(r"\berror\b|could not find|no such|singular|timestep too small", line, re.I)]
    if fatal:
        raise SpiceError(f"{deck_path}: {fatal[0].strip()}")
    return parse_figures(result.stdout)
