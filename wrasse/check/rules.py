"""Latch-up and wide-line rule check"""

import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wrasse.check import gds
from wrasse.pdk import Kit, KitError

USAGE = ("usage: python3 -m wrasse.check.rules GDS [GDS ...]\n"
         "       python3 -m wrasse.check.rules --primitives FOLDER")

# Sides of the polygon that stands in for a circle in the tie distance
DISK_SIDES = 512
# Spacing search window, as a multiple of the rule value
SEARCH = 4
# Metals of the Mn rules, as the deck loops over them
METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


class RuleError(RuntimeError):
    """A layout cannot be read or a rule cannot be measured."""


@dataclass(frozen=True)
class WideRule:
    """One wide-line spacing rule, named as the deck reports it."""
    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: str = None


@dataclass
class Finding:
    """One rule's verdict on one cell."""
    cell: str
    rule: str
    passed: bool
    figure: str
    value: float = None
    where: tuple = None

    @property
    def verdict(self):
        return "pass" if self.passed else "FAIL"

    def line(self):
        return f"  {self.cell} {self.rule} {self.verdict} {self.figure}"


# Rule values
def deck_values(kit):
    """The rule values that the kit's DRC deck reads, by rule name."""
    path = kit.klayout_path / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the deck's rule values from {path}: {error}") from None


def rule_value(kit, deck, name):
    """A rule value in um from the kit's tech file, else from the deck's.

    Where both files hold the rule they must agree, since the deck runs on
    its own file and the project's cells are drawn to the tech file.
    """
    values = []
    if name in kit.rules:
        values.append(kit.rule(name))
    if name in deck:
        values.append(float(deck[name]))
    if not values:
        raise RuleError(f"neither the kit's tech file nor its deck has rule {name}")
    if len(set(values)) > 1:
        raise RuleError(f"rule {name} is {values[0]} in the tech file but {values[1]} in the deck")
    return values[0]


def wide_rules(kit, deck=None):
    """The wide-line spacing rules in the deck's order."""
    deck = deck if deck is not None else deck_values(kit)

    def rule(name, layer, key, exclude=None):
        return WideRule(name, layer, rule_value(kit, deck, key),
                        rule_value(kit, deck, f"{key}_w"),
                        rule_value(kit, deck, f"{key}_cr"), exclude)

    rules = [rule("M1.e", "Metal1", "M1_e"), rule("M1.f", "Metal1", "M1_f")]
    for number, metal in enumerate(METALS, start=2):
        rules.append(rule(f"M{number}.e", metal, "Mn_e"))
        rules.append(rule(f"M{number}.f", metal, "Mn_f"))
    # The deck leaves inductor areas out of the TopMetal2 rule
    rules.append(rule("TM2.bR", "TopMetal2", "TM2_bR", exclude="IND"))
    return rules


# Reading
def read(path):
    """Read one GDS and return its layout and single top cell."""
    return gds.read(path, RuleError)


def region(layout, cell, kit, name, purpose="drawing"):
    """All shapes of one kit layer under a cell, flat and merged."""
    return gds.merged(layout, cell, kit.layer(name, purpose))


def um(layout, value):
    return value * layout.dbu


def point_text(layout, point):
    return f"({um(layout, point[0]):.3f}, {um(layout, point[1]):.3f})"


def centre(polygon):
    """Centre of a polygon's box, in database units."""
    box = polygon.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


# Latch-up
def wells(layout, cell, kit):
    """N+ area and substrate ties outside the wells, derived as the deck does."""
    import klayout.db as db
    activ = region(layout, cell, kit, "Activ")
    psd = region(layout, cell, kit, "pSD")
    nwell = region(layout, cell, kit, "NWell")
    digisub = region(layout, cell, kit, "DigiSub")

    # Substrate: the extent less NWell, PWell block and DigiSub's outline
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - region(layout, cell, kit, "PWell", "block") - nwell - digisub_gap

    # N+ area and p+ ties in the substrate
    nactiv = activ - (psd + region(layout, cell, kit, "nSD", "block"))
    nplus = (nactiv & pwell).merged()
    ties = (activ & psd & pwell).merged()
    return nplus, ties


