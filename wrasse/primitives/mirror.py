"""Ratioed current-mirror arrays"""

from dataclasses import dataclass

from . import rows
from .draw import Canvas
from .sizes import count, um_to_nm

# Members: the reference and two outputs
MEMBERS = ("R", "O1", "O2")
DRAINS = {"R": "dr", "O1": "d1", "O2": "d2"}
RING = {"nmos": ("sub", "sub"), "pmos": ("nwell", "w")}
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class MirrorSize:
    """Finger width and length in um, units per member and row, and the rows.

    One row is mirrored about its centre. Two rows hold the same row twice,
    the upper one reversed, so each member's centroid lies at the middle.
    """
    finger_width: float
    length: float
    units: tuple
    rows: int


SIZES = {
    "s": MirrorSize(1.0, 2.0, (2, 2, 4), 1),
    "m": MirrorSize(2.0, 2.0, (1, 2, 4), 2),
    "l": MirrorSize(4.0, 4.0, (1, 4, 4), 2),
}

CELLS = {f"mirror_{kind[0]}_{size}": (kind, SIZES[size])
         for kind in ("nmos", "pmos") for size in ("s", "m", "l")}


def ports(kind):
    return ("dr", "d1", "d2", "g", "s", RING[kind][1])


def patterns(size):
    """Unit patterns of every row, bottom row first."""
    counts = {member: count(number, f"units of {member}")
              for member, number in zip(MEMBERS, size.units)}
    if size.rows == 1:
        return [rows.mirrored(counts)]
    if size.rows == 2:
        first = rows.interleave(counts)
        return [first, list(reversed(first))]
    raise ValueError(f"a mirror array has one or two rows, not {size.rows}")


def ratios(size):
    """Each output's nominal current over the reference's."""
    reference = size.units[0]
    return {member: number / reference for member, number in zip(MEMBERS[1:], size.units[1:])}


def check_size(kit, size):
    finger = um_to_nm(kit, size.finger_width, "finger width")
    length = um_to_nm(kit, size.length, "gate length")
    if length < 300:
        raise ValueError(f"gate length of {size.length} um is below 0.3 um, "
                         "where a gate contact no longer fits")
    if finger < 300:
        raise ValueError(f"finger width of {size.finger_width} um is below 0.3 um")
    if len(size.units) != len(MEMBERS):
        raise ValueError(f"a mirror array has {len(MEMBERS)} members, not {len(size.units)}")
    return finger, length


def cell(layout, kit, name, size_entry):
    """A mirror array inside its guard ring, with pins dr d1 d2 g s and the ring's."""
    kind, size = size_entry
    if kind not in RING:
        raise ValueError(f"unknown device '{kind}': use nmos or pmos")
    finger, length = check_size(kit, size)
    row_patterns = patterns(size)
    top = layout.create_cell(name)
    canvas = Canvas(layout, top, kit)

    # One gate bus above each row, drain buses below
    plan = rows.Plan(gate_of={member: "G" for member in MEMBERS},
                     drain_of={member: "D" + member for member in MEMBERS},
                     above=("G",), below=tuple("D" + member for member in MEMBERS))
    all_buses = []
    extent = None
    y = 0
    for pattern in row_patterns:
        buses, bounds = rows.place_row(layout, canvas, kind, pattern, finger, length, y, plan)
        y += rows.height(plan, finger)
        all_buses.append(buses)
        extent = bounds if extent is None else extent.union(bounds)

    # Straps, buses, pins and the ring
    rows.join_rows(canvas, all_buses, ["G", "DR", "DO1", "DO2", "S"], extent)
    labels = {"G": "g", "S": "s"}
    labels.update({"D" + member: DRAINS[member] for member in MEMBERS})
    rows.draw_buses(canvas, all_buses, labels)
    ring_kind, ring_net = RING[kind]
    rows.surround(canvas, ring_kind, ring_net)
    return top


def subckt(name, size_entry):
    """One device per member with its total width and fingers."""
    kind, size = size_entry
    bulk = RING[kind][1]
    lines = [f".subckt {name} {' '.join(ports(kind))}"]
    for member, number in zip(MEMBERS, size.units):
        fingers = 2 * number * size.rows
        width = round(fingers * size.finger_width, 6)
        lines.append(f"X{member} {DRAINS[member]} g s {bulk} {MODEL[kind]} "
                     f"w={width:g}u l={size.length:g}u ng={fingers}")
    lines.append(f".ends {name}")
    return lines
