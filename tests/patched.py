"""Generators run in a copy of the package with a fault patch applied"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_patched(folder: Path, patch: Path, script: str) -> tuple[dict, str]:
    """Copy diomat/ into folder, apply patch there, and run script with the copy first on the path.

    The script prints one JSON table, which must name the package it imported as "package".
    Returns that table and what patch printed.
    """
    shutil.copytree(ROOT / "diomat", folder / "diomat", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, f"patch failed:\n{applied.stdout}{applied.stderr}"

    # run the patched generator with the copy first on the path
    environment = dict(os.environ, PYTHONPATH=str(folder))
    run = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"patched generator failed:\n{run.stderr}"
    found = json.loads(run.stdout)
    assert Path(found["package"]).resolve().is_relative_to(Path(folder).resolve()), found["package"]
    return found, applied.stdout
