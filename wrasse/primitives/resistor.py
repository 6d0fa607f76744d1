"""rppd resistor arrays"""

from dataclasses import dataclass

from ..pdk import Kit
from .draw import Box, Canvas
from .ring import draw_ring
from .sizes import count, pcell_string, um_to_nm

NAMES = "ab"
MODEL = "rppd"

# Wire sizes in nm
BAR_GAP = 400
TRACK = 800
TRACK_GAP = 400
HEAD_GAP = 400
RING_MARGIN = 1000
RING_STRIP = 600


@dataclass(frozen=True)
class Resistor:
    """One resistor of the array: branches of units in series, joined in parallel."""
    series: int
    parallel: int = 1

    @property
    def units(self):
        return self.series * self.parallel


@dataclass(frozen=True)
class ArraySize:
    """Unit bar width and length in um, and the resistors built from unit bars."""
    width: float
    length: float
    resistors: tuple


CELLS = {
    # 1:2, about 2.2 and 4.4 kOhm
    "resarray_s": ArraySize(1.0, 4.0, (Resistor(2), Resistor(4))),
    # 4:1, about 10.5 and 2.6 kOhm; b is two bars in parallel
    "resarray_m": ArraySize(1.0, 20.0, (Resistor(2), Resistor(1, 2))),
    # 1:1, about 55 kOhm each, the adapter's shift resistors (8 x 26.25 um = 210 um)
    "resarray_l": ArraySize(1.0, 26.25, (Resistor(8), Resistor(8))),
}


def ports(size):
    """Port names in schematic order: both ends of every resistor, then sub."""
    names = []
    for index, _ in enumerate(size.resistors):
        letter = NAMES[index]
        names += [f"{letter}1", f"{letter}2"]
    return names + ["sub"]


def check_size(kit, size):
    """Refuse a garbled size with a clear message and return width and length in nm."""
    width = um_to_nm(kit, size.width, "bar width")
    length = um_to_nm(kit, size.length, "bar length")
    minimum_width = um_to_nm(kit, kit.rule("Rppd_a"), "Rppd.a")
    minimum_length = um_to_nm(kit, kit.rule("Rppd_e"), "Rppd.e")
    if width < minimum_width:
        raise ValueError(f"bar width of {size.width} um is below the kit's "
                         f"{minimum_width / 1000:g} um (Rppd.a)")
    if length < minimum_length:
        raise ValueError(f"bar length of {size.length} um is below the kit's "
                         f"{minimum_length / 1000:g} um (Rppd.e)")
    if not isinstance(size.resistors, tuple):
        raise ValueError(f"resistors must be a tuple of Resistor, not {size.resistors!r}")
    if len(size.resistors) < 2:
        raise ValueError(f"an array needs at least two resistors, not {len(size.resistors)}")
    if len(size.resistors) > len(NAMES):
        raise ValueError(f"an array holds at most {len(NAMES)} resistors, "
                         f"not {len(size.resistors)}")
    for index, resistor in enumerate(size.resistors):
        if not isinstance(resistor, Resistor):
            raise ValueError(f"resistor {NAMES[index]} must be a Resistor, not {resistor!r}")
        count(resistor.series, f"units in series of resistor {NAMES[index]}")
        count(resistor.parallel, f"branches in parallel of resistor {NAMES[index]}")
    odd = [NAMES[index] for index, resistor in enumerate(size.resistors) if resistor.units % 2]
    if len(odd) > 1:
        raise ValueError(f"resistors {' and '.join(odd)} both have an odd number of units, "
                         "so no common-centroid row holds them")
    return width, length


