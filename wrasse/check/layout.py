"""Matched-layout check"""

import sys
import time
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

from . import gds
from .rings import enclosed, ring_faults

# Conductors from poly up, and the cuts between them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
        ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5"),
        ("TopVia2", "TopMetal1", "TopMetal2"))
# Layers read from the file, by kit name
DRAWN = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "SalBlock", "PolyRes", "RES",
         "MIM", "Vmim", "TopVia1") + METALS + tuple(via for via, _, _ in VIAS)
# Purposes whose texts name a net
LABEL_PURPOSES = ("text", "label", "pin")
RULES = ("devices", "ring", "dummies", "centroids")
# Innermost tie ring of each transistor kind
# An rppd or MIM group may sit in a ring of either kind
TIE_RING = {"pmos": "ntap", "nmos": "ptap"}


class LayoutError(RuntimeError):
    """The layout cannot be read or checked."""


@dataclass
class Device:
    """One finger, rppd bar or MIM unit."""
    kind: str
    polygon: object
    area: object
    centroid: tuple
    nets: tuple
    row: object = None

    @property
    def dummy(self):
        return len(set(self.nets)) == 1


@dataclass
class Finding:
    """One rule's verdict on one cell."""
    rule: str
    passed: bool
    value: str
    details: list = field(default_factory=list)
    applies: bool = True

    @property
    def verdict(self):
        if not self.applies:
            return "n/a"
        return "pass" if self.passed else "fail"


# Geometry
def polygon_moments(polygon):
    """Area and exact centroid of a polygon, holes included, in database units."""
    area = Fraction(0)
    sum_x = Fraction(0)
    sum_y = Fraction(0)
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        twice = 0
        moment_x = 0
        moment_y = 0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
        if twice == 0:
            continue
        # Weight each piece's centroid by its unsigned area
        piece_area = Fraction(abs(twice), 2)
        area += piece_area
        sum_x += piece_area * Fraction(moment_x, 3 * twice)
        sum_y += piece_area * Fraction(moment_y, 3 * twice)
    if area == 0:
        raise LayoutError(f"polygon {polygon} has no area")
    return area, (sum_x / area, sum_y / area)