def disk(radius):
    """A polygon inside the circle of a radius in database units.

    Its vertices are rounded toward the centre, so the polygon never reaches
    past the circle and a measured distance is never short of the true one.
    """
    import klayout.db as db
    points = []
    for index in range(DISK_SIDES):
        angle = 2 * math.pi * index / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    """Every point within a radius of a tie.

    Sweep the disk along each tie edge, holes included, and add the ties. The
    region's own Minkowski sum gives the same area but is far slower on a
    ring.
    """
    if radius <= 0:
        return ties.dup()
    shape = disk(radius)
    area = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            area.insert(shape.minkowski_sum(edge, False))
    return area.merged()


def first_polygon(area):
    """The polygon of a region with the lowest left, then bottom, edge."""
    return min(area.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def farthest(nplus, ties):
    """The largest distance from N+ area to its nearest tie, and where.

    Bisect in database units for the least radius whose reach from the ties
    covers all of the N+ area. Return the radius and the centre of the N+
    area left bare at one unit less.
    """
    bounds = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(bounds.width(), bounds.height())) + 1
    if not (nplus - reach(ties, high)).is_empty():
        raise RuleError("the tie distance search did not close")
    if (nplus - ties).is_empty():
        return 0, centre(first_polygon(nplus))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    residue = nplus - reach(ties, low)
    return high, centre(first_polygon(residue))


def latchup(layout, cell, kit, limit):
    """LU.b: every part of N+ area outside a well lies within a limit of a substrate tie.

    The deck grows the ties in octagon steps and flags only an N+ shape that
    no part of reaches. This check measures the farthest part of every shape,
    as the rule's text asks, so a long strip with one end near a tie fails
    here and passes the deck.
    """
    name = cell.name
    nplus, ties = wells(layout, cell, kit)
    if nplus.is_empty():
        return Finding(name, "LU.b", True, "no N+ area outside a well")
    if ties.is_empty():
        where = centre(first_polygon(nplus))
        return Finding(name, "LU.b", False,
                       f"no substrate tie for the N+ area at {point_text(layout, where)}",
                       where=(um(layout, where[0]), um(layout, where[1])))
    distance, where = farthest(nplus, ties)
    value = um(layout, distance)
    limit_dbu = round(limit / layout.dbu)
    figure = (f"largest {value:.3f} um at {point_text(layout, where)} from a substrate tie, "
              f"limit {limit} um")
    passed = distance <= limit_dbu
    if not passed:
        # Count the N+ areas with a part beyond the limit
        beyond = nplus - reach(ties, limit_dbu)
        count = nplus.interacting(beyond).count()
        figure += f", {count} N+ area{'s' if count != 1 else ''} beyond it"
    where = (um(layout, where[0]), um(layout, where[1]))
    return Finding(name, "LU.b", passed, figure, value, where)


# Wide lines
def overlap(pair):
    """Parallel run of an edge pair and the point midway between its edges.

    Edges that are not parallel get no run and the centre of their box.
    """
    import klayout.db as db
    first, second = pair.first, pair.second
    if first.dx() * second.dy() - first.dy() * second.dx() != 0 or second.length() == 0:
        return None, pair.bbox().center()
    # Project both edges on the second one's direction
    ux, uy = second.dx() / second.length(), second.dy() / second.length()

    def along(point):
        return (point.x - second.p1.x) * ux + (point.y - second.p1.y) * uy

    start = max(min(along(first.p1), along(first.p2)), 0.0)
    end = min(max(along(first.p1), along(first.p2)), second.length())
    if end < start:
        return 0.0, pair.bbox().center()
    middle = (start + end) / 2

    # Step halfway across to the first edge's line
    normal = (-uy, ux)
    across = (first.p1.x - second.p1.x) * normal[0] + (first.p1.y - second.p1.y) * normal[1]
    point = db.Point(round(second.p1.x + ux * middle + normal[0] * across / 2),
                     round(second.p1.y + uy * middle + normal[1] * across / 2))
    return end - start, point


