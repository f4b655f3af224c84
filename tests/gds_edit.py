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


def carve(layer: tuple, box: tuple):
    """Return a change that removes box (x1, y1, x2, y2 in um) from one layer of the top cell.

    Only the shapes under the box are redrawn, because merging a whole layer of a large cell
    makes polygons of more points than a GDS record holds.
    """
    def change(layout, top):
        index = layout.find_layer(*layer)
        cut = db.DBox(*box).to_itype(layout.dbu)
        shapes = top.shapes(index)
        hits = list(shapes.each_overlapping(cut))
        region = db.Region([shape.polygon for shape in hits]) - db.Region(cut)
        for shape in hits:
            shapes.erase(shape)
        shapes.insert(region)
    return change
