"""Small layouts for the kit rule check"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wrasse.pdk import Kit  # noqa: E402

# Substrate tie used by the latch-up cases, in nm
TIE = (0, 0, 1000, 1000)


class Sketch:
    """One layout with one top cell, drawn in nm on kit layers."""

    def __init__(self, kit, name="case"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        index = self.layout.layer(*self.kit.layer(name, purpose))
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        """A p+ substrate tie: Activ under pSD."""
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - 200, bottom - 200, right + 200, top + 200)

    def write(self, path):
        self.layout.write(str(path))
        return path


def lines(sketch, layer, first, second, space, run, length=None, order=(0, 1)):
    """Two vertical lines of given widths, a space apart, overlapping over a run.

    The first line runs from y 0 up; the second starts a run below the first
    one's top. The order names which line goes into the file first.
    """
    length = length if length is not None else run + 4000
    boxes = [(0, 0, first, length),
             (first + space, length - run, first + space + second, 2 * length - run)]
    for index in order:
        sketch.box(layer, *boxes[index])


def spacing_cases(kit):
    """Wide-line cases, each a (name, drawing) pair."""
    cases = []

    def add(name, layer, first, second, space, run, **options):
        sketch = Sketch(kit)
        lines(sketch, layer, first, second, space, run, **options)
        cases.append((name, sketch))

    # Mn.e on Metal2: 0.24 um beside a line wider than 0.39 um over a run above 1 um
    add("m2_e_at_rule", "Metal2", 400, 400, 240, 5000)
    add("m2_e_under", "Metal2", 400, 400, 235, 5000)
    add("m2_e_narrow_under", "Metal2", 200, 400, 235, 5000)
    add("m2_e_width_at_limit", "Metal2", 390, 390, 220, 5000)
    add("m2_e_width_over", "Metal2", 395, 395, 220, 5000)
    add("m2_e_run_099", "Metal2", 400, 400, 220, 990)
    add("m2_e_run_100", "Metal2", 400, 400, 220, 1000)
    add("m2_e_run_1005", "Metal2", 400, 400, 220, 1005)
    add("m2_e_run_101", "Metal2", 400, 400, 220, 1010)

    # Mn.f on Metal2: 0.6 um beside a line wider than 10 um over a run above 10 um
    add("m2_f_run_99", "Metal2", 10500, 10500, 500, 9900)
    add("m2_f_run_100", "Metal2", 10500, 10500, 500, 10000)
    add("m2_f_run_1005", "Metal2", 10500, 10500, 500, 10005)
    add("m2_f_run_101", "Metal2", 10500, 10500, 500, 10100)
    add("m2_f_width_at_limit", "Metal2", 10000, 10000, 500, 12000)
    add("m2_f_width_over", "Metal2", 10005, 10005, 500, 12000)
    add("m2_f_at_rule", "Metal2", 10500, 10500, 600, 12000)
    add("m2_f_under", "Metal2", 10500, 10500, 595, 12000)

    # M1.e on Metal1: 0.22 um beside a line wider than 0.3 um
    add("m1_e_at_rule", "Metal1", 350, 350, 220, 2000)
    add("m1_e_under", "Metal1", 350, 350, 215, 2000)
    add("m1_e_width_at_limit", "Metal1", 300, 300, 215, 2000)
    add("m1_e_width_over", "Metal1", 305, 305, 215, 2000)

    # TM2.bR: 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um
    add("tm2_at_rule", "TopMetal2", 6000, 6000, 5000, 60000)
    add("tm2_under", "TopMetal2", 6000, 6000, 4995, 60000)
    add("tm2_width_at_limit", "TopMetal2", 5000, 5000, 4995, 60000)
    add("tm2_width_over", "TopMetal2", 5005, 5005, 4995, 60000)
    add("tm2_run_at_limit", "TopMetal2", 6000, 6000, 4995, 50000)
    add("tm2_run_over", "TopMetal2", 6000, 6000, 4995, 50005)
    sketch = Sketch(kit)
    lines(sketch, "TopMetal2", 6000, 6000, 3000, 60000)
    sketch.box("IND", -1000, -1000, 16000, 130000)
    cases.append(("tm2_inductor", sketch))

    # Two Metal2 violations of unequal size, drawn in both orders
    for name, order in (("m2_worst_forward", (0, 1)), ("m2_worst_reverse", (1, 0))):
        sketch = Sketch(kit)
        pairs = [(0, 230), (5000, 220)]
        for index in order:
            left, space = pairs[index]
            sketch.box("Metal2", left, 0, left + 400, 5000)
            sketch.box("Metal2", left + 400 + space, 0, left + 800 + space, 5000)
        cases.append((name, sketch))
    # The same two spaces with their places swapped
    sketch = Sketch(kit)
    for left, space in ((0, 220), (5000, 230)):
        sketch.box("Metal2", left, 0, left + 400, 5000)
        sketch.box("Metal2", left + 400 + space, 0, left + 800 + space, 5000)
    cases.append(("m2_worst_swapped", sketch))
    return cases


def latchup_cases(kit):
    """Latch-up cases, each a (name, drawing) pair."""
    cases = []

    # N+ strip level with the tie, its far end a distance from the tie's right edge
    for name, far in (("lu_199", 19900), ("lu_200", 20000), ("lu_2005", 20005),
                      ("lu_201", 20100)):
        sketch = Sketch(kit)
        sketch.tie(*TIE)
        sketch.box("Activ", 2000, 0, TIE[2] + far, 1000)
        cases.append((name, sketch))

    # N+ box up and to the right, for a hand measurement
    sketch = Sketch(kit)
    sketch.tie(*TIE)
    sketch.box("Activ", 5000, 5000, 13000, 16000)
    cases.append(("lu_diagonal", sketch))

    # N+ box in the middle of a tie ring with a 40 um and a 40.01 um hole
    for name, hole in (("lu_ring_at_limit", (5000, 45000)), ("lu_ring_over", (4995, 45005))):
        sketch = Sketch(kit)
        low, high = hole
        ring = db.Region(db.Box(0, 0, 50000, 50000)) - db.Region(db.Box(low, low, high, high))
        psd = (db.Region(db.Box(-200, -200, 50200, 50200))
               - db.Region(db.Box(low + 300, low + 300, high - 300, high - 300)))
        sketch.cell.shapes(sketch.layout.layer(*kit.layer("Activ"))).insert(ring)
        sketch.cell.shapes(sketch.layout.layer(*kit.layer("pSD"))).insert(psd)
        sketch.box("Activ", 24000, 24000, 26000, 26000)
        cases.append((name, sketch))

    # Two N+ boxes 15 um and 18 um from the tie, drawn in both orders
    boxes = [(2000, 0, TIE[2] + 15000, 1000), (TIE[0] - 18000, 0, -1000, 1000)]
    for name, order in (("lu_worst_forward", (0, 1)), ("lu_worst_reverse", (1, 0))):
        sketch = Sketch(kit)
        sketch.tie(*TIE)
        for index in order:
            sketch.box("Activ", *boxes[index])
        cases.append((name, sketch))

    # N+ area inside an NWell is not N+ area outside a well
    sketch = Sketch(kit)
    sketch.box("NWell", -1000, -1000, 40000, 3000)
    sketch.box("Activ", 0, 0, 39000, 1000)
    cases.append(("lu_in_nwell", sketch))

    # N+ area with no tie at all
    sketch = Sketch(kit)
    sketch.box("Activ", 0, 0, 5000, 1000)
    cases.append(("lu_no_tie", sketch))
    return cases


def bad_cases(kit, folder):
    """Files that must fail to read, by name."""
    paths = {}

    # Text where a GDS should be
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"this is not a GDS stream\n" * 20)

    # An empty file
    paths["empty"] = folder / "empty.gds"
    paths["empty"].write_bytes(b"")

    # A real GDS cut short
    whole = Sketch(kit)
    lines(whole, "Metal2", 400, 400, 240, 5000)
    whole.write(folder / "whole.gds")
    data = (folder / "whole.gds").read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(data[: len(data) // 2])
    (folder / "whole.gds").unlink()

    # Two top cells
    sketch = Sketch(kit, "first")
    sketch.box("Metal2", 0, 0, 400, 5000)
    other = sketch.layout.create_cell("second")
    other.shapes(sketch.layout.layer(*kit.layer("Metal2"))).insert(db.Box(0, 0, 400, 5000))
    paths["two_tops"] = sketch.write(folder / "two_tops.gds")

    # No cell at all
    empty = db.Layout()
    empty.dbu = 0.001
    paths["no_cell"] = folder / "no_cell.gds"
    empty.write(str(paths["no_cell"]))

    # A path with nothing behind it
    paths["missing"] = folder / "missing.gds"
    return paths


def write(folder, kit=None):
    """Write every case under a folder and return their paths by name."""
    kit = kit or Kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, sketch in spacing_cases(kit) + latchup_cases(kit):
        print(f"writing case {name}")
        paths[name] = sketch.write(folder / f"{name}.gds")
    paths.update(bad_cases(kit, folder))
    return paths


if __name__ == "__main__":
    for name, path in write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("rule_cases")).items():
        print(name, path)