def wide_pairs(metal, wide, distance, min_run):
    """Edge pairs closer than a distance with at least one wide edge.

    The first check is the deck's own: metal against its wide part. Where two
    wide lines face each other that check finds nothing, because each wide
    edge lies on a metal edge that shields it. The second check adds those
    pairs by measuring the wide part against itself.
    """
    options = {"min_projection": min_run}
    pairs = list(metal.separation_check(wide, distance, **options).each())
    pairs += list(wide.space_check(distance, **options).each())
    return pairs


def wide_spacing(layout, cell, kit, rule):
    """Smallest spacing among a layer's wide lines, against one rule.

    A line is wide where it survives a shrink and regrow by half the rule's
    width, so a line of exactly that width is not wide. A run counts from the
    rule's run plus 1 nm, as the deck's projection limit does.
    """
    import klayout.db as db
    name = cell.name
    metal = region(layout, cell, kit, rule.layer)
    if metal.is_empty():
        return Finding(name, rule.name, True, f"no {rule.layer}")
    base = metal - region(layout, cell, kit, rule.exclude) if rule.exclude else metal

    # Select wide lines and runs as the deck does
    half = round(rule.width / 2 / layout.dbu)
    wide = base.sized(-half).sized(half)
    rule_text = f"rule {rule.space} um over a run above {rule.run} um"
    if wide.is_empty():
        return Finding(name, rule.name, True,
                       f"no {rule.layer} line wider than {rule.width} um, {rule_text}")
    min_run = round((rule.run + 0.001) / layout.dbu)
    space = round(rule.space / layout.dbu)

    # Measure within a wider window, and check the rule at its own value
    violations = wide_pairs(metal, wide, space, min_run)
    window = wide_pairs(metal, wide, SEARCH * space, min_run)
    if not window:
        return Finding(name, rule.name, True,
                       f"no wide {rule.layer} lines within {um(layout, SEARCH * space):.3f} um "
                       f"over a run above {rule.run} um, {rule_text}")
    measured = []
    for pair in window:
        run, where = overlap(pair)
        measured.append((pair.distance(), where.x, where.y, run))
    distance, x, y, run = min(measured)
    if bool(violations) != (distance < space):
        raise RuleError(f"{rule.name}: the window search and the rule check disagree on {name}")
    where = (um(layout, x), um(layout, y))
    run_text = f" over a {um(layout, run):.3f} um run" if run is not None else ""
    figure = (f"smallest {um(layout, distance):.3f} um at ({where[0]:.3f}, {where[1]:.3f})"
              f"{run_text}, {rule_text}")
    passed = not violations
    if not passed:
        # Count the places under the rule, not the edge pairs
        places = db.EdgePairs(violations).polygons().merged().count()
        figure += f", {places} place{'s' if places != 1 else ''} under it"
    return Finding(name, rule.name, passed, figure, um(layout, distance), where)


# Whole layouts
def check(path, kit=None):
    """Measure every rule on one GDS and return its findings in order."""
    kit = kit or Kit()
    deck = deck_values(kit)
    limit = rule_value(kit, deck, "LU_b")
    rules = wide_rules(kit, deck)
    layout, cell = read(path)
    findings = [latchup(layout, cell, kit, limit)]
    for rule in rules:
        findings.append(wide_spacing(layout, cell, kit, rule))
    return findings


def run(paths, kit=None, out=print):
    """Check each GDS, print a line per rule, and return the count of failures.

    A file that cannot be read or checked counts as one failure.
    """
    start = time.monotonic()
    failures = 0
    for path in paths:
        out(f"rules: checking {path}")
        try:
            findings = check(path, kit)
        except RuntimeError as error:
            # A file that cannot be checked fails, whatever stopped it
            out(f"  {Path(path).name} FAIL {error}")
            failures += 1
            continue
        for finding in findings:
            out(finding.line())
            failures += not finding.passed
    elapsed = time.monotonic() - start
    out(f"rules: {len(paths)} files, {failures} failing, {elapsed:.1f} s")
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--primitives"] and len(argv) == 2:
        # Take every signed-off cell's GDS in the folder, a missing one failing
        from .layout import primitives
        argv, _ = primitives(argv[1])
    elif not argv or argv[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        kit = Kit()
    except KitError as error:
        print(f"rules: FAIL {error}", flush=True)
        return 1
    failures = run(argv, kit, out=lambda line: print(line, flush=True))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
