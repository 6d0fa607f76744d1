"""PMOS differential pairs"""

from dataclasses import dataclass

from . import rows as rows_module
from .draw import Canvas
from .sizes import count, um_to_nm

STYLES = ("id", "cc")
PORTS = ("d1", "d2", "g1", "g2", "s", "w")


@dataclass(frozen=True)
class PairSize:
    """Finger width and length in um, and units of two fingers per device and row."""
    finger_width: float
    length: float
    units: int


SIZES = {
    "id": {
        "s": PairSize(1.0, 0.5, 2),
        "m": PairSize(2.0, 1.0, 4),
        "l": PairSize(4.0, 1.0, 8),
    },
    "cc": {
        "s": PairSize(1.0, 0.5, 1),
        "m": PairSize(2.0, 1.0, 2),
        "l": PairSize(4.0, 1.0, 4),
    },
}


def unit_pattern(units):
    """One row of 2 x units units, A and B alternating and mirrored about the centre.

    The mirror makes the centroids of A and B coincide on the row.
    """
    half = ["A" if index % 2 == 0 else "B" for index in range(units)]
    return half + list(reversed(half))


def swapped(pattern):
    return ["B" if unit == "A" else "A" for unit in pattern]


def rows(style, units):
    """Unit patterns of every row, bottom row first."""
    if style == "id":
        if units % 2:
            raise ValueError(f"an interdigitated row needs an even number of units "
                             f"per device, not {units}")
        return [unit_pattern(units)]
    if style == "cc":
        # Each row holds half of every device, the upper row swapped
        first = unit_pattern(units) if units % 2 == 0 else ["A", "B"] * units
        return [first, swapped(first)]
    raise ValueError(f"unknown pair style '{style}': use one of {', '.join(STYLES)}")


@dataclass(frozen=True)
class Device:
    """One device of the pair as the schematic sees it."""
    name: str
    drain: str
    gate: str
    width: float
    length: float
    fingers: int


def devices(style, size):
    """The two devices of a pair, with total width and fingers."""
    fingers = 2 * size.units * (1 if style == "id" else 2)
    width = round(fingers * size.finger_width, 6)
    return [Device("XA", "d1", "g1", width, size.length, fingers),
            Device("XB", "d2", "g2", width, size.length, fingers)]


def check_size(kit, size):
    """Refuse a garbled size with a clear message and return the nm values."""
    finger = um_to_nm(kit, size.finger_width, "finger width")
    length = um_to_nm(kit, size.length, "gate length")
    count(size.units, "units per device and row")
    if length < 300:
        raise ValueError(f"gate length of {size.length} um is below 0.3 um, "
                         "where a gate contact no longer fits")
    if finger < 300:
        raise ValueError(f"finger width of {size.finger_width} um is below 0.3 um")
    return finger, length


def pair_cell(layout, kit, name, style, size):
    """A pair cell inside its n-well ring, with pins d1 d2 g1 g2 s w."""
    finger, length = check_size(kit, size)
    patterns = rows(style, size.units)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    # Rows, each with its own buses; the upper row of cc swaps near and far
    all_buses = []
    extent = None
    y = 0
    for number, pattern in enumerate(patterns):
        near, far = ("A", "B") if number % 2 == 0 else ("B", "A")
        plan = rows_module.Plan(gate_of={"A": "GA", "B": "GB"}, drain_of={"A": "DA", "B": "DB"},
                                above=("G" + near, "G" + far), below=("D" + near, "D" + far))
        buses, bounds = rows_module.place_row(layout, canvas, "pmos", pattern, finger, length, y, plan)
        y += rows_module.height(plan, finger)
        all_buses.append(buses)
        extent = bounds if extent is None else extent.union(bounds)

    # Straps, buses, pins and the n-well ring
    rows_module.join_rows(canvas, all_buses, ["GA", "GB", "DA", "DB", "S"], extent)
    rows_module.draw_buses(canvas, all_buses, {"GA": "g1", "GB": "g2", "DA": "d1", "DB": "d2", "S": "s"})
    rows_module.surround(canvas, "nwell", "w")
    return cell
