"""Broken ring layouts for the ring check"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wrasse.check.rings import enclosed  # noqa: E402
from wrasse.pdk import Kit  # noqa: E402
from wrasse.primitives.draw import Box, Canvas  # noqa: E402
from wrasse.primitives.ring import draw_ring  # noqa: E402
from wrasse.route import demo  # noqa: E402

INNER = Box(0, 0, 10000, 5000)
STRIP = 600


def ring_layout(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    canvas = Canvas(layout, cell, kit)
    draw_ring(canvas, INNER, "sub", STRIP, "sub")
    return layout, cell, canvas


def cut(layout, cell, canvas, box, names=("Activ", "Cont", "Metal1", "pSD")):
    """Remove a box from the named layers, by default diffusion, contacts, Metal1 and pSD."""
    for name in names:
        index = canvas.index(name)
        kept = db.Region(cell.shapes(index)) - db.Region(db.Box(box.left, box.bottom, box.right, box.top))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def write(folder, kit=None):
    """Write each case as CASE.gds in the folder and return their paths."""
    kit = kit or Kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}

    # Whole ring, as drawn by the generator
    layout, cell, canvas = ring_layout(kit)
    layout.write(str(folder / "whole.gds"))
    paths["whole"] = folder / "whole.gds"

    # A gap of one grid step through the right side
    layout, cell, canvas = ring_layout(kit)
    cut(layout, cell, canvas, Box(INNER.right, 2500, INNER.right + STRIP, 2505))
    layout.write(str(folder / "gap.gds"))
    paths["gap"] = folder / "gap.gds"

    # The label moved off the ring's metal
    layout, cell, canvas = ring_layout(kit)
    for layer in (canvas.index("Metal1", "text"),):
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(db.Text("sub", db.Trans(5000, 2500)))
    layout.write(str(folder / "label_off.gds"))
    paths["label_off"] = folder / "label_off.gds"

    # A garbled file
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled layout")
    paths["garbled"] = folder / "garbled.gds"
    return paths


def closed_rings(cell, canvas):
    """Every diffusion polygon with a hole in a flat cell."""
    active = db.Region(cell.shapes(canvas.index("Activ"))).merged()
    return [polygon for polygon in active.each() if polygon.holes() > 0]


def pair_ring_gap(built, folder, kit=None):
    """route_demo with a 1 um gap through the pair's n-well ring; return its path.

    The pair's ring is pair_cc_s's own ring, moved to where route_demo places
    the pair. The gap crosses the ring's right side at mid height on diffusion,
    contacts and Metal1.
    """
    kit = kit or Kit()
    built = Path(built)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell_name, (x, y) = demo.PLACED["A"]

    # Find the pair's ring in its own cell
    layout = db.Layout()
    layout.read(str(built / f"{cell_name}.gds"))
    (cell,) = layout.top_cells()
    (own,) = closed_rings(cell, Canvas(layout, cell, kit))
    expected = own.bbox().moved(db.Vector(x, y))

    # Find the same ring in route_demo
    layout = db.Layout()
    layout.read(str(built / f"{demo.NAME}.gds"))
    (cell,) = layout.top_cells()
    canvas = Canvas(layout, cell, kit)
    found = [ring for ring in closed_rings(cell, canvas) if ring.bbox() == expected]
    if len(found) != 1:
        raise RuntimeError(f"{demo.NAME} holds {len(found)} rings at {expected}, expected one")
    inner = enclosed(found[0]).bbox()

    # Cut 1 um out of the right side
    middle = (inner.bottom + inner.top) // 2
    middle -= middle % canvas.grid
    cut(layout, cell, canvas, Box(inner.right, middle, expected.right, middle + 1000),
        ("Activ", "Cont", "Metal1"))
    path = folder / f"{demo.NAME}_pair_ring_gap.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    for name, path in write(sys.argv[1] if len(sys.argv) > 1 else "build/cases").items():
        print(f"case {name}: {path}")
