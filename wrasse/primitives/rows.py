"""Finger rows of matched transistors"""

from dataclasses import dataclass

from .draw import Box
from .sizes import pcell_string

# Bus and wire sizes in nm
BUS = 500
BUS_GAP = 300
BUS_OFFSET = 700
STUB = 260
STRAP = 300
STRAP_PITCH = 700
RING_MARGIN = 600
RING_STRIP = 600

DEVICES = ("pmos", "nmos")


@dataclass(frozen=True)
class Plan:
    """Nets of one row: each member's gate and drain bus, and the bus order.

    Gate buses lie above the row, nearest first. Drain buses lie below it,
    nearest first, and the source bus "S" lies below them all.
    """
    gate_of: dict
    drain_of: dict
    above: tuple
    below: tuple


def height(plan, finger):
    """Height of one row with its buses, and the gap to the next row, in nm."""
    buses = len(plan.above) + len(plan.below) + 1
    gaps = len(plan.above) - 1 + len(plan.below) + 1
    return finger + 2 * BUS_OFFSET + buses * BUS + gaps * BUS_GAP


def place_row(layout, canvas, device_kind, pattern, finger, length, y, plan):
    """Place one PCell row of units with end dummies, gate stubs and buses.

    Each unit is two fingers that share a drain; neighbouring units share a
    source. Return the row's buses by name and the PCell's bounds.
    """
    import klayout.db as db
    if device_kind not in DEVICES:
        raise ValueError(f"unknown device '{device_kind}': use one of {', '.join(DEVICES)}")
    fingers = 2 * len(pattern) + 2
    params = {
        "w": pcell_string(f"{fingers * finger / 1000:g}u", "w"),
        "l": pcell_string(f"{length / 1000:g}u", "l"),
        "ng": pcell_string(str(fingers), "ng"),
    }
    device = layout.create_cell(device_kind, "SG13_dev", params)
    if device is None:
        raise RuntimeError("the kit's SG13_dev library is not loaded "
                           "(run under klayout with KLAYOUT_PATH set to the kit)")
    canvas.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(0, y)))

    # Read columns and gates from the PCell
    metal = sorted({(s.box.left, s.box.right) for s in device.shapes(canvas.index("Metal1")).each()})
    poly = sorted({(s.box.left, s.box.right) for s in device.shapes(canvas.index("GatPoly")).each()})
    if len(metal) != fingers + 1 or len(poly) != fingers:
        raise RuntimeError(f"{device_kind} PCell drew {len(metal)} columns and {len(poly)} gates, "
                           f"expected {fingers + 1} and {fingers}")

    # Assign every gate and column to a bus
    gates = [None]
    columns = ["S"]
    for unit in pattern:
        gates += [plan.gate_of[unit]] * 2
        columns += ["S", plan.drain_of[unit]]
    gates.append(None)
    columns += ["S", "S"]

    top = y + finger
    bottom = y
    levels = {}
    for order, name in enumerate(plan.above):
        levels[name] = top + BUS_OFFSET + order * (BUS + BUS_GAP)
    for order, name in enumerate(tuple(plan.below) + ("S",)):
        levels[name] = bottom - BUS_OFFSET - BUS - order * (BUS + BUS_GAP)
    left = metal[0][0] - 300
    right = metal[-1][1] + 300

    # Gate contacts and stubs
    enclosure = canvas.rule("Cnt_d")
    cut = canvas.rule("Cnt_a")
    contact_bottom = top + 250
    stub_bottom = contact_bottom - 50
    for index, bus in enumerate(gates):
        gate_left, gate_right = poly[index]
        middle = (gate_left + gate_right) // 2
        middle -= middle % canvas.grid
        canvas.box("GatPoly", Box(gate_left, top, gate_right, contact_bottom + cut + enclosure))
        canvas.box("Cont", Box(middle - cut // 2, contact_bottom, middle + cut // 2, contact_bottom + cut))
        if bus is None:
            # Tie the dummy gate to its outer source column
            column = metal[0] if index == 0 else metal[-1]
            canvas.box("Metal1", Box(column[0], top - 10, column[1], stub_bottom + 260))
            canvas.box("Metal1", Box(min(column[0], middle - STUB // 2), stub_bottom,
                                     max(column[1], middle + STUB // 2), stub_bottom + 260))
            continue
        level = levels[bus]
        canvas.box("Metal1", Box(middle - STUB // 2, stub_bottom, middle + STUB // 2, level + BUS))
        canvas.via1(middle, level + BUS // 2)

    # Source and drain columns down to their buses
    for (column_left, column_right), bus in zip(metal, columns):
        middle = (column_left + column_right) // 2
        middle -= middle % canvas.grid
        level = levels[bus]
        canvas.box("Metal1", Box(column_left, level, column_right, bottom + 10))
        canvas.via1(middle, level + BUS // 2)

    bounds = device.bbox()
    buses = {name: Box(left, level, right, level + BUS) for name, level in levels.items()}
    return buses, Box(bounds.left, bounds.bottom + y, bounds.right, bounds.top + y)


def join_rows(canvas, all_buses, nets, extent):
    """Join the rows' buses of each net by a Metal1 strap left of the rows."""
    if len(all_buses) < 2:
        return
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


def draw_buses(canvas, all_buses, labels):
    """Draw every bus and label the bottom row's."""
    for buses in all_buses:
        for box in buses.values():
            canvas.box("Metal2", box)
    for net, label in labels.items():
        box = all_buses[0][net]
        x = (box.left + box.right) // 2
        x -= x % canvas.grid
        canvas.pin("Metal2", Box(x - 500, box.bottom, x + 500, box.top), label)


def surround(canvas, kind, net):
    """Draw the guard ring around everything in the cell."""
    from .ring import draw_ring
    bounds = canvas.cell.bbox()
    inner = Box(bounds.left, bounds.bottom, bounds.right, bounds.top).grow(RING_MARGIN)
    inner = Box(*(value - value % canvas.grid for value in
                  (inner.left, inner.bottom, inner.right, inner.top)))
    return draw_ring(canvas, inner, kind, RING_STRIP, net)


def interleave(counts):
    """Spread members' units evenly along a row, in the order given by counts."""
    places = []
    for order, (member, number) in enumerate(counts.items()):
        for index in range(number):
            places.append(((index + 0.5) / number, order, member))
    return [member for _, _, member in sorted(places)]


def mirrored(counts):
    """A row whose two halves mirror each other, so every centroid is central."""
    for member, number in counts.items():
        if number % 2:
            raise ValueError(f"a mirrored row needs an even number of units of {member}, not {number}")
    half = interleave({member: number // 2 for member, number in counts.items()})
    return half + list(reversed(half))
