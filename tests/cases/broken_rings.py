"""Broken ring layouts for the ring check"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wrasse.pdk import Kit  # noqa: E402
from wrasse.primitives.draw import Box, Canvas  # noqa: E402
from wrasse.primitives.ring import draw_ring  # noqa: E402

INNER = Box(0, 0, 10000, 5000)
STRIP = 600


def ring_layout(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    canvas = Canvas(layout, cell, kit)
    draw_ring(canvas, INNER, "sub", STRIP, "sub")
    return layout, cell, canvas


def cut(layout, cell, canvas, box):
    """Remove a box from diffusion, contacts and Metal1."""
    for name in ("Activ", "Cont", "Metal1", "pSD"):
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


if __name__ == "__main__":
    for name, path in write(sys.argv[1] if len(sys.argv) > 1 else "build/cases").items():
        print(f"case {name}: {path}")
