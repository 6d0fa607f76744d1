"""Small layouts for the layout check"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wrasse.pdk import Kit  # noqa: E402
from wrasse.primitives.draw import Box, Canvas  # noqa: E402
from wrasse.primitives.ring import draw_ring  # noqa: E402

# Finger sizes in nm: diffusion column, gate length, finger width
COLUMN = 600
LENGTH = 500
WIDTH = 1000
PITCH = COLUMN + LENGTH
RING_MARGIN = 600
RING_STRIP = 600

# Sizes of the two wiring styles: stub width, bus height, bus pitch
LOW = {"stub": 200, "bus": 400, "pitch": 800, "layers": ("Metal1", "Metal2")}
HIGH = {"stub": 2000, "bus": 2000, "pitch": 4000, "layers": ("TopMetal1", "TopMetal2")}

# A pair row of two-finger units, A and B mirrored about the centre
PAIR = "D AA BB BB AA D".replace(" ", "")


def new_canvas(kit, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    return layout, cell, Canvas(layout, cell, kit)


def via(canvas, style, x, y):
    """A cut between the stub layer and the bus layer."""
    if style is LOW:
        canvas.via1(x, y)
    else:
        canvas.box("TopVia2", Box(x - 450, y - 450, x + 450, y + 450))


def wire(canvas, stubs, labels, style=LOW):
    """Join stubs to one bus per net and direction, and label the nets.

    Each stub is (x, y, net, direction): a stub-layer wire from y up (+1) or
    down (-1) to its net's bus. A net with buses on both sides gets a strap on
    the left that joins them.
    """
    stub_layer, bus_layer = style["layers"]
    half = style["stub"] // 2
    ups = [stub for stub in stubs if stub[3] > 0]
    downs = [stub for stub in stubs if stub[3] < 0]
    up_nets = list(dict.fromkeys(net for _, _, net, _ in ups))
    down_nets = list(dict.fromkeys(net for _, _, net, _ in downs))
    both = [net for net in up_nets if net in down_nets]
    first_x = min(x for x, _, _, _ in stubs)
    last_x = max(x for x, _, _, _ in stubs)
    strap_x = [first_x - 2 * style["pitch"] - index * style["pitch"] for index in range(len(both))]
    bus_left = (min(strap_x) if strap_x else first_x) - style["pitch"]
    bus_right = last_x + style["pitch"]

    # Bus levels beyond everything drawn, nearest first
    levels = {}
    bounds = canvas.cell.bbox()
    if ups:
        top = bounds.top + style["pitch"]
        for index, net in enumerate(up_nets):
            levels[(net, 1)] = top + index * style["pitch"]
    if downs:
        bottom = bounds.bottom - style["pitch"] - style["bus"]
        for index, net in enumerate(down_nets):
            levels[(net, -1)] = bottom - index * style["pitch"]

    # Draw the buses
    for (net, _), level in levels.items():
        canvas.box(bus_layer, Box(bus_left, level, bus_right, level + style["bus"]))

    # Draw each stub to its bus, with its cut
    for x, y, net, direction in stubs:
        level = levels[(net, direction)]
        if direction > 0:
            canvas.box(stub_layer, Box(x - half, y, x + half, level + style["bus"]))
        else:
            canvas.box(stub_layer, Box(x - half, level, x + half, y))
        via(canvas, style, x, level + style["bus"] // 2)

    # Strap nets that have buses on both sides
    for x, net in zip(strap_x, both):
        low, high = levels[(net, -1)], levels[(net, 1)]
        canvas.box(stub_layer, Box(x - half, low, x + half, high + style["bus"]))
        via(canvas, style, x, low + style["bus"] // 2)
        via(canvas, style, x, high + style["bus"] // 2)

    # Label each net once, on its lowest bus
    for net in labels:
        keys = [key for key in ((net, -1), (net, 1)) if key in levels]
        if not keys:
            continue
        level = levels[keys[0]]
        middle = (bus_left + bus_right) // 2
        middle -= middle % canvas.grid
        canvas.pin(bus_layer, Box(middle - 400, level, middle + 400, level + style["bus"]), net)


def mos_row(canvas, x0, y0, gates, columns, shifts=None):
    """Draw plain fingers over one diffusion polygon and return their stubs.

    gates names each gate's net, columns each diffusion column's net, and
    shifts moves single gates right by the given nm.
    """
    if len(columns) != len(gates) + 1:
        raise ValueError("a row needs one diffusion column more than it has gates")
    shifts = shifts or {}
    right = x0 + len(gates) * LENGTH + len(columns) * COLUMN
    canvas.box("Activ", Box(x0, y0, right, y0 + WIDTH))
    stubs = []
    for index, net in enumerate(gates):
        left = x0 + COLUMN + index * PITCH + shifts.get(index, 0)
        middle = left + LENGTH // 2
        canvas.box("GatPoly", Box(left, y0 - 200, left + LENGTH, y0 + WIDTH + 600))
        canvas.box("Cont", Box(middle - 80, y0 + WIDTH + 300, middle + 80, y0 + WIDTH + 460))
        canvas.box("Metal1", Box(middle - 130, y0 + WIDTH + 230, middle + 130, y0 + WIDTH + 530))
        stubs.append((middle, y0 + WIDTH + 230, net, 1))
    for index, net in enumerate(columns):
        middle = x0 + index * PITCH + COLUMN // 2
        for bottom in (y0 + 150, y0 + 690):
            canvas.box("Cont", Box(middle - 80, bottom, middle + 80, bottom + 160))
        canvas.box("Metal1", Box(middle - 100, y0 + 80, middle + 100, y0 + WIDTH - 80))
        stubs.append((middle, y0 + WIDTH - 80, net, -1))
    return stubs


def pattern_row(pattern, names):
    """Gate and column nets of a row of two-finger units with a shared source s.

    pattern holds one letter a finger ("D" for a dummy); names maps a letter to
    its (gate, drain) nets. The two fingers of a unit share their drain.
    """
    gates = ["s" if letter == "D" else names[letter][0] for letter in pattern]
    columns = ["s"]
    run = 0
    for index, letter in enumerate(pattern):
        run = run + 1 if index and pattern[index - 1] == letter else 0
        if letter == "D" or run % 2:
            columns.append("s")
        else:
            columns.append(names[letter][1])
    return gates, columns


def ringed(canvas, kind="sub", net="sub"):
    """Draw a closed tap ring around everything drawn so far."""
    bounds = canvas.cell.bbox()
    inner = Box(bounds.left, bounds.bottom, bounds.right, bounds.top).grow(RING_MARGIN)
    inner = Box(*(value - value % canvas.grid for value in
                  (inner.left, inner.bottom, inner.right, inner.top)))
    return draw_ring(canvas, inner, kind, RING_STRIP, net)


def pmos_well(canvas):
    """Mark the drawn diffusion p+ and put it in an n-well of its own."""
    bounds = db.Region(canvas.cell.shapes(canvas.index("Activ"))).bbox()
    row = Box(bounds.left, bounds.bottom, bounds.right, bounds.top)
    canvas.box("pSD", row.grow(300))
    canvas.box("NWell", row.grow(600))


def pair_cell(kit, pattern=PAIR, shifts=None, names=None, ring=True, pmos=False,
              ring_kind="sub"):
    names = names or {"A": ("g1", "d1"), "B": ("g2", "d2")}
    layout, cell, canvas = new_canvas(kit)
    gates, columns = pattern_row(pattern, names)
    stubs = mos_row(canvas, 0, 0, gates, columns, shifts)
    if pmos:
        pmos_well(canvas)
    labels = sorted({net for _, _, net, _ in stubs})
    wire(canvas, stubs, labels)
    if ring:
        ringed(canvas, ring_kind, "w" if ring_kind == "nwell" else "sub")
    return layout, cell, canvas


def cut(cell, canvas, box, names=("Activ", "Cont", "Metal1", "pSD")):
    """Remove a box from the named layers."""
    for name in names:
        index = canvas.index(name)
        kept = db.Region(cell.shapes(index)) - db.Region(db.Box(box.left, box.bottom,
                                                                box.right, box.top))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def right_side(cell):
    """A one-grid slice across the right side of the ring, at mid height."""
    bounds = cell.bbox()
    middle = (bounds.bottom + bounds.top) // 2
    middle -= middle % 5
    return Box(bounds.right - RING_STRIP - 100, middle, bounds.right + 100, middle + 5)


# Resistor bars
BAR = 1000
BAR_LENGTH = 4000
BAR_PITCH = 2000


def bar_row(canvas, x0, y0, ends, poly_body):
    """Draw plain rppd bars, one per (top net, bottom net), and return their stubs.

    The kit's rppd draws GatPoly only at the heads; poly_body draws it through
    the body as well.
    """
    stubs = []
    for index, (top, bottom) in enumerate(ends):
        left = x0 + index * BAR_PITCH
        body = Box(left, y0, left + BAR, y0 + BAR_LENGTH)
        middle = left + BAR // 2
        if poly_body:
            canvas.box("GatPoly", Box(left, y0 - 430, left + BAR, y0 + BAR_LENGTH + 430))
        else:
            canvas.box("GatPoly", Box(left, y0 - 430, left + BAR, y0))
            canvas.box("GatPoly", Box(left, y0 + BAR_LENGTH, left + BAR, y0 + BAR_LENGTH + 430))
        canvas.box("PolyRes", body)
        canvas.box("SalBlock", body.grow(200, 0))
        canvas.box("pSD", Box(left - 180, y0 - 610, left + BAR + 180, y0 + BAR_LENGTH + 610))
        for y in (y0 - 360, y0 + BAR_LENGTH + 200):
            canvas.box("Cont", Box(middle - 80, y, middle + 80, y + 160))
        canvas.box("Metal1", Box(left + 20, y0 - 430, left + BAR - 20, y0 - 130))
        canvas.box("Metal1", Box(left + 20, y0 + BAR_LENGTH + 130, left + BAR - 20,
                                 y0 + BAR_LENGTH + 430))
        stubs.append((middle, y0 + BAR_LENGTH + 130, top, 1))
        stubs.append((middle, y0 - 130, bottom, -1))
    return stubs


def resistor_cell(kit, ends, labels, poly_body=False):
    layout, cell, canvas = new_canvas(kit)
    stubs = bar_row(canvas, 0, 0, ends, poly_body)
    wire(canvas, stubs, labels)
    ringed(canvas)
    return layout, cell, canvas


# MIM units
UNIT = 4000
UNIT_PITCH = 6000


def mim_cell(kit, tops, shifts=None):
    """A row of MIM units over one labelled Metal5 plate "bot".

    tops names each unit's top net; a unit whose top is "bot" is a dummy,
    tied down to the plate by a TopVia1 beside it.
    """
    shifts = shifts or {}
    layout, cell, canvas = new_canvas(kit)
    stubs = []
    right = (len(tops) - 1) * UNIT_PITCH + UNIT
    canvas.box("Metal5", Box(-1000, -6000, right + 1000, UNIT + 1000))
    for index, net in enumerate(tops):
        left = index * UNIT_PITCH + shifts.get(index, 0)
        middle = left + UNIT // 2
        canvas.box("MIM", Box(left, 0, left + UNIT, UNIT))
        canvas.box("Vmim", Box(middle - 210, UNIT // 2 - 210, middle + 210, UNIT // 2 + 210))
        canvas.box("TopMetal1", Box(left + 480, 480, left + UNIT - 480, UNIT - 480))
        if net == "bot":
            # Tie the dummy's top plate to the plate below
            canvas.box("TopMetal1", Box(middle - 1000, -4500, middle + 1000, 480))
            canvas.box("TopVia1", Box(middle - 210, -4000, middle + 210, -3580))
            continue
        stubs.append((middle, UNIT - 480, net, 1))
    wire(canvas, stubs, sorted({net for _, _, net, _ in stubs}), HIGH)
    canvas.pin("Metal5", Box(-1000, -6000, 1000, -5000), "bot")
    ringed(canvas)
    return layout, cell, canvas


def write(folder, kit=None):
    """Write each case as CASE.gds in the folder and return their paths."""
    kit = kit or Kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}

    def save(name, layout):
        (top,) = layout.top_cells()
        top.name = name
        path = folder / f"{name}.gds"
        layout.write(str(path))
        paths[name] = path

    # A pair row with dummies, centred and ringed
    layout, cell, canvas = pair_cell(kit)
    save("pair", layout)

    # A one-grid gap through the ring's right side, on every ring layer
    layout, cell, canvas = pair_cell(kit)
    cut(cell, canvas, right_side(cell))
    save("ring_gap", layout)

    # A one-grid gap through the ring's Metal1 only
    layout, cell, canvas = pair_cell(kit)
    cut(cell, canvas, right_side(cell), ("Metal1",))
    save("ring_metal_gap", layout)

    # Rings of the wrong kind and of the right one
    layout, cell, canvas = pair_cell(kit, pmos=True)
    save("pmos_in_ptap", layout)
    layout, cell, canvas = pair_cell(kit, pmos=True, ring_kind="nwell")
    save("pmos_in_ntap", layout)
    layout, cell, canvas = pair_cell(kit, ring_kind="nwell")
    save("nmos_in_ntap", layout)

    # The left dummy left out
    layout, cell, canvas = pair_cell(kit, PAIR[1:])
    save("no_left_dummy", layout)

    # One A finger of four moved right: A's centroid moves a quarter of it
    layout, cell, canvas = pair_cell(kit, shifts={1: 20})
    save("one_step", layout)
    layout, cell, canvas = pair_cell(kit, shifts={1: 40})
    save("two_steps", layout)

    # Three unequal members, listed in both orders along the row
    names = {"A": ("g1", "d1"), "B": ("g2", "d2"), "C": ("g3", "d3")}
    layout, cell, canvas = pair_cell(kit, "DBBAACCCCD", names=names)
    save("three_forward", layout)
    layout, cell, canvas = pair_cell(kit, "DCCCCAABBD", names=names)
    save("three_reverse", layout)

    # Two ringed pairs, off by one and by two grid steps, in both orders
    for name, order in (("two_groups", (20, 40)), ("two_groups_swapped", (40, 20))):
        layout, cell, canvas = new_canvas(kit)
        for number, shift in enumerate(order):
            part = layout.create_cell(f"part{number}")
            part_canvas = Canvas(layout, part, kit)
            gates, columns = pattern_row(PAIR, {"A": (f"g{number}a", f"d{number}a"),
                                                "B": (f"g{number}b", f"d{number}b")})
            stubs = mos_row(part_canvas, 0, 0, gates, columns, {1: shift})
            wire(part_canvas, stubs, sorted({net for _, _, net, _ in stubs}))
            ringed(part_canvas, "sub", f"sub{number}")
            cell.insert(db.CellInstArray(part.cell_index(), db.Trans(0, number * 20000)))
        cell.flatten(True)
        save(name, layout)

    # One member only
    layout, cell, canvas = pair_cell(kit, "DAAAAD")
    save("one_member", layout)

    # A ring and nothing in it
    layout, cell, canvas = new_canvas(kit)
    draw_ring(canvas, Box(0, 0, 10000, 5000), "sub", RING_STRIP, "sub")
    save("no_devices", layout)

    # rppd bars: two resistors from a and c to b, dummies tied to b
    ends = [("b", "b"), ("a", "b"), ("c", "b"), ("c", "b"), ("a", "b"), ("b", "b")]
    layout, cell, canvas = resistor_cell(kit, ends, ["a", "b", "c"], poly_body=True)
    save("resistors", layout)

    # Two bars in series through an unlabelled middle net m, beside two single bars
    ends = [("b", "b"), ("a", "m"), ("c", "b"), ("c", "b"), ("b", "m"), ("b", "b")]
    layout, cell, canvas = resistor_cell(kit, ends, ["a", "b", "c"])
    save("resistor_chain", layout)

    # MIM units, centred, and with one unit moved 20 nm
    tops = ["bot", "t1", "t2", "t2", "t1", "bot"]
    layout, cell, canvas = mim_cell(kit, tops)
    save("capacitors", layout)
    layout, cell, canvas = mim_cell(kit, tops, {1: 20})
    save("capacitors_shifted", layout)

    # A garbled file
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled layout")
    paths["garbled"] = folder / "garbled.gds"
    return paths


if __name__ == "__main__":
    for name, path in write(sys.argv[1] if len(sys.argv) > 1 else "build/cases/layout").items():
        print(f"case {name}: {path}")
