"""Signed-off primitive cells"""

from . import pair, ring

RINGS = {f"ring_{kind}_{size}": (kind, ring.SIZES[size])
         for kind in ring.KINDS for size in ("s", "m", "l")}
PAIRS = {f"pair_{style}_{size}": (style, pair.SIZES[style][size])
         for style in pair.STYLES for size in ("s", "m", "l")}
CELLS = list(RINGS) + list(PAIRS)


def draw(layout, kit, name):
    """Draw one catalogued cell into the layout and return it."""
    if name in RINGS:
        kind, size = RINGS[name]
        return ring.ring_cell(layout, kit, name, kind, size)
    if name in PAIRS:
        style, size = PAIRS[name]
        return pair.pair_cell(layout, kit, name, style, size)
    raise KeyError(f"no primitive cell named '{name}'")
