"""PMOS differential pairs"""

from dataclasses import dataclass

from .draw import Box, Canvas
from .ring import draw_ring
from .sizes import count, pcell_string, um_to_nm

STYLES = ("id", "cc")
PORTS = ("d1", "d2", "g1", "g2", "s", "w")

# Bus and wire sizes in nm
BUS = 500
BUS_GAP = 300
STUB = 260
STRAP = 300
STRAP_PITCH = 700
RING_MARGIN = 600
RING_STRIP = 600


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


def place_row(layout, canvas, kit, pattern, finger, length, y, bus_names):
    """Place one PCell row with its gate stubs, dummies and buses; return the buses."""
    import klayout.db as db
    fingers = 2 * len(pattern) + 2
    params = {
        "w": pcell_string(f"{fingers * finger / 1000:g}u", "w"),
        "l": pcell_string(f"{length / 1000:g}u", "l"),
        "ng": pcell_string(str(fingers), "ng"),
    }
    device = layout.create_cell("pmos", "SG13_dev", params)
    if device is None:
        raise RuntimeError("the kit's SG13_dev library is not loaded "
                           "(run under klayout with KLAYOUT_PATH set to the kit)")
    canvas.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(0, y)))

    # Read columns and gates from the PCell
    metal = sorted({(s.box.left, s.box.right) for s in device.shapes(canvas.index("Metal1")).each()})
    poly = sorted({(s.box.left, s.box.right) for s in device.shapes(canvas.index("GatPoly")).each()})
    if len(metal) != fingers + 1 or len(poly) != fingers:
        raise RuntimeError(f"pmos PCell drew {len(metal)} columns and {len(poly)} gates, "
                           f"expected {fingers + 1} and {fingers}")

    # Assign every gate and column to a net
    gates = ["dummy"]
    for unit in pattern:
        gates += [unit, unit]
    gates.append("dummy")
    columns = ["S"]
    for unit in pattern:
        columns += ["S", "D" + unit]
    columns += ["S", "S"]

    near, far = bus_names
    top = y + finger
    bottom = y
    # Bus heights: gates above the row, drains and source below
    levels = {
        "G" + near: top + 700,
        "G" + far: top + 700 + BUS + BUS_GAP,
        "D" + near: bottom - 700 - BUS,
        "D" + far: bottom - 700 - 2 * BUS - BUS_GAP,
        "S": bottom - 700 - 3 * BUS - 2 * BUS_GAP,
    }
    left = metal[0][0] - 300
    right = metal[-1][1] + 300

    # Gate contacts and stubs
    enclosure = canvas.rule("Cnt_d")
    cut = canvas.rule("Cnt_a")
    contact_bottom = top + 250
    for index, net in enumerate(gates):
        gate_left, gate_right = poly[index]
        middle = (gate_left + gate_right) // 2
        middle -= middle % canvas.grid
        canvas.box("GatPoly", Box(gate_left, top, gate_right, contact_bottom + cut + enclosure))
        canvas.box("Cont", Box(middle - cut // 2, contact_bottom, middle + cut // 2, contact_bottom + cut))
        stub_bottom = contact_bottom - 50
        if net == "dummy":
            # Tie the dummy gate to its outer source column
            column = metal[0] if index == 0 else metal[-1]
            canvas.box("Metal1", Box(column[0], top - 10, column[1], stub_bottom + 260))
            canvas.box("Metal1", Box(min(column[0], middle - STUB // 2), stub_bottom,
                                     max(column[1], middle + STUB // 2), stub_bottom + 260))
            continue
        level = levels["G" + net]
        canvas.box("Metal1", Box(middle - STUB // 2, stub_bottom, middle + STUB // 2, level + BUS))
        canvas.via1(middle, level + BUS // 2)

    # Source and drain columns down to their buses
    for (column_left, column_right), net in zip(metal, columns):
        middle = (column_left + column_right) // 2
        middle -= middle % canvas.grid
        level = levels[net]
        canvas.box("Metal1", Box(column_left, level, column_right, bottom + 10))
        canvas.via1(middle, level + BUS // 2)

    bounds = device.bbox()
    buses = {name: Box(left, level, right, level + BUS) for name, level in levels.items()}
    return buses, Box(bounds.left, bounds.bottom + y, bounds.right, bounds.top + y)


def pair_cell(layout, kit, name, style, size):
    """A pair cell inside its n-well ring, with pins d1 d2 g1 g2 s w."""
    finger, length = check_size(kit, size)
    patterns = rows(style, size.units)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    # Rows, each with its own buses; the upper row of cc swaps near and far
    row_pitch = finger + 2 * 700 + 5 * BUS + 3 * BUS_GAP + BUS_GAP
    all_buses = []
    extent = None
    for number, pattern in enumerate(patterns):
        bus_names = ("A", "B") if number % 2 == 0 else ("B", "A")
        buses, bounds = place_row(layout, canvas, kit, pattern, finger, length,
                                  number * row_pitch, bus_names)
        all_buses.append(buses)
        extent = bounds if extent is None else extent.union(bounds)

    # Join the rows' buses by Metal1 straps on the left
    nets = ["GA", "GB", "DA", "DB", "S"]
    if len(patterns) > 1:
        for order, net in enumerate(nets):
            x = extent.left - 600 - order * STRAP_PITCH - STRAP // 2
            x -= x % canvas.grid
            pieces = [buses[net] for buses in all_buses]
            bottom = min(piece.bottom for piece in pieces)
            top = max(piece.top for piece in pieces)
            canvas.box("Metal1", Box(x - STRAP // 2, bottom, x + STRAP // 2, top))
            for piece in pieces:
                canvas.box("Metal2", Box(x - 250, piece.bottom, piece.right, piece.top))
                canvas.via1(x, (piece.bottom + piece.top) // 2)

    # Draw the buses and label the bottom row's
    for buses in all_buses:
        for box in buses.values():
            canvas.box("Metal2", box)
    labels = {"GA": "g1", "GB": "g2", "DA": "d1", "DB": "d2", "S": "s"}
    for net, label in labels.items():
        box = all_buses[0][net]
        x = (box.left + box.right) // 2
        x -= x % canvas.grid
        canvas.pin("Metal2", Box(x - 500, box.bottom, x + 500, box.top), label)

    # N-well ring around everything
    bounds = cell.bbox()
    inner = Box(bounds.left, bounds.bottom, bounds.right, bounds.top).grow(RING_MARGIN)
    inner = Box(*(value - value % canvas.grid for value in
                  (inner.left, inner.bottom, inner.right, inner.top)))
    draw_ring(canvas, inner, "nwell", RING_STRIP, "w")
    return cell
