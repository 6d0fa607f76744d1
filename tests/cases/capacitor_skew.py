"""Capacitor arrays with one skewed port"""

from pathlib import Path

from wrasse import netlist
from wrasse.primitives import capacitor


def write(folder, name, port, farads):
    """Write the cell's schematic with an ideal capacitor from one top plate to bot.

    The skew sits in parallel with the port's units, so the bench sees the
    capacitance of that port grow by exactly farads.
    """
    if port not in capacitor.NETS.values():
        raise ValueError(f"{name} has no top plate {port}")
    out = []
    for line in netlist.schematic(name).splitlines():
        out.append(line)
        if line.startswith(".subckt"):
            out.append(f"Cskew {port} bot {farads!r}")
    path = Path(folder) / f"{name}_skew_{port}.spice"
    path.write_text("\n".join(out) + "\n")
    return path