def pattern(size):
    """One row of unit bars by resistor letter, mirrored about its centre.

    Each half spreads every resistor's units evenly; the mirror makes the
    centroids coincide, and a resistor with an odd count takes the middle bar.
    """
    halves = [resistor.units // 2 for resistor in size.resistors]
    total = sum(halves)
    placed = [0] * len(halves)
    half = []
    for slot in range(total):
        # Pick the resistor furthest behind its even share
        deficits = [halves[index] * (slot + 0.5) / total - placed[index]
                    for index in range(len(halves))]
        choice = max(range(len(halves)), key=lambda index: (deficits[index], -index))
        placed[choice] += 1
        half.append(NAMES[choice])
    middle = [NAMES[index] for index, resistor in enumerate(size.resistors)
              if resistor.units % 2]
    return half + middle + list(reversed(half))


@dataclass(frozen=True)
class Net:
    """Bar ends joined on one side of the row ('top' or 'bottom')."""
    name: str
    side: str
    bars: tuple
    port: bool


def nets(size):
    """Every net of the array: its side and the bars (row positions) that it joins.

    Each branch runs as a serpentine through its units in row order; branch
    starts join at port 1 on the bottom, branch ends at port 2.
    """
    row = pattern(size)
    found = []
    for index, resistor in enumerate(size.resistors):
        letter = NAMES[index]
        bars = [position + 1 for position, unit in enumerate(row) if unit == letter]
        # Split the resistor's bars into branches of neighbours
        branches = [bars[start:start + resistor.series]
                    for start in range(0, len(bars), resistor.series)]
        starts, ends = [], []
        for number, branch in enumerate(branches):
            starts.append(branch[0])
            ends.append(branch[-1])
            side = "top"
            for link in range(len(branch) - 1):
                found.append(Net(f"{letter}_{number}_{link}", side,
                                 (branch[link], branch[link + 1]), False))
                side = "bottom" if side == "top" else "top"
        end_side = "top" if resistor.series % 2 else "bottom"
        found.append(Net(f"{letter}1", "bottom", tuple(starts), True))
        found.append(Net(f"{letter}2", end_side, tuple(ends), True))
    return found


def levels(nets_on_side):
    """Track level of every net on one side, nearest the row first.

    Links share levels where their bar spans do not overlap; ports go on the
    outermost levels so that the level above reaches them.
    """
    assigned = {}
    for group in ([net for net in nets_on_side if not net.port],
                  [net for net in nets_on_side if net.port]):
        first = max(assigned.values(), default=-1) + 1
        spans = {}
        for net in sorted(group, key=lambda net: (min(net.bars), max(net.bars))):
            level = first
            while any(not (max(net.bars) < low or min(net.bars) > high)
                      for low, high in spans.get(level, [])):
                level += 1
            spans.setdefault(level, []).append((min(net.bars), max(net.bars)))
            assigned[net.name] = level
    return assigned


def um_string(nm):
    """A size in nm as the PCells and SPICE read it, '26.25u'."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def bar_cell(layout, params):
    """The kit's rppd PCell with the given string parameters."""
    for key, value in params.items():
        pcell_string(value, key)
    bar = layout.create_cell("rppd", "SG13_dev", params)
    if bar is None:
        raise RuntimeError("the kit's SG13_dev library is not loaded "
                           "(run under klayout with KLAYOUT_PATH set to the kit)")
    return bar


def bar_count(size):
    """Unit bars plus one dummy at each end of the row."""
    return sum(resistor.units for resistor in size.resistors) + 2


def cell(layout, kit, name, size):
    """A resistor array inside its substrate ring, with pins a1 a2 b1 b2 sub."""
    import klayout.db as db
    width, length = check_size(kit, size)
    row = ["dummy"] + pattern(size) + ["dummy"]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    # Unit bar from the kit's PCell, read its contact heads
    bar = bar_cell(layout, {"w": um_string(width), "l": um_string(length), "b": "0"})
    heads = sorted((shape.box for shape in bar.shapes(canvas.index("Metal1")).each()),
                   key=lambda box: box.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell drew {len(heads)} Metal1 heads, expected 2")
    low, high = heads
    pitch = width + BAR_GAP
    for position in range(len(row)):
        cell.insert(db.CellInstArray(bar.cell_index(), db.Trans(position * pitch, 0)))

    # Fill the gaps between bars, which are narrower than pSD.b and EXTB.b
    for layer in ("pSD", "EXTBlock"):
        bounds = bar.bbox_per_layer(canvas.index(layer))
        if bounds.empty():
            raise RuntimeError(f"rppd PCell drew no {layer}")
        canvas.box(layer, Box(bounds.left, bounds.bottom,
                              (len(row) - 1) * pitch + bounds.right, bounds.top))

    # Track levels above and below the row
    all_nets = nets(size)
    level_of = {}
    for side in ("top", "bottom"):
        level_of.update(levels([net for net in all_nets if net.side == side]))
    top_levels = 1 + max((level_of[net.name] for net in all_nets if net.side == "top"), default=-1)
    bottom_levels = 1 + max((level_of[net.name] for net in all_nets if net.side == "bottom"),
                            default=-1)

    def track(side, level):
        """The y span of a track level."""
        if side == "top":
            bottom = high.top + HEAD_GAP + level * (TRACK + TRACK_GAP)
            return bottom, bottom + TRACK
        top = low.bottom - HEAD_GAP - level * (TRACK + TRACK_GAP)
        return top - TRACK, top

    # Ring opening around the row and every track
    bar_bounds = bar.bbox()
    top_edge = track("top", top_levels - 1)[1] if top_levels else high.top
    bottom_edge = track("bottom", bottom_levels - 1)[0] if bottom_levels else low.bottom
    inner = Box(bar_bounds.left, min(bottom_edge, bar_bounds.bottom),
                (len(row) - 1) * pitch + bar_bounds.right, max(top_edge, bar_bounds.top))
    inner = inner.grow(RING_MARGIN)

    # Stubs, vias and a Metal2 track for every net
    via_size, via_space = canvas.rule("V1_a"), canvas.rule("V1_b")
    via_enclosure = max(canvas.rule("V1_c1"), canvas.rule("Vn_c1"))
    for net in all_nets:
        bottom, top = track(net.side, level_of[net.name])
        head = high if net.side == "top" else low
        crossings = []
        for position in net.bars:
            x = position * pitch
            stub = Box(x + head.left, min(bottom, head.bottom), x + head.right, max(top, head.top))
            canvas.box("Metal1", stub)
            crossing = Box(stub.left, bottom, stub.right, top)
            canvas.cuts("Via1", crossing, via_size, via_space, via_enclosure)
            crossings.append(crossing)
        canvas.box("Metal2", Box(crossings[0].left, bottom, crossings[-1].right, top))
        if net.port:
            canvas.pin("Metal2", crossings[0], net.name)

    # Tie both ends of each dummy to the ring
    for position in (0, len(row) - 1):
        x = position * pitch
        canvas.box("Metal1", Box(x + high.left, high.bottom, x + high.right, inner.top))
        canvas.box("Metal1", Box(x + low.left, inner.bottom, x + low.right, low.top))

    draw_ring(canvas, inner, "sub", RING_STRIP, "sub")
    return cell


def subckt(name, size):
    """The schematic: one rppd instance per unit bar, no dummies."""
    width, length = check_size(Kit(), size)
    lines = [f".subckt {name} {' '.join(ports(size))}"]
    for index, resistor in enumerate(size.resistors):
        letter = NAMES[index]
        for branch in range(resistor.parallel):
            for unit in range(resistor.series):
                first = f"{letter}1" if unit == 0 else f"{letter}_{branch}_{unit - 1}"
                last = f"{letter}2" if unit == resistor.series - 1 else f"{letter}_{branch}_{unit}"
                lines.append(f"XR{letter.upper()}{branch}_{unit} {first} {last} sub {MODEL} "
                             f"w={um_string(width)} l={um_string(length)}")
    lines.append(f".ends {name}")
    return lines


def nominal_ratio(size, first=0, second=1):
    """Resistance of one resistor over another, from unit counts."""
    one, other = size.resistors[first], size.resistors[second]
    return (other.series / other.parallel) / (one.series / one.parallel)
