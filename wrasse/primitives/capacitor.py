"""Capacitor arrays"""

from dataclasses import dataclass

from .draw import Box, Canvas
from .ring import draw_ring
from .sizes import count, pcell_string, um_to_nm

PORTS = ("a", "b", "bot", "sub")
NETS = {"A": "a", "B": "b"}

# Geometry in nm
GAP = 3000            # MIM to MIM, the same everywhere, dummies included
SPLIT = 600           # bottom plate to dummy frame, Mn.f
COVER = 60            # top plate beyond its MIM, the PCell's largest overhang
FRAME = 2400          # dummy bottom plate beyond the outer dummies' MIM
BRIDGE = 2000         # TopMetal1 joint between units of one column
LANE = 2000           # TopMetal2 lane from a column to its bus
BUS = 3000            # TopMetal2 bus height
BUS_GAP = 1000        # dummy frame to bus
TAB = 2000            # TopMetal1 tab that ties a dummy's top plate down
TAB_REACH = 2300      # tab end beyond the dummy's MIM
TAB_VIA = 1400        # TopVia1 beyond the dummy's MIM
PAD = 1000            # via stack pads
STRAP = 500           # Metal1 strap from a via stack to the ring
BOT_REACH = 3000      # bottom plate's Metal4 pin beyond the dummy frame
BOT_WIDTH = 1000
RING_MARGIN = 1000
RING_STRIP = 1000

# Unit side limits in nm: a top-plate via and a bridge fit, and MIM.g
MINIMUM_SIDE = 4000
MAXIMUM_SIDE = 75000


@dataclass(frozen=True)
class ArraySize:
    """Unit MIM side in um, active rows, and the capacitor of each active column.

    A column holds units of one capacitor only, so that each column's top-plate
    wiring is drawn alike. The lanes of a and b leave in opposite directions, so
    their wiring to the bottom plate is close to the unit count but not equal.
    """
    side: float
    rows: int
    columns: str


CELLS = {
    # 1:1, about 0.15 pF each
    "caparray_s": ArraySize(5.0, 2, "ABBA"),
    # 2:3, about 0.78 and 1.17 pF, the span of the buffer's Miller capacitor
    "caparray_m": ArraySize(8.0, 4, "BABAB"),
    # 1:2, about 1.8 and 3.6 pF
    "caparray_l": ArraySize(10.0, 6, "BABBAB"),
}


def check_pattern(columns):
    """Refuse a column pattern that has no common centroid."""
    if not isinstance(columns, str) or not columns:
        raise ValueError(f"column pattern must be a string of A and B, not {columns!r}")
    if set(columns) - set(NETS):
        raise ValueError(f"column pattern {columns!r} may hold only A and B")
    if set(columns) != set(NETS):
        raise ValueError(f"column pattern {columns!r} must hold both A and B")
    if columns != columns[::-1]:
        raise ValueError(f"column pattern {columns!r} is not symmetric, "
                         "so the centroids of A and B do not coincide")
    return columns


def check_size(kit, size):
    """Refuse a garbled size with a clear message and return side (nm), rows, columns."""
    side = um_to_nm(kit, size.side, "unit side")
    rows = count(size.rows, "active rows")
    columns = check_pattern(size.columns)
    if side < MINIMUM_SIDE:
        raise ValueError(f"unit side of {size.side} um is below {MINIMUM_SIDE / 1000:g} um, "
                         "where the top-plate via and the column bridge no longer fit")
    if side > MAXIMUM_SIDE:
        raise ValueError(f"unit side of {size.side} um is above {MAXIMUM_SIDE / 1000:g} um, "
                         "the largest MIM of rule MIM.g")
    return side, rows, columns


def units(size):
    """Active units of a and b."""
    check_pattern(size.columns)
    count(size.rows, "active rows")
    return {NETS[net]: size.columns.count(net) * size.rows for net in NETS}


def ratio(size):
    """Nominal ratio C(b) / C(a)."""
    found = units(size)
    return found["b"] / found["a"]


def unit_parameters(side):
    """Parameters of the kit's cmim PCell for a square unit of side '5u'."""
    return {"w": pcell_string(side, "w"), "l": pcell_string(side, "l")}


def side_text(side):
    """A side in nm as the PCell and the schematic write it."""
    return f"{side / 1000:g}u"


