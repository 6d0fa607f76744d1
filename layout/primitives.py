# Primitive layouts
# Run as: klayout -zz -r layout/primitives.py [-rd cells=NAME,NAME] [-rd out=build/gds]

import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

import klayout.db as db  # noqa: E402

from wrasse.pdk import Kit  # noqa: E402
from wrasse.primitives import catalog  # noqa: E402

# Read the arguments given by -rd
names = globals().get("cells", "") or ",".join(catalog.CELLS)
folder = Path(globals().get("out", "") or root / "build" / "gds")
folder.mkdir(parents=True, exist_ok=True)

kit = Kit()
failed = 0
for name in names.split(","):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    try:
        cell = catalog.draw(layout, kit, name)
    except Exception as error:  # report every cell, then fail
        print(f"layout: {name} failed: {error}")
        failed += 1
        continue
    # Flatten so that the GDS holds one cell with the PCells' shapes
    cell.flatten(True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    path = folder / f"{name}.gds"
    layout.write(str(path), options)
    print(f"layout: wrote {path}")
if failed:
    sys.exit(1)
