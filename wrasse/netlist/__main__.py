"""Write the primitives' schematics"""

import sys
from pathlib import Path

from . import CELLS, schematic


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m wrasse.netlist FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(schematic(name))
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