def snap(canvas, value):
    return value - value % canvas.grid


def via_stack(canvas, x, y):
    """Metal5 down to Metal1 at (x, y) through 2 x 2 cuts on every level."""
    half = PAD // 2
    pad = Box(x - half, y - half, x + half, y + half)
    for layer in ("Metal4", "Metal3", "Metal2", "Metal1"):
        canvas.box(layer, pad)
    for layer, size, space in (("Via4", "Vn_a", "Vn_b"), ("Via3", "Vn_a", "Vn_b"),
                               ("Via2", "Vn_a", "Vn_b"), ("Via1", "V1_a", "V1_b")):
        canvas.cuts(layer, pad, canvas.rule(size), canvas.rule(space), 100)
    return pad


def cell(layout, kit, name, size):
    """A caparray cell inside its substrate ring, with pins a b bot sub."""
    import klayout.db as db
    side, rows, columns = check_size(kit, size)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    unit = layout.create_cell("cmim", "SG13_dev", unit_parameters(side_text(side)))
    if unit is None:
        raise RuntimeError("the kit's SG13_dev library is not loaded "
                           "(run under klayout with KLAYOUT_PATH set to the kit)")
    mim = [shape.box for shape in unit.shapes(canvas.index("MIM")).each()]
    if len(mim) != 1 or (mim[0].left, mim[0].bottom, mim[0].right, mim[0].top) != (0, 0, side, side):
        raise RuntimeError(f"cmim PCell drew MIM {mim}, expected one {side} nm square at the origin")

    # Grid of units, active ones inside a ring of dummies
    pitch = side + GAP
    total_columns, total_rows = len(columns) + 2, rows + 2
    for i in range(total_columns):
        for j in range(total_rows):
            x, y = i * pitch, j * pitch
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
            # Cover the whole MIM with the top plate, whatever the PCell's via rounding
            canvas.box("TopMetal1", Box(x - COVER, y - COVER, x + side + COVER, y + side + COVER))
    right = (total_columns - 1) * pitch + side
    top = (total_rows - 1) * pitch + side

    # Bottom plates: one sheet under the active units, a frame under the dummies
    enclosure = canvas.rule("Mim_c")
    active = Box(pitch, pitch, len(columns) * pitch + side, rows * pitch + side)
    sheet = active.grow(GAP - enclosure - SPLIT)
    canvas.box("Metal5", sheet)
    outer = Box(-FRAME, -FRAME, right + FRAME, top + FRAME)
    hole = active.grow(GAP - enclosure)
    for piece in (Box(outer.left, outer.bottom, outer.right, hole.bottom),
                  Box(outer.left, hole.top, outer.right, outer.top),
                  Box(outer.left, hole.bottom, hole.left, hole.top),
                  Box(hole.right, hole.bottom, outer.right, hole.top)):
        canvas.box("Metal5", piece)

    # Dummy top plates: a tab outward to a TopVia1 on the frame
    cut = canvas.rule("TV1_a")
    for i in range(total_columns):
        for j in range(total_rows):
            if 0 < i < total_columns - 1 and 0 < j < total_rows - 1:
                continue
            x, y = i * pitch, j * pitch
            middle_x, middle_y = snap(canvas, x + side // 2), snap(canvas, y + side // 2)
            if j == 0:
                tab = Box(middle_x - TAB // 2, y - TAB_REACH, middle_x + TAB // 2, y)
                via = Box(middle_x - cut // 2, y - TAB_VIA - cut, middle_x + cut // 2, y - TAB_VIA)
            elif j == total_rows - 1:
                tab = Box(middle_x - TAB // 2, y + side, middle_x + TAB // 2, y + side + TAB_REACH)
                via = Box(middle_x - cut // 2, y + side + TAB_VIA, middle_x + cut // 2, y + side + TAB_VIA + cut)
            elif i == 0:
                tab = Box(x - TAB_REACH, middle_y - TAB // 2, x, middle_y + TAB // 2)
                via = Box(x - TAB_VIA - cut, middle_y - cut // 2, x - TAB_VIA, middle_y + cut // 2)
            else:
                tab = Box(x + side, middle_y - TAB // 2, x + side + TAB_REACH, middle_y + TAB // 2)
                via = Box(x + side + TAB_VIA, middle_y - cut // 2, x + side + TAB_VIA + cut, middle_y + cut // 2)
            canvas.box("TopMetal1", tab)
            canvas.box("TopVia1", via)

    # Active columns: bridges between units, one TopVia2 and a lane to the bus
    via2 = canvas.rule("TV2_a")
    lane_top = outer.top + BUS_GAP + BUS
    lane_bottom = outer.bottom - BUS_GAP - BUS
    centres = {"A": [], "B": []}
    for index, net in enumerate(columns):
        i = index + 1
        x = snap(canvas, i * pitch + side // 2)
        centres[net].append(x)
        for j in range(1, rows):
            canvas.box("TopMetal1", Box(x - BRIDGE // 2, j * pitch + side, x + BRIDGE // 2, (j + 1) * pitch))
        # A leaves from its top unit upward, B from its bottom unit downward, alike
        if net == "A":
            y = snap(canvas, rows * pitch + side // 2)
            lane = Box(x - LANE // 2, y - LANE // 2, x + LANE // 2, lane_top)
        else:
            y = snap(canvas, pitch + side // 2)
            lane = Box(x - LANE // 2, lane_bottom, x + LANE // 2, y + LANE // 2)
        canvas.box("TopVia2", Box(x - via2 // 2, y - via2 // 2, x + via2 // 2, y + via2 // 2))
        canvas.box("TopMetal2", lane)

    # Buses and their pins
    for net, (bottom, top_edge) in (("A", (outer.top + BUS_GAP, lane_top)),
                                    ("B", (lane_bottom, outer.bottom - BUS_GAP))):
        xs = centres[net]
        bus = Box(min(xs) - LANE // 2, bottom, max(xs) + LANE // 2, top_edge)
        canvas.box("TopMetal2", bus)
        middle = snap(canvas, (bus.left + bus.right) // 2)
        canvas.pin("TopMetal2", Box(middle - LANE // 2, bus.bottom, middle + LANE // 2, bus.top), NETS[net])

    # Bottom plate out on Metal4 under the left dummies, from the first inner gap
    gap_x = snap(canvas, pitch + side + GAP // 2)
    middle_row = (rows + 1) // 2
    y = snap(canvas, middle_row * pitch + side // 2)
    strip = Box(outer.left - BOT_REACH, y - BOT_WIDTH // 2, gap_x + 400, y + BOT_WIDTH // 2)
    canvas.box("Metal4", strip)
    canvas.cuts("Via4", Box(gap_x - 300, y - BOT_WIDTH // 2, gap_x + 300, y + BOT_WIDTH // 2),
                canvas.rule("Vn_a"), canvas.rule("Vn_b"), 100)
    canvas.pin("Metal4", Box(strip.left, strip.bottom, strip.left + 2000, strip.top), "bot")

    # Dummy frame down to Metal1 at its four corners
    corner = FRAME - FRAME // 3
    stacks = [via_stack(canvas, x, y) for x in (-corner, right + corner)
              for y in (-corner, top + corner)]

    # Substrate ring around everything, and the corner straps out to it
    bounds = cell.bbox()
    inner = Box(bounds.left, bounds.bottom, bounds.right, bounds.top).grow(RING_MARGIN)
    inner = Box(*(snap(canvas, value) for value in (inner.left, inner.bottom, inner.right, inner.top)))
    draw_ring(canvas, inner, "sub", RING_STRIP, "sub")
    for pad in stacks:
        middle = (pad.bottom + pad.top) // 2
        if pad.left < 0:
            canvas.box("Metal1", Box(inner.left - RING_STRIP // 2, middle - STRAP // 2, pad.right, middle + STRAP // 2))
        else:
            canvas.box("Metal1", Box(pad.left, middle - STRAP // 2, inner.right + RING_STRIP // 2, middle + STRAP // 2))
    return cell


def subckt(name, size):
    """The schematic: each active unit a cap_cmim, top plate first; dummies are shorted and absent."""
    from ..pdk import Kit
    side, _, _ = check_size(Kit(), size)
    text = side_text(side)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for net, number in units(size).items():
        for index in range(number):
            lines.append(f"X{net}{index + 1} {net} bot cap_cmim w={text} l={text}")
    lines.append(f".ends {name}")
    return lines
