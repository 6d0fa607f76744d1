# Routed test cell
# Run as: klayout -zz -r layout/route_demo.py [-rd out=build/gds]

import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

import klayout.db as db  # noqa: E402

from wrasse.pdk import Kit  # noqa: E402
from wrasse.route import RouteError, demo  # noqa: E402

# Read the arguments given by -rd
folder = Path(globals().get("out", "") or root / "build" / "gds")
folder.mkdir(parents=True, exist_ok=True)
path = folder / f"{demo.NAME}.gds"

# Remove a stale result, so that a failed run leaves no layout behind
path.unlink(missing_ok=True)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
start = time.process_time()
try:
    top, routing = demo.build(layout, Kit())
except RouteError as error:
    print(f"route: {demo.NAME} failed: {error}")
    sys.exit(1)
print(f"route: {demo.NAME} routed {len(routing.nets)} nets in "
      f"{time.process_time() - start:.1f} s of processor time")
grid = routing.grid
print(f"route: grid of {grid.nx} x {grid.ny} crossings on 4 layers, "
      f"{len(routing.router.vias)} vias, {len(routing.router.pin_cuts)} cuts onto pins, "
      f"{len(routing.shields)} shield pieces with {len(routing.ties)} ties to the ring")

# Flatten so that the GDS holds one cell
top.flatten(True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(str(path), options)
print(f"layout: wrote {path}")
