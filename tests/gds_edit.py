"""Edited copies of a built GDS, and the layout check's findings on them"""

from pathlib import Path

import klayout.db as db

from diomat.checks.layout_check import check


def edit(views, tmp_path: Path, change) -> tuple[Path, Path]:
    """Copy the GDS with change(layout, top cell) applied, beside a copy of the description."""
    layout = db.Layout()
    layout.read(str(views["gds"]))
    change(layout, layout.top_cell())
    gds = tmp_path / Path(views["gds"]).name
    layout.write(str(gds))
    description = tmp_path / Path(views["description"]).name
    description.write_text(Path(views["description"]).read_text())
    return gds, description


def findings_by_name(gds: Path, description: Path) -> dict:
    return {finding.check: finding for finding in check(gds, description)}
