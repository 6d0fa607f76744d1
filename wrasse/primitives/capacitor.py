"""Capacitor arrays"""

# Filled in by the capacitor array work; no cell is listed yet
CELLS = {}


def cell(layout, kit, name, size):
    raise NotImplementedError("the capacitor arrays are not drawn yet")


def subckt(name, size):
    raise NotImplementedError("the capacitor arrays have no schematic yet")
