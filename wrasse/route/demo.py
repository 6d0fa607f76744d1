"""Routed test cell"""

from ..primitives import catalog
from ..primitives.draw import Box, Canvas
from ..primitives.ring import draw_ring
from .router import Net, Port, Router

NAME = "route_demo"
PORTS = ("vdd", "gnd", "ibias", "bias_out", "inp", "inn", "out", "sink")

# Placed cells and their origins in nm: a PMOS bias mirror above an NMOS load
# mirror, and the PMOS pair to their right
PLACED = {
    "P": ("mirror_p_s", (0, 14000)),
    "N": ("mirror_n_s", (0, 0)),
    "A": ("pair_cc_s", (57000, 1600)),
}

# Outer substrate ring and the ports beyond it, in nm
RING_MARGIN = 5000
RING_STRIP = 1000
PORT_OFFSET = 2000
PORT_PITCH = 2400


def subckt():
    """A five-transistor amplifier: P biases the pair A, N mirrors its drain currents."""
    return [
        f".subckt {NAME} {' '.join(PORTS)}",
        "XP ibias bias_out tail ibias vdd vdd mirror_p_s",
        "XA n1 out inp inn tail vdd pair_cc_s",
        "XN n1 out sink n1 gnd gnd mirror_n_s",
        f".ends {NAME}",
    ]


def nets(ports):
    """Nets of the cell: pins of the placed cells and the top-level ports."""
    return [
        Net("vdd", [("P", "s"), ("P", "w"), ("A", "w"), ports["vdd"]], width=1000),
        Net("gnd", [("N", "s"), ("N", "sub"), ("top", "gnd"), ports["gnd"]], width=1000),
        Net("inp", [("A", "g1"), ports["inp"]], shield=True),
        Net("inn", [("A", "g2"), ports["inn"]]),
        Net("ibias", [("P", "dr"), ("P", "g"), ports["ibias"]]),
        Net("bias_out", [("P", "d1"), ports["bias_out"]]),
        Net("tail", [("P", "d2"), ("A", "s")]),
        Net("n1", [("A", "d1"), ("N", "dr"), ("N", "g")]),
        Net("out", [("A", "d2"), ("N", "d1"), ports["out"]], width=600),
        Net("sink", [("N", "d2"), ports["sink"]]),
    ]


def place(layout, kit):
    """Draw the cells, place them and the outer ring; return the top cell and instances."""
    import klayout.db as db
    top = layout.create_cell(NAME)
    instances = {}
    bounds = None
    for name, (cell_name, (x, y)) in PLACED.items():
        cell = catalog.draw(layout, kit, cell_name)
        instances[name] = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        box = instances[name].bbox()
        box = Box(box.left, box.bottom, box.right, box.top)
        bounds = box if bounds is None else bounds.union(box)

    # Outer substrate ring, labelled on both long strips
    canvas = Canvas(layout, top, kit)
    inner = bounds.grow(RING_MARGIN)
    inner = Box(*(value - value % 10 for value in (inner.left, inner.bottom, inner.right, inner.top)))
    outer = draw_ring(canvas, inner, "sub", RING_STRIP, "gnd")
    x, _ = inner.center
    x -= x % 10
    canvas.pin("Metal1", Box(x - 1000, inner.top, x + 1000, outer.top), "gnd")

    # Ports on Metal3 beyond the ring: inputs and supplies left, outputs right
    left = outer.left - PORT_OFFSET
    right = outer.right + PORT_OFFSET
    middle = (outer.bottom + outer.top) // 2
    middle -= middle % 10
    ports = {}
    for number, name in enumerate(("vdd", "ibias", "bias_out", "inp", "inn", "gnd")):
        ports[name] = Port(name, "Metal3", left, middle + (number - 3) * PORT_PITCH)
    for number, name in enumerate(("out", "sink")):
        ports[name] = Port(name, "Metal3", right, middle + number * PORT_PITCH)
    return top, instances, ports


def build(layout, kit):
    """The routed cell; RouteError leaves the layout without routing shapes."""
    top, instances, ports = place(layout, kit)
    router = Router(layout, top, kit, instances)
    routing = router.route(nets(ports), ground="gnd", ring=("top", "gnd"))
    routing.draw(layout, top, kit)
    return top, routing
