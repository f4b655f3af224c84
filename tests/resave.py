"""xschem re-save of generated files"""

from diomat.schematics import unit_cells

# keep xschem in batch from drawing its menus while it saves
SAVE_SETTINGS = ["set simulate_bg white", "proc .menubar args {}"]


def resaved(source, folder, kind):
    """The text that xschem writes when it opens source and saves it as a schematic or symbol."""
    copy = folder / source.name
    unit_cells.run_xschem(source, folder, ["--command", f"xschem saveas {{{copy}}} {kind}"], SAVE_SETTINGS)
    return copy.read_text()
