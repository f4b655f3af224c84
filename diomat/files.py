"""Build files"""

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

SCRATCH = ".scratch-"


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def remove_stale(folder: Path) -> list[Path]:
    """Remove the scratch folders of runs that are gone, and return them."""
    removed = []
    for path in Path(folder).glob(f"{SCRATCH}*"):
        owner = path.name[len(SCRATCH):].split("-", 1)[0]
        if path.is_dir() and owner.isdigit() and not _alive(int(owner)):
            shutil.rmtree(path, ignore_errors=True)
            removed.append(path)
    return removed


@contextmanager
def scratch(folder: Path):
    """Give a run a scratch folder inside folder, and remove it on every way out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    remove_stale(folder)
    path = Path(tempfile.mkdtemp(prefix=f"{SCRATCH}{os.getpid()}-", dir=folder))
    try:
        yield path
    finally:
        shutil.rmtree(path, ignore_errors=True)


def publish(built: Path, target: Path) -> Path:
    """Move a finished file into place in one step."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    os.replace(built, target)
    return target


def write_text(path: Path, text: str) -> Path:
    """Write a file under a temporary name and move it into place once complete."""
    path = Path(path)
    with scratch(path.parent) as work:
        built = work / path.name
        built.write_text(text)
        return publish(built, path)
