"""Substrate and n-well guard rings"""

from dataclasses import dataclass

from .draw import Box, Canvas
from .sizes import um_to_nm

KINDS = ("sub", "nwell")
PORT = {"sub": "sub", "nwell": "w"}


@dataclass(frozen=True)
class RingSize:
    """Inner opening and strip width of a standalone ring, in um."""
    width: float
    height: float
    strip: float


SIZES = {
    "s": RingSize(10.0, 5.0, 0.6),
    "m": RingSize(30.0, 15.0, 1.0),
    "l": RingSize(60.0, 30.0, 1.0),
}


def minimum_strip(canvas):
    """Narrowest strip that holds one row of contacts, in nm."""
    return canvas.rule("Cnt_a") + 2 * canvas.rule("Cnt_c")


def draw_ring(canvas, inner, kind, strip, net):
    """Draw a closed tap ring around the inner box and return its outer box (nm)."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}': use one of {', '.join(KINDS)}")
    if strip < minimum_strip(canvas):
        raise ValueError(f"ring strip of {strip} nm holds no contact "
                         f"(at least {minimum_strip(canvas)} nm)")
    canvas.on_grid(strip)
    outer = inner.grow(strip)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.box("Activ", side)
        canvas.box("Metal1", side)
    # Contacts: full length on top and bottom, between them on the sides
    enclosure = canvas.rule("Cnt_c")
    for side in sides[:2]:
        canvas.contacts(side)
    for side in sides[2:]:
        canvas.contacts(Box(side.left, side.bottom + enclosure, side.right, side.top - enclosure))
    if kind == "sub":
        grow = canvas.rule("pSD_c1")
        for side in sides:
            canvas.box("pSD", side.grow(grow))
    else:
        canvas.box("NWell", outer.grow(canvas.rule("NW_e")))
    # Pin on the bottom strip, at its centre
    x, _ = sides[0].center
    x -= x % canvas.grid
    half = min(1000, inner.width // 2)
    canvas.pin("Metal1", Box(x - half, outer.bottom, x + half, inner.bottom), net)
    return outer


def ring_cell(layout, kit, name, kind, size):
    """A standalone ring cell with its pin."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}': use one of {', '.join(KINDS)}")
    width, height, strip = (um_to_nm(kit, value, label)
                            for value, label in ((size.width, "ring width"),
                                                 (size.height, "ring height"),
                                                 (size.strip, "ring strip")))
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    draw_ring(canvas, Box(0, 0, width, height), kind, strip, PORT[kind])
    return cell
