"""Branch currents of the buffer"""

import sys
from pathlib import Path

from .. import spice
from ..netlist import buffer, schematic

# The ff corners with best-case resistors, where the supply current is highest
CORNERS = {"ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
LEVEL = 1.15
IBIAS = 1e-6


def supplied():
    """Each MOS device with its drain or source on vdd: part instance, device instance, model."""
    return [(instance, fields[0], fields[5]) for instance, fields in buffer.device_lines()
            if fields[5] in buffer.MODEL.values() and "vdd" in (fields[1], fields[3])]


def deck(devices):
    """An operating point in unity gain at the input level, printing each device's current."""
    lines = ["Buffer branch currents",
             "Vdd vdd 0 {vdd}", "Ib vdd ibias 1u", f"Vin inp 0 {LEVEL}",
             "X1 inp out out ibias vdd 0 buffer", "Cl out 0 5p", ".control", "op"]
    for number, (instance, device, model) in enumerate(devices):
        lines.append(f"let branch_{number} = abs(@n.x1.{instance.lower()}.{device.lower()}."
                     f"n{model}[ids]) * 1e6")
        lines.append(f"print branch_{number}")
    lines += ["let supply_ua = -i(Vdd) * 1e6", "print supply_ua",
              "let input_ua = -i(Vin) * 1e6", "print input_ua", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/study/branches")
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "buffer.spice"
    cell.write_text(schematic(buffer.NAME))
    devices = supplied()
    bench = folder / "branches.sp"
    bench.write_text(deck(devices))
    results = {}
    for corner, (process, temp) in CORNERS.items():
        print(f"branches: operating point at {corner}, bcs resistors and capacitors, input {LEVEL} V")
        results[corner] = spice.run(bench, [cell], folder / corner, process=process, temp=temp,
                                    res="bcs", cap="bcs")
    # Table in uA, one row per device fed from vdd
    print("| Part | Device | " + " | ".join(f"{corner} (uA)" for corner in CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for number, (instance, device, _) in enumerate(devices):
        values = " | ".join(f"{results[c][f'branch_{number}'][0]:.2f}" for c in CORNERS)
        print(f"| {instance[1:]} | {device[1:]} | {values} |")
    # The Vref divider is the rest
    for corner in CORNERS:
        total = results[corner]["supply_ua"][0]
        named = sum(results[corner][f"branch_{number}"][0] for number in range(len(devices)))
        print(f"branches: {corner}: supply {total:.2f} uA, devices above {named:.2f} uA, "
              f"ibias {IBIAS * 1e6:.0f} uA, rest {total - named - IBIAS * 1e6:.2f} uA, "
              f"into inp {results[corner]['input_ua'][0]:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
