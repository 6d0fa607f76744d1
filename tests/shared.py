"""Helpers shared by the tests"""

import tempfile
from pathlib import Path

import klayout.db as db

from wrasse import netlist


ROOT = Path(__file__).resolve().parent.parent


# Run folders
def run_folder(name):
    """A new run folder of this session under build/NAME."""
    folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=folder))


# Layouts
def read_top(folder, name):
    """The layout of folder/name.gds and its one top cell, which must be named name."""
    layout = db.Layout()
    layout.read(str(Path(folder) / f"{name}.gds"))
    (top,) = layout.top_cells()
    assert top.name == name
    return layout, top


def merged_region(layout, cell, layer):
    """Every shape of one layer in the cell and below it, merged."""
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer}"
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Schematics
def library_file(path, library, section):
    """Write a file that loads one section of a kit library, and return its path."""
    path.write_text(f".lib {library} {section}\n")
    return path


def schematics(folder, skew=None, *, cells, write):
    """Each cell's generated schematic in folder; skew = (cell, port, value) goes through write."""
    paths = []
    for name in cells:
        if skew and skew[0] == name:
            paths.append(write(folder, *skew))
        else:
            path = Path(folder) / f"{name}.spice"
            path.write_text(netlist.schematic(name))
            paths.append(path)
    return paths
