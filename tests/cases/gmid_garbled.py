"""Broken gm/ID sweep outputs"""

from pathlib import Path

# Clean log of a finished run
LOG = """Circuit: * {name}

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Columns : {columns}
No. of Data Rows : {points}
"""
CASES = ("clean", "error_line", "missing_vector", "not_finite", "short", "truncated")


def _raw(name, vectors, points):
    """An ASCII raw file of a DC sweep, each vector a ramp."""
    lines = [f"Title: * {name}", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index in range(len(vectors)):
            value = f"{1e-3 * (point + 1) * (index + 1):e}"
            lines.append(f" {point}\t{value}" if index == 0 else f"\t{value}")
        lines.append("")
    return "\n".join(lines) + "\n"


def write(folder, case, vectors, points):
    """Write the deck, log and raw file of one broken run; return the deck path."""
    if case not in CASES:
        raise ValueError(f"unknown case {case}: use one of {', '.join(CASES)}")
    name = f"gmid_garbled_{case}"
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n.end\n")
    log = LOG.format(name=name, columns=len(vectors), points=points)
    written = list(vectors)
    count = points
    if case == "error_line":
        log += "Error on line 7 or its substitute:\n"
    elif case == "missing_vector":
        written = written[:-1]
    elif case == "short":
        count = points - 1
    raw = _raw(name, written, count)
    if case == "not_finite":
        # Put a NaN where the last point's last value stands
        head, _, tail = raw.rstrip("\n").rpartition("\t")
        raw = head + "\tnan\n\n"
    elif case == "truncated":
        raw = raw[: len(raw) // 2]
    deck.with_suffix(".log").write_text(log)
    deck.with_suffix(".raw").write_text(raw)
    return deck
