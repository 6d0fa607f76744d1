"""Signed-off primitive cells"""

from . import capacitor, mirror, pair, resistor, ring

RINGS = {f"ring_{kind}_{size}": (kind, ring.SIZES[size])
         for kind in ring.KINDS for size in ("s", "m", "l")}
PAIRS = {f"pair_{style}_{size}": (style, pair.SIZES[style][size])
         for style in pair.STYLES for size in ("s", "m", "l")}
# Families drawn by a module with CELLS, cell() and subckt()
MODULES = [
    mirror,
    resistor,
    capacitor,
]
CELLS = list(RINGS) + list(PAIRS) + [name for module in MODULES for name in module.CELLS]


def family(name):
    """The module that draws a cell of MODULES, or None."""
    for module in MODULES:
        if name in module.CELLS:
            return module
    return None


def draw(layout, kit, name):
    """Draw one catalogued cell into the layout and return it."""
    if name in RINGS:
        kind, size = RINGS[name]
        return ring.ring_cell(layout, kit, name, kind, size)
    if name in PAIRS:
        style, size = PAIRS[name]
        return pair.pair_cell(layout, kit, name, style, size)
    module = family(name)
    if module is not None:
        return module.cell(layout, kit, name, module.CELLS[name])
    raise KeyError(f"no primitive cell named '{name}'")
