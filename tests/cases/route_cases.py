"""Router test cases"""

import klayout.db as db

from wrasse.route import Net, Port

# Pad cells: one Metal2 strip, 4 um by 0.5 um, labelled on its centre
STRIP = (0, 0, 4000, 500)


def layer(layout, kit, name, purpose="drawing"):
    return layout.layer(*kit.layer(name, purpose))


def pad_cell(layout, kit, name, strips):
    """A cell of labelled strips, each (layer, box, label); a label of None draws an obstacle."""
    cell = layout.create_cell(name)
    for metal, box, label in strips:
        cell.shapes(layer(layout, kit, metal)).insert(db.Box(*box))
        if label is None:
            continue
        x = (box[0] + box[2]) // 2 // 10 * 10
        y = (box[1] + box[3]) // 2 // 10 * 10
        cell.shapes(layer(layout, kit, metal, "text")).insert(db.Text(label, db.Trans(x, y)))
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def place(layout, top, cell, x, y):
    return top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def two_pads(kit, second):
    """Pads L at the origin and R at second, each with strip a."""
    layout = new_layout()
    top = layout.create_cell("case")
    pad = pad_cell(layout, kit, "pad", [("Metal2", STRIP, "a")])
    instances = {"L": place(layout, top, pad, 0, 0), "R": place(layout, top, pad, *second)}
    return layout, top, instances


def straight(kit):
    """Two pads on one line: net a needs one straight Metal3 run."""
    layout, top, instances = two_pads(kit, (20000, 0))
    return layout, top, instances, [Net("a", [("L", "a"), ("R", "a")])]


def corner(kit):
    """Pads apart in x and y: net a must change layers."""
    layout, top, instances = two_pads(kit, (20000, 8000))
    return layout, top, instances, [Net("a", [("L", "a"), ("R", "a")])]


def ring_box(top, layout, kit, box, strip, label):
    """A closed Metal1 ring in the top cell around box, labelled on its bottom strip."""
    left, bottom, right, top_edge = box
    region = db.Region(db.Box(left - strip, bottom - strip, right + strip, top_edge + strip))
    region -= db.Region(db.Box(*box))
    top.shapes(layer(layout, kit, "Metal1")).insert(region)
    if label:
        x = (left + right) // 2 // 10 * 10
        top.shapes(layer(layout, kit, "Metal1", "text")).insert(
            db.Text(label, db.Trans(x, bottom - strip // 2)))


def shielded(kit):
    """Net a shielded between two pads, inside a ground ring with its own port."""
    layout, top, instances = two_pads(kit, (20000, 0))
    ring_box(top, layout, kit, (-6000, -6000, 30000, 6500), 1000, "gnd")
    nets = [
        Net("a", [("L", "a"), ("R", "a")], shield=True),
        Net("gnd", [("top", "gnd"), Port("gnd", "Metal3", -9000, 0)], width=1000),
    ]
    return layout, top, instances, nets


def enclosed(kit):
    """Pad L walled in on Metal1 to Metal3 and roofed on Metal4: net a is unroutable."""
    layout, top, instances = two_pads(kit, (20000, 0))
    wall = []
    for metal in ("Metal1", "Metal2", "Metal3"):
        wall += [(metal, (-3000, -3000, 7000, -2000), None),
                 (metal, (-3000, 2500, 7000, 3500), None),
                 (metal, (-3000, -2000, -2000, 2500), None),
                 (metal, (6000, -2000, 7000, 2500), None)]
    wall.append(("Metal4", (-3000, -3000, 7000, 3500), None))
    cover = pad_cell(layout, kit, "cover", wall)
    instances["W"] = place(layout, top, cover, 0, 0)
    return layout, top, instances, [Net("a", [("L", "a"), ("R", "a")])]


def overlapping(kit):
    """Pads placed 1 um apart, so that their strips overlap."""
    layout, top, instances = two_pads(kit, (1000, 0))
    return layout, top, instances, [Net("a", [("L", "a"), ("R", "a")])]


def unknown_pin(kit):
    """Net a names a pin that pad R lacks."""
    layout, top, instances = two_pads(kit, (20000, 0))
    return layout, top, instances, [Net("a", [("L", "a"), ("R", "missing")])]


def unknown_instance(kit):
    """Net a names an instance that is not placed."""
    layout, top, instances = two_pads(kit, (20000, 0))
    return layout, top, instances, [Net("a", [("L", "a"), ("Q", "a")])]


def crossing(kit):
    """Two nets whose pads interleave, so that one must cross the other."""
    layout = new_layout()
    top = layout.create_cell("case")
    pad_a = pad_cell(layout, kit, "pad_a", [("Metal2", STRIP, "a")])
    pad_b = pad_cell(layout, kit, "pad_b", [("Metal2", STRIP, "b")])
    instances = {
        "A1": place(layout, top, pad_a, 0, 0),
        "A2": place(layout, top, pad_a, 20000, 6000),
        "B1": place(layout, top, pad_b, 0, 6000),
        "B2": place(layout, top, pad_b, 20000, 0),
    }
    nets = [Net("a", [("A1", "a"), ("A2", "a")]), Net("b", [("B1", "b"), ("B2", "b")])]
    return layout, top, instances, nets
