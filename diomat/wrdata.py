"""Files that ngspice's wrdata writes, and the post scripts that read them"""

import argparse
import os
from pathlib import Path

import numpy as np

from diomat.cli import FlowError


def read(path: Path, columns: int, error: type = FlowError) -> np.ndarray:
    """The numbers of a wrdata file, one row a line, each line holding exactly columns fields."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {path}: {problem}") from problem

    # parse a fixed number of fields a line
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise error(f"{path} line {number} holds {len(fields)} fields, not {columns}: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as problem:
            raise error(f"{path} line {number} does not parse: {line.strip()!r}") from problem
    if not rows:
        raise error(f"{path} holds no data")
    return np.array(rows)


def scale(data: np.ndarray, path: Path, what: str, error: type = FlowError) -> np.ndarray:
    """The time or sweep that wrdata writes beside every vector, which must be one and the same."""
    copies = data[:, 0::2]
    unequal = np.flatnonzero((copies != copies[:, :1]).any(axis=1))
    if unequal.size:
        line = int(unequal[0]) + 1
        values = ", ".join(f"{value:.9e}" for value in copies[line - 1])
        raise error(f"{path} line {line}: the {what} columns differ ({values})")
    return data[:, 0]


def post(argv, prog: str, description: str, file_name: str, measure, error: type = FlowError,
         style: str = ".6g") -> int:
    """Run a post script: read file_name from $SIGNOFF_DIR or the command line, print its figures."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("file", type=Path, nargs="?",
                        help=f"the wrdata file to read instead of $SIGNOFF_DIR/{file_name}")
    args = parser.parse_args(argv)
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise error("SIGNOFF_DIR is not set")
        path = Path(folder) / file_name
    for name, value in measure(path).items():
        print(f"{name} = {value:{style}}")
    return 0