def interior_point(polygon):
    """A point strictly inside a polygon: the vertex mean of its largest convex piece."""
    import klayout.db as db
    pieces = polygon.decompose_convex()
    piece = max(pieces, key=lambda simple: simple.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def inside(region, area):
    return (region - area).is_empty()


# Reading
def read(path):
    """Read one GDS and return its layout and single top cell."""
    return gds.read(path, LayoutError)


class Traced:
    """Nets of a cell traced through the drawn layers, named by its pin labels."""

    def __init__(self, layout, cell, kit):
        import klayout.db as db
        self.layout = layout
        self.cell = cell
        self.kit = kit

        # Take the pin labels from the top cell before flattening
        labels = []
        for metal in METALS:
            for purpose in LABEL_PURPOSES:
                index = self.find(metal, purpose)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        labels.append((metal, shape.text.string, shape.text.trans.disp.to_p()))
        cell.flatten(True)

        # Flat merged regions for geometry
        self.flat = {name: self.region(name) for name in DRAWN}
        flat = self.flat
        self.resistor_mark = flat["PolyRes"] + flat["RES"]
        self.gates = ((flat["GatPoly"] & flat["Activ"]) - self.resistor_mark).merged()
        self.diffusion = (flat["Activ"] - flat["GatPoly"]).merged()
        # A poly resistor body is its marker, which the kit's PCells leave bare of GatPoly
        self.bodies = flat["PolyRes"].interacting(flat["GatPoly"])
        self.rppd = ((self.bodies & flat["pSD"] & flat["SalBlock"]) - flat["nSD"]).merged()
        self.poly = (flat["GatPoly"] - self.resistor_mark).merged()

        # Connectivity
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        deep = {name: l2n.make_polygon_layer(self.index(name), name) for name in DRAWN}
        mark = deep["PolyRes"] + deep["RES"]
        self.layers = {
            "diffusion": deep["Activ"] - deep["GatPoly"],
            "poly": deep["GatPoly"] - mark,
            "mim": deep["MIM"],
            "mim_via": deep["Vmim"] + (deep["TopVia1"] & deep["MIM"]),
            "top_via": deep["TopVia1"] - deep["MIM"],
        }
        for name in METALS + tuple(via for via, _, _ in VIAS) + ("Cont",):
            self.layers[name] = deep[name]
        for name in ("diffusion", "poly", "mim_via", "top_via"):
            l2n.register(self.layers[name], name)
        connections = [("Cont", "diffusion"), ("Cont", "poly"), ("Cont", "Metal1"),
                       ("mim_via", "mim"), ("mim_via", "TopMetal1"),
                       ("top_via", "Metal5"), ("top_via", "TopMetal1")]
        connections += [(via, lower) for via, lower, _ in VIAS]
        connections += [(via, upper) for via, _, upper in VIAS]
        for name in self.layers:
            l2n.connect(self.layers[name])
        for first, second in connections:
            l2n.connect(self.layers[first], self.layers[second])
        l2n.extract_netlist()
        self.l2n = l2n

        # Name nets from the labels on their metal
        self.names = {}
        self.stray = []
        for metal, text, point in labels:
            net = self.probe(metal, point)
            if net is None:
                self.stray.append(f"label '{text}' on {metal} touches no {metal}")
                continue
            self.names.setdefault(net, set()).add(text)

    def find(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.kit.layers:
            return None
        layer, datatype = self.kit.layers[key]
        return self.layout.find_layer(layer, datatype)

    def index(self, name):
        """Layer index of a drawn layer, created empty when the file has none."""
        layer, datatype = self.kit.layer(name)
        index = self.layout.find_layer(layer, datatype)
        return index if index is not None else self.layout.layer(layer, datatype)

    def region(self, name):
        import klayout.db as db
        return db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()

    def probe(self, layer, point):
        """The net id of a layer at a point, or None where the layer is absent."""
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def net_at(self, layer, polygon):
        net = self.probe(layer, interior_point(polygon))
        if net is None:
            raise LayoutError(f"no {layer} net found inside {polygon}")
        return net

    def name(self, net):
        if net in self.names:
            return "+".join(sorted(self.names[net]))
        return f"net{net}"

    def labelled(self, net):
        return net in self.names


# Devices
def transistors(traced):
    """Every gate over diffusion, with its row and its gate and diffusion nets."""
    import klayout.db as db
    flat = traced.flat
    devices = []
    gate_rows = flat["Activ"].interacting(traced.gates)
    for row_number, row in enumerate(gate_rows.each()):
        for gate in traced.gates.interacting(db.Region(row)).each():
            gate_region = db.Region(gate)
            kind = "pmos" if inside(gate_region, flat["pSD"]) else "nmos"
            sides = traced.diffusion.interacting(gate_region)
            nets = [traced.net_at("poly", gate)]
            nets += [traced.net_at("diffusion", side) for side in sides.each()]
            area, centroid = polygon_moments(gate)
            devices.append(Device(kind, gate, area, centroid, tuple(nets), row=("activ", row_number)))
    return devices


def two_terminal(traced):
    """Every rppd bar and MIM unit, with the nets at its two ends or plates."""
    import klayout.db as db
    devices = []
    for body in traced.rppd.each():
        heads = traced.poly.interacting(db.Region(body))
        nets = tuple(traced.net_at("poly", head) for head in heads.each())
        if len(nets) != 2:
            raise LayoutError(f"rppd bar at {body.bbox()} has {len(nets)} heads, expected 2")
        area, centroid = polygon_moments(body)
        devices.append(Device("rppd", body, area, centroid, nets))
    for unit in traced.flat["MIM"].each():
        top = traced.net_at("mim", unit)
        bottom = traced.probe("Metal5", interior_point(unit))
        if bottom is None:
            raise LayoutError(f"MIM unit at {unit.bbox()} has no Metal5 plate under it")
        area, centroid = polygon_moments(unit)
        devices.append(Device("mim", unit, area, centroid, (top, bottom)))
    return devices


def unknown_resistors(traced):
    """Poly resistor bodies that are not rppd."""
    return (traced.bodies - traced.rppd).merged().count()


# Rings
@dataclass
class Ring:
    polygon: object
    kind: str
    area: object
    faults: list
    contacts: int
    net: str


def tap_rings(traced):
    """Every diffusion polygon with a hole and no gate, with its faults."""
    import klayout.db as db
    flat = traced.flat
    found = []
    for polygon in flat["Activ"].each():
        if polygon.holes() == 0:
            continue
        region = db.Region(polygon)
        if not (region & flat["GatPoly"]).is_empty():
            continue
        faults, contacts, _ = ring_faults(polygon, flat["Metal1"], flat["Cont"])
        in_well = inside(region, flat["NWell"])
        out_well = (region & flat["NWell"]).is_empty()
        in_psd = inside(region, flat["pSD"])
        out_psd = (region & flat["pSD"]).is_empty()
        if in_psd and out_well:
            kind = "ptap"
        elif in_well and out_psd:
            kind = "ntap"
        else:
            kind = "tap"
            faults.append("the ring is neither a ptap (pSD outside n-well) nor an ntap "
                          "(n-well outside pSD)")
        net = traced.name(traced.net_at("diffusion", polygon))
        found.append(Ring(polygon, kind, enclosed(polygon), faults, contacts, net))
    return found


def innermost(rings, device):
    """Index of the smallest ring that encloses a device, or None."""
    import klayout.db as db
    region = db.Region(device.polygon)
    around = [index for index, ring in enumerate(rings) if inside(region, ring.area)]
    if not around:
        return None
    return min(around, key=lambda index: rings[index].area.area())


# Rows
def two_terminal_rows(devices):
    """Rows of bars or units: devices whose spans across the row overlap, in order along it.

    A bar's row runs across its length, so vertical bars form rows in x. A MIM
    unit's row runs in x.
    """
    def axis(device):
        box = device.polygon.bbox()
        return "y" if device.kind == "rppd" and box.width() > box.height() else "x"

    rows = []
    for direction in ("x", "y"):
        members = [device for device in devices if axis(device) == direction]
        # Span across the row's direction
        spans = sorted(members, key=lambda device: span(device, direction)[0])
        current, reach = [], None
        for device in spans:
            low, high = span(device, direction)
            if current and low < reach:
                current.append(device)
                reach = max(reach, high)
            else:
                if current:
                    rows.append((direction, current))
                current, reach = [device], high
        if current:
            rows.append((direction, current))
    return rows


def span(device, direction):
    box = device.polygon.bbox()
    return (box.bottom, box.top) if direction == "x" else (box.left, box.right)


def ordered(devices, direction):
    key = (lambda device: device.centroid[0]) if direction == "x" else \
        (lambda device: device.centroid[1])
    return sorted(devices, key=key)


# Members
def members(traced, devices):
    """Matched members of one group: name -> its non-dummy devices."""
    found = {}
    live = [device for device in devices if not device.dummy]
    if devices and devices[0].kind in ("nmos", "pmos"):
        # A finger's member is its gate net and set of diffusion nets
        for device in live:
            gate, *sides = device.nets
            found.setdefault((gate, frozenset(sides)), []).append(device)

        def describe(key):
            gate, sides = key
            return f"{traced.name(gate)}({','.join(sorted(traced.name(net) for net in sides))})"
        return named(found, describe)

    # Bars and units join through unlabelled nets into chains
    parent = list(range(len(live)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, device in enumerate(live):
        for net in device.nets:
            if not traced.labelled(net):
                by_net.setdefault(net, []).append(index)
    for indices in by_net.values():
        for index in indices[1:]:
            parent[root(index)] = root(indices[0])
    chains = {}
    for index, device in enumerate(live):
        chains.setdefault(root(index), []).append(device)

    # Chains between the same labelled nets are one member
    for chain in chains.values():
        ends = frozenset(net for device in chain for net in device.nets if traced.labelled(net))
        key = ends if ends else ("unlabelled", chain[0].nets[0])
        found.setdefault(key, []).extend(chain)
    prefix = "r" if devices and devices[0].kind == "rppd" else "c"

    def describe(key):
        if isinstance(key, tuple):
            return f"{prefix}(unlabelled {traced.name(key[1])})"
        return f"{prefix}({','.join(sorted(traced.name(net) for net in key))})"
    return named(found, describe)


def named(found, describe):
    """Key members by name, numbering names that two members share."""
    result = {}
    for key, group in found.items():
        name = describe(key)
        if name in result:
            count = 2
            while f"{name}#{count}" in result:
                count += 1
            name = f"{name}#{count}"
        result[name] = group
    return result


def centroid(devices):
    """Area-weighted centroid of a member's devices."""
    total = sum(device.area for device in devices)
    x = sum(device.area * device.centroid[0] for device in devices) / total
    y = sum(device.area * device.centroid[1] for device in devices) / total
    return x, y


def largest_distance(found):
    """Largest squared distance between member centroids, and its two members.

    Members are taken in name order, so the result does not depend on the order
    in which the layout lists them.
    """
    points = {name: centroid(devices) for name, devices in sorted(found.items())}
    worst = None
    for first, second in combinations(sorted(points), 2):
        (x1, y1), (x2, y2) = points[first], points[second]
        squared = (x1 - x2) ** 2 + (y1 - y2) ** 2
        if worst is None or squared > worst[0]:
            worst = (squared, first, second)
    return worst


# The check
@dataclass
class Group:
    ring: object
    kind: str
    devices: list
    label: str = ""


def check_cell(path, kit):
    """Check one GDS and return its cell name and findings, one per rule."""
    layout, cell = read(path)
    name = cell.name
    nm = layout.dbu * 1000
    grid = Fraction(round(kit.grid * 1000)) / Fraction(nm).limit_denominator(1000)
    traced = Traced(layout, cell, kit)
    devices = transistors(traced) + two_terminal(traced)
    unknown = unknown_resistors(traced)

    # Devices
    counts = {kind: sum(device.kind == kind for device in devices)
              for kind in ("nmos", "pmos", "rppd", "mim")}
    summary = (f"{counts['nmos']} nmos and {counts['pmos']} pmos fingers, "
               f"{counts['rppd']} rppd bars, {counts['mim']} MIM units")
    device_details = list(traced.stray)
    if unknown:
        device_details.append(f"{unknown} poly resistor bodies are not rppd and are not checked")
    findings = [Finding("devices", bool(devices) and not unknown and not traced.stray,
                        summary if devices else "no devices", device_details)]
    if not devices:
        findings += [Finding(rule, False, "no devices to check") for rule in RULES[1:]]
        return name, findings

    # Groups: devices of one kind inside one innermost ring
    rings = tap_rings(traced)
    groups = {}
    for device in devices:
        key = (innermost(rings, device), device.kind)
        groups.setdefault(key, []).append(device)
    ordered_groups = []
    for number, ((ring_index, kind), group_devices) in enumerate(
            sorted(groups.items(), key=lambda item: (item[0][0] is None, item[0][0] or 0,
                                                     item[0][1])), start=1):
        ring = rings[ring_index] if ring_index is not None else None
        where = f"in {ring.kind} ring {ring.net}" if ring else "outside every ring"
        ordered_groups.append(Group(ring, kind, group_devices,
                                    f"group {number} ({len(group_devices)} {kind} {where})"))

    # Ring of the right kind around every group
    ring_details = []
    failed = 0
    for group in ordered_groups:
        needed = TIE_RING.get(group.kind)
        lacks = f"{group.kind} needs a closed {needed} ring of its own" if needed else ""
        if group.ring is None:
            failed += 1
            ring_details.append(f"{group.label}: fail, not inside a closed ring"
                                + (f", {lacks}" if lacks else ""))
            continue
        box = group.ring.polygon.bbox()
        size = f"{box.width() * nm / 1000:g} x {box.height() * nm / 1000:g} um"
        problems = list(group.ring.faults)
        # Check the kind of the innermost ring
        if needed and group.ring.kind != needed:
            article = "an" if group.ring.kind == "ntap" else "a"
            problems.insert(0, f"{article} {group.ring.kind} ring, where {lacks}")
        if problems:
            failed += 1
            ring_details.append(f"{group.label}: fail, ring {size}: " + ", ".join(problems))
        else:
            ring_details.append(f"{group.label}: pass, closed {group.ring.kind} ring {size}, "
                                f"{group.ring.contacts} contacts")
    findings.append(Finding("ring", failed == 0,
                            f"{len(ordered_groups) - failed} of {len(ordered_groups)} groups "
                            "inside a closed ring of the kind they need", ring_details))

    # Dummies at both ends of every row
    row_details = []
    rows = 0
    bad_rows = 0
    for group in ordered_groups:
        if group.kind in ("nmos", "pmos"):
            by_row = {}
            for device in group.devices:
                by_row.setdefault(device.row, []).append(device)
            group_rows = []
            for row in by_row.values():
                boxes = [device.polygon.bbox() for device in row]
                spread_x = max(box.center().x for box in boxes) - min(box.center().x for box in boxes)
                spread_y = max(box.center().y for box in boxes) - min(box.center().y for box in boxes)
                group_rows.append(("x" if spread_x >= spread_y else "y", row))
        else:
            group_rows = two_terminal_rows(group.devices)
        for direction, row in group_rows:
            rows += 1
            row = ordered(row, direction)
            first, last = row[0], row[-1]
            at = row[0].polygon.bbox()
            where = (f"{len(row)} {group.kind} in {direction} from "
                     f"({at.left * nm / 1000:g}, {at.bottom * nm / 1000:g}) um")
            missing = [end for end, device in (("first", first), ("last", last))
                       if not device.dummy]
            if missing:
                bad_rows += 1
                row_details.append(f"{group.label}, row of {where}: fail, no dummy at the "
                                   f"{' and '.join(missing)} end")
            else:
                row_details.append(f"{group.label}, row of {where}: pass")
    findings.append(Finding("dummies", bad_rows == 0,
                            f"{rows - bad_rows} of {rows} rows with a dummy at both ends",
                            row_details))

    # Centroids of every matched group
    centroid_details = []
    worst = None
    matched = 0
    for group in ordered_groups:
        found = members(traced, group.devices)
        if len(found) < 2:
            names = ", ".join(found) or "none"
            centroid_details.append(f"{group.label}: not a matched group, "
                                    f"{len(found)} member ({names})")
            continue
        matched += 1
        squared, first, second = largest_distance(found)
        distance = float(squared) ** 0.5 * nm
        passed = squared <= grid * grid
        centroid_details.append(f"{group.label}: {'pass' if passed else 'fail'}, "
                                f"{distance:.1f} nm between {first} and {second} "
                                f"({len(found)} members)")
        if worst is None or squared > worst[0]:
            worst = (squared, distance, first, second, group.label)
    if worst is None:
        findings.append(Finding("centroids", True, "no matched group (every group has "
                                "one member)", centroid_details, applies=False))
    else:
        squared, distance, first, second, label = worst
        findings.append(Finding("centroids", squared <= grid * grid,
                                f"{distance:.1f} nm between {first} and {second} in "
                                f"{label.split(' (')[0]} (limit {float(grid) * nm:g} nm, "
                                f"{matched} matched group{'s' if matched > 1 else ''})",
                                centroid_details))
    return name, findings


def ring_cell(path, label):
    """Findings of a standalone ring cell, which holds no device: only its ring is judged."""
    from .rings import RingError, check
    layout, cell = read(path)
    try:
        report = check(path, label)
    except RingError as error:
        ring = Finding("ring", False, str(error).split(": ", 1)[-1])
    else:
        box = report["ring"]
        nm = layout.dbu * 1000
        ring = Finding("ring", True, f"closed ring {box.width() * nm / 1000:g} x "
                                     f"{box.height() * nm / 1000:g} um, {report['contacts']} "
                                     f"contacts, labelled {label}")
    reason = "a ring cell holds no device"
    return cell.name, [Finding("devices", True, reason, applies=False), ring] + \
        [Finding(rule, True, reason, applies=False) for rule in RULES[2:]]


def run(paths, kit=None, out=print, rings=None):
    """Check each GDS, print one line per rule and cell, and return the failure count.

    rings maps the path of a standalone ring cell to its pin label; such a cell
    is judged by its ring alone.
    """
    from ..pdk import Kit
    rings = rings or {}
    failures = 0
    try:
        kit = kit or Kit()
    except Exception as error:  # a missing kit fails every file
        out(f"layout check: cannot load the kit: {error}")
        return max(1, len(paths))
    for path in paths:
        start = time.perf_counter()
        name = Path(path).stem
        try:
            if str(path) in rings:
                name, findings = ring_cell(path, rings[str(path)])
            else:
                name, findings = check_cell(path, kit)
        except LayoutError as error:
            findings = [Finding("read", False, str(error))]
        except Exception as error:  # report a crash as a failure of this file
            first_line = str(error).splitlines()[0] if str(error) else ""
            findings = [Finding("read", False, f"the check crashed: {type(error).__name__}: "
                                               f"{first_line}")]
        seconds = time.perf_counter() - start
        for finding in findings:
            out(f"{name:<14} {finding.rule:<10} {finding.verdict:<5} {finding.value}")
            for detail in finding.details:
                out(f"{'':<14}   {detail}")
        failed = any(finding.applies and not finding.passed for finding in findings)
        out(f"{name:<14} {'result':<10} {'fail' if failed else 'pass':<5} "
            f"checked in {seconds:.2f} s")
        failures += failed
    return failures


def primitives(folder):
    """Every catalogued primitive's GDS and the routed test cell's in a folder, and the ring cells' labels."""
    from ..primitives import catalog, ring
    from ..route import demo
    paths = [str(Path(folder) / f"{name}.gds") for name in catalog.CELLS + [demo.NAME]]
    labels = {str(Path(folder) / f"{name}.gds"): ring.PORT[kind]
              for name, (kind, _) in catalog.RINGS.items()}
    return paths, labels


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rings = {}
    if argv[:1] == ["--primitives"] and len(argv) == 2:
        argv, rings = primitives(argv[1])
    elif not argv or argv[0].startswith("-"):
        print("usage: python3 -m wrasse.check.layout GDS [GDS ...]\n"
              "       python3 -m wrasse.check.layout --primitives FOLDER", file=sys.stderr)
        return 2
    failures = run(argv, rings=rings)
    print(f"layout check: {len(argv) - failures} of {len(argv)} files pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
