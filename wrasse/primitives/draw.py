"""Shape drawing in integer nm"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Box:
    """A rectangle in integer nm."""
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


class Canvas:
    """Draws kit layers into one KLayout cell, in integer nm (dbu 1 nm)."""

    def __init__(self, layout, cell, kit):
        if abs(layout.dbu - 0.001) > 1e-12:
            raise ValueError("wrasse draws with a database unit of 1 nm")
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.grid = round(kit.grid * 1000)

    def index(self, name, purpose="drawing"):
        layer, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def rule(self, name):
        """A rule value in integer nm."""
        return round(self.kit.rule(name) * 1000)

    def on_grid(self, *values):
        for value in values:
            if value % self.grid:
                raise ValueError(f"{value} nm is off the {self.grid} nm grid")

    def box(self, name, box, purpose="drawing"):
        import klayout.db as db
        self.on_grid(box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.index(name, purpose)).insert(
            db.Box(box.left, box.bottom, box.right, box.top))
        return box

    def pin(self, name, box, text):
        """Draw a labelled pin on a metal layer: pin shape and text at its centre."""
        import klayout.db as db
        self.box(name, box, "pin")
        x, y = box.center
        x -= x % self.grid
        y -= y % self.grid
        self.cell.shapes(self.index(name, "text")).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, area, size, space, enclosure):
        """Fill an area with an array of square cuts, centred, and return their count."""
        count = []
        for span in (area.width, area.height):
            n = (span - 2 * enclosure + space) // (size + space)
            count.append(max(n, 0))
        nx, ny = count
        if nx < 1 or ny < 1:
            raise ValueError(f"no {layer} cut fits in {area}")
        x0 = area.left + (area.width - (nx * size + (nx - 1) * space)) // 2
        y0 = area.bottom + (area.height - (ny * size + (ny - 1) * space)) // 2
        x0 -= x0 % self.grid
        y0 -= y0 % self.grid
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, Box(x, y, x + size, y + size))
        return nx * ny

    def contacts(self, area):
        """Contacts on diffusion or poly, enclosed by Cnt_c."""
        size, space = self.rule("Cnt_a"), self.rule("Cnt_b")
        enclosure = self.rule("Cnt_c")
        rows = self.kit.rule("Cnt_b1_nr")
        fits = [(span - 2 * enclosure + space) // (size + space) for span in (area.width, area.height)]
        if min(fits) > rows:
            # Use the wider spacing of Cnt.b1 for a large array
            space = self.rule("Cnt_b1")
        return self.cuts("Cont", area, size, space, enclosure)

    def via1(self, x, y):
        """One Via1 centred at (x, y) with its Metal1 and Metal2 landing pads."""
        size = self.rule("V1_a")
        side1, end1 = self.rule("V1_c"), self.rule("V1_c1")
        side2, end2 = self.rule("Vn_c"), self.rule("Vn_c1")
        half = size // 2
        cut = Box(x - half, y - half, x - half + size, y - half + size)
        self.box("Via1", cut)
        # Metal1 endcap vertical, Metal2 endcap horizontal
        self.box("Metal1", Box(cut.left - side1, cut.bottom - end1, cut.right + side1, cut.top + end1))
        self.box("Metal2", Box(cut.left - end2, cut.bottom - side2, cut.right + end2, cut.top + side2))
        return cut
