"""Kit files"""

import os
from pathlib import Path

from diomat.cli import FlowError

KIT = "sky130A"


class KitError(FlowError):
    pass


def kit_file(*parts: str, kit: str = KIT) -> Path:
    """Path of a file in the kit's libs.tech, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, kit, "libs.tech", *parts)
    if not path.is_file():
        raise KitError(f"kit {kit} has no {path}")
    return path
