"""Guard-ring connectivity check"""

from . import gds

# Ring layers by kind: the tap's diffusion and its first metal
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0)}
LABELS = [(8, 25), (8, 2), (63, 0)]


class RingError(RuntimeError):
    """The ring could not be read or is not one closed, connected net."""


def read(path):
    """Read a GDS and return its layout and single top cell."""
    return gds.read(path, RingError)


def region(layout, cell, name):
    return gds.merged(layout, cell, LAYERS[name])


def check(path, label):
    """Confirm that the outermost tap ring is closed, connected and labelled.

    The ring is the diffusion polygon with a hole whose outline encloses every
    other diffusion. Its Metal1 must be one closed polygon over it, joined by
    contacts, and carry a text of the label. Return a dict of findings.
    """
    layout, cell = read(path)
    active = region(layout, cell, "Activ")
    if active.is_empty():
        raise RingError(f"{path} has no diffusion")
    rings = [polygon for polygon in active.each() if polygon.holes() > 0]
    if not rings:
        raise RingError(f"{path}: no closed diffusion ring (every diffusion shape is open)")
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    if ring.bbox() != active.bbox():
        raise RingError(f"{path}: the closed diffusion ring does not enclose every diffusion")

    # Metal1 and contacts over the ring
    faults, contacts, metal_ring = ring_faults(ring, region(layout, cell, "Metal1"),
                                               region(layout, cell, "Cont"))
    if faults:
        raise RingError(f"{path}: {faults[0]}")
    box = ring.bbox()

    # Label on the ring's metal
    texts = []
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp.to_p()
                texts.append((shape.text.string, point))
            iterator.next()
    placed = [text for text, point in texts if text == label and
              metal_ring.inside(point)]
    if not placed:
        raise RingError(f"{path}: no label '{label}' on the ring's Metal1")
    return {"ring": box, "contacts": contacts, "label": label}


def enclosed(ring):
    """The area that a diffusion ring closes around, as a Region."""
    import klayout.db as db
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    return hull - db.Region(ring)


def ring_faults(ring, metal, contacts):
    """Check the Metal1 and contacts over one closed diffusion ring.

    Metal1 must be one closed polygon that covers the whole ring, and contacts
    inside the ring must sit on each of its four sides. The sides are the
    strips between the ring's outer box and the box of the area it encloses.
    Return the faults, the ring's contact count and its Metal1 polygon.
    """
    import klayout.db as db
    faults = []
    ring_region = db.Region(ring)

    # Metal1: one closed polygon over the diffusion ring
    over = [polygon for polygon in metal.each()
            if not (db.Region(polygon) & ring_region).is_empty()]
    metal_ring = over[0] if len(over) == 1 else None
    if len(over) != 1:
        faults.append(f"the ring's Metal1 is in {len(over)} pieces")
    elif metal_ring.holes() < 1:
        faults.append("the ring's Metal1 is not closed")
    if not (ring_region - metal).is_empty():
        faults.append("part of the diffusion ring has no Metal1 over it")

    # Contacts join metal and diffusion on every side
    inside = contacts & ring_region
    outer = ring.bbox()
    inner = enclosed(ring).bbox()
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    for side, area in sides.items():
        if area.empty() or (inside & db.Region(area)).is_empty():
            faults.append(f"no contact on the ring's {side} side")
    return faults, inside.count(), metal_ring
