"""Build files"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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


def schematic_command(prog: str, description: str, default: Path, text, argv=None) -> int:
    """Command line of a generated netlist: write text() to --schematic PATH, default the committed file."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--schematic", type=Path, nargs="?", const=default, metavar="PATH",
                        help=f"write the netlist (default {default.name} in {default.parent.name}/)")
    args = parser.parse_args(argv)
    if args.schematic is None:
        parser.error("nothing to do: give --schematic")
    write_text(args.schematic, text())
    print(f"wrote {args.schematic}")
    return 0


def run_name(command: str) -> str:
    """Name a report's command and the commit that it ran at."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return f"{command} at commit {commit}" + (" with uncommitted changes" if dirty else "")


def write_report(path: Path, produce) -> int:
    """Copy what produce() prints into path, which replaces the old report only when produce returns 0."""
    path = Path(path)
    with scratch(path.parent) as work:
        draft = work / path.name
        with draft.open("w") as file:
            screen = sys.stdout
            sys.stdout = Tee(screen, file)
            try:
                status = produce()
            finally:
                sys.stdout = screen
        if status == 0:
            publish(draft, path)
            print(f"wrote {path}")
    return status


class Tee:
    """Copy what is printed into a report file."""

    def __init__(self, stream, file):
        self.stream = stream
        self.file = file

    def write(self, text: str):
        self.stream.write(text)
        self.file.write(text)

    def flush(self):
        self.stream.flush()
        self.file.flush()
