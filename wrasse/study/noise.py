"""Output noise study"""

import sys
from pathlib import Path

from .. import spice
from ..netlist import buffer, schematic

DECK = Path(__file__).resolve().parents[2] / "benches" / "buffer" / "study" / "noise.sp"
INPUTS = (0.05, 0.6, 1.15)


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/study/noise")
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "buffer.spice"
    cell.write_text(schematic(buffer.NAME))
    print(f"noise: .noise of the schematic in unity gain at tt, inputs {INPUTS} V")
    found = spice.run(DECK, [cell], folder / "tt", res="typ", cap="typ")
    values = found.get("out_rms_uv", [])
    if len(values) != len(INPUTS):
        raise spice.SimulationError(f"noise: {len(values)} values of out_rms_uv, not {len(INPUTS)}")
    for level, value in zip(INPUTS, values):
        print(f"noise: input {level} V, {value:.0f} uV rms from 1 kHz to 100 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
