"""Feedforward capacitor study"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..netlist import buffer
from ..sizing.chosen import DEVICES

DECK = Path(__file__).resolve().parents[2] / "benches" / "buffer" / "study" / "small_step.sp"
# Capacitance of cap_cmim per um2, from an ngspice .ac of a 20 x 20 um plate at tt
DENSITY = 1.508e-15
# Feedforward capacitors to compare, in pF
VALUES = (0.3, 0.5, 0.75, 1.0)
# tt and the two extreme corners: process, temperature, resistor and capacitor section
CORNERS = {"tt": ("tt", 27, "typ", "typ"), "ss_cold": ("ss", -40, "wcs", "wcs"),
           "ff_hot": ("ff", 125, "bcs", "bcs")}
LIMIT = 1.5
WORKERS = 2


def chosen_pf():
    plate = DEVICES["feedforward"]
    return plate.width * plate.length * DENSITY * 1e12


def variant(capacitance=None):
    """The buffer's netlist with square feedforward plates of this many pF, or with shorted bars."""
    out = []
    part = None
    for line in buffer.subckt():
        fields = line.split()
        if fields[0] == ".subckt":
            part = fields[1]
        name = fields[0] if part == "adapter" else ""
        if name in ("XFP", "XFN"):
            if capacitance is None:
                continue
            side = math.sqrt(capacitance * 1e-12 / DENSITY)
            line = re.sub(r"w=\S+ l=\S+", f"w={side:.2f}u l={side:.2f}u", line)
        elif name in ("XBP", "XBN") and capacitance is None:
            # Short each bar with an ideal 1 mOhm, for this study only
            first, second = line.split()[1:3]
            line = f"R{name[1:]} {first} {second} 1m"
        out.append(line)
    return "\n".join(out) + "\n"


def settle(label, text, corner, folder):
    folder = Path(folder) / f"{label}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "buffer.spice"
    cell.write_text(text)
    process, temp, res, cap = CORNERS[corner]
    found = spice.run(DECK, [cell], folder, process=process, temp=temp, res=res, cap=cap)
    values = found.get("step_settle_ns")
    if not values or len(values) != 1:
        raise spice.SimulationError(f"{label} at {corner} printed no single step_settle_ns")
    return values[0]


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/study/feedforward")
    cases = {"shorted bars": variant(None), f"chosen {chosen_pf():.2f} pF": variant(chosen_pf())}
    for value in VALUES:
        cases[f"{value:g} pF"] = variant(value)
    jobs = [(label, corner) for label in cases for corner in CORNERS]
    print(f"feedforward: {len(jobs)} runs on {WORKERS} workers in {folder}")
    with ThreadPoolExecutor(WORKERS) as pool:
        times = dict(zip(jobs, pool.map(
            lambda job: settle(job[0].replace(" ", "_"), cases[job[0]], job[1], folder), jobs)))
    # Table of settling times and their ratio to the shorted bars
    print("| Feedforward | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label in cases:
        cells = []
        for corner in CORNERS:
            ratio = times[(label, corner)] / times[("shorted bars", corner)]
            cells.append(f"{times[(label, corner)]:.0f} ns ({ratio:.2f})")
        print(f"| {label} | " + " | ".join(cells) + " |")
    worst = max(times[(label, corner)] / times[("shorted bars", corner)]
                for label in cases if label.startswith("chosen") for corner in CORNERS)
    print(f"feedforward: the chosen capacitor settles within {worst:.2f} times the shorted bars "
          f"at its worst corner, against {LIMIT}")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
