"""Resistor arrays with one skewed port"""

from pathlib import Path

from wrasse import netlist


def write(folder, name, port, ohms):
    """Write the cell's schematic with an ideal resistor in series with one port.

    The skew sits between the port and every device that the port feeds, so
    the bench sees the resistor of that port grow by exactly ohms.
    """
    lines = netlist.schematic(name).splitlines()
    inner = f"{port}_skew"
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("XR"):
            fields[1:3] = [inner if node == port else node for node in fields[1:3]]
            line = " ".join(fields)
        out.append(line)
        if line.startswith(".subckt"):
            out.append(f"Rskew {port} {inner} {ohms}")
    if not any(inner in line for line in out if line.startswith("XR")):
        raise ValueError(f"{name} has no port {port}")
    path = Path(folder) / f"{name}_skew_{port}.spice"
    path.write_text("\n".join(out) + "\n")
    return path
