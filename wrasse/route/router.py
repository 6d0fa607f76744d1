"""Grid router on Metal1 to Metal4"""

import bisect
import heapq
from dataclasses import dataclass, field

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
# Preferred direction: "x" layers hold horizontal tracks, "y" layers vertical ones
DIRECTION = {"Metal1": "x", "Metal2": "y", "Metal3": "x", "Metal4": "y"}
CUTS = {0: "Via1", 1: "Via2", 2: "Via3"}

# Sizes in nm
WIDTH = 300             # every narrow wire, wide enough to enclose a via on both axes
TRACK_STEP = 10         # track coordinates, so that midpoints stay on the 5 nm grid
VIA_COST = 1500         # a via costs as much as this much wire
METAL1_FACTOR = 2       # Metal1 wire costs double, to keep it free near the cells
MARGIN = 2000           # grid beyond the placed shapes
ACCESS_FACTOR = 4       # wire over another net's access point costs this much more
ATTEMPTS = 12           # net orders tried before the router gives up


class RouteError(RuntimeError):
    """The router cannot route the nets as given; nothing is drawn."""


@dataclass(frozen=True)
class Port:
    """A top-level pin: a labelled router node at (x, y) nm on a layer."""
    name: str
    layer: str
    x: int
    y: int


@dataclass
class Net:
    """A net: pins as (instance, label) pairs or Ports, a width in nm, and a shield flag."""
    name: str
    pins: list
    width: int = WIDTH
    shield: bool = False


@dataclass
class Pin:
    """One pin of a net: a shape on a layer, or a port node."""
    net: str
    owner: str
    label: str
    layer: str
    polygon: object
    points: list = field(default_factory=list)
    port: object = None


# Kit rules
def rules(kit):
    """Spacing and via values in nm that the router needs, from the kit's rule values."""
    def nm(name):
        return round(kit.rule(name) * 1000)
    space = {"Metal1": nm("M1_b")}
    wide = {"Metal1": nm("M1_e")}
    long = {"Metal1": nm("M1_f")}
    for layer in LAYERS[1:]:
        space[layer], wide[layer], long[layer] = nm("Mn_b"), nm("Mn_e"), nm("Mn_f")
    found = {
        "space": space,
        "wide_space": wide,
        "long_space": long,
        # Widths above which the wide-line spacing applies (M1.e, Mn.e, M1.f)
        "wide_width": {layer: nm("M1_e_w" if layer == "Metal1" else "Mn_e_w")
                       for layer in LAYERS},
        "long_width": min(nm("M1_f_w"), nm("Mn_f_w")),
        "cut": {"Via1": nm("V1_a"), "Via2": nm("Vn_a"), "Via3": nm("Vn_a")},
        "cut_space": {"Via1": nm("V1_b"), "Via2": nm("Vn_b"), "Via3": nm("Vn_b")},
        "enclosure": max(nm("V1_c1"), nm("Vn_c1")),
    }
    found["pitch"] = round_up(WIDTH + max(space.values()), TRACK_STEP)
    return found


def round_up(value, step):
    return -(-value // step) * step


def snap(value):
    return int(round(value / TRACK_STEP)) * TRACK_STEP


def spacing(rule, layer, width):
    """Spacing that a wire of this width needs, taking its run as long."""
    if width > rule["long_width"]:
        return rule["long_space"][layer]
    if width > rule["wide_width"][layer]:
        return rule["wide_space"][layer]
    return rule["space"][layer]


def tracks(required, low, high, pitch, later=()):
    """Track coordinates from low to high: the required ones, the later ones, and fill.

    A required entry is a coordinate or a (centre, slack) pair: any track
    within slack of the centre serves it. The tightest entries go first; an
    entry that a kept track already serves adds none, and one that finds no
    place at least a pitch from the kept tracks is dropped, so that its pin
    reaches the grid at another crossing or not at all. Later coordinates
    (ports) are taken after every required one, and a port whose coordinate
    is dropped moves to the nearest track. Fill tracks share out each gap at
    no less than the pitch.
    """
    entries = []
    for entry in required:
        centre, slack = entry if isinstance(entry, tuple) else (entry, 0)
        entries.append((max(0, slack) // TRACK_STEP * TRACK_STEP, snap(centre), 0))
    for value in later:
        entries.append((0, snap(value), 1))
    kept = []

    def fits(value):
        place = bisect.bisect_left(kept, value)
        if place > 0 and value - kept[place - 1] < pitch:
            return False
        return place >= len(kept) or kept[place] - value >= pitch

    for slack, centre, _ in sorted(entries, key=lambda entry: (entry[2], entry[0], entry[1])):
        if not low <= centre <= high:
            continue
        place = bisect.bisect_left(kept, centre - slack)
        if place < len(kept) and kept[place] <= centre + slack:
            continue
        for offset in range(0, slack + 1, TRACK_STEP):
            value = next((value for value in (centre - offset, centre + offset)
                          if fits(value)), None)
            if value is not None:
                bisect.insort(kept, value)
                break
    anchors = kept
    if not anchors or anchors[0] - low >= pitch:
        anchors.insert(0, snap(low))
    if high - anchors[-1] >= pitch:
        anchors.append(snap(high))
    result = [anchors[0]]
    for first, second in zip(anchors, anchors[1:]):
        count = max(0, (second - first) // pitch - 1)
        step = (second - first) / (count + 1)
        result += [snap(first + number * step) for number in range(1, count + 1)]
        result.append(second)
    return result


# The grid
class Grid:
    """Tracks of every layer and the node boxes on them."""

    def __init__(self, xs, ys):
        self.xs, self.ys = xs, ys
        self.nx, self.ny = len(xs), len(ys)
        self.size = len(LAYERS) * self.nx * self.ny

    def node(self, layer, i, j):
        return (layer * self.nx + i) * self.ny + j

    def split(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        return layer, i, j

    def point(self, node):
        _, i, j = self.split(node)
        return self.xs[i], self.ys[j]

    @staticmethod
    def half_span(coordinates, index):
        """Lower and upper half gaps around one coordinate."""
        low = coordinates[index] - coordinates[index - 1] if index > 0 else None
        high = coordinates[index + 1] - coordinates[index] if index + 1 < len(coordinates) else None
        low = low if low is not None else high
        high = high if high is not None else low
        return low // 2, high // 2

    def box(self, node, width):
        """The wire box of a node: half way to each neighbour along, width across."""
        import klayout.db as db
        layer, i, j = self.split(node)
        x, y = self.xs[i], self.ys[j]
        half = width // 2
        if DIRECTION[LAYERS[layer]] == "x":
            low, high = self.half_span(self.xs, i)
            return db.Box(x - low, y - half, x + high, y + half)
        low, high = self.half_span(self.ys, j)
        return db.Box(x - half, y - low, x + half, y + high)

    def shift(self, node, step, in_x):
        """The node step places away in x or in y on the same layer, or None off the grid."""
        layer, i, j = self.split(node)
        if in_x:
            i += step
        else:
            j += step
        return self.node(layer, i, j) if 0 <= i < self.nx and 0 <= j < self.ny else None

    def along(self, node, step):
        """The node step places along its layer's track, or None off the grid."""
        return self.shift(node, step, DIRECTION[LAYERS[node // (self.nx * self.ny)]] == "x")

    def across(self, node, step):
        """The node step tracks across on the same layer, or None off the grid."""
        return self.shift(node, step, DIRECTION[LAYERS[node // (self.nx * self.ny)]] != "x")

    def nodes_near(self, layer, box):
        """Nodes of a layer whose centres lie in a box."""
        i0, i1 = bisect.bisect_left(self.xs, box.left), bisect.bisect_right(self.xs, box.right)
        j0, j1 = bisect.bisect_left(self.ys, box.bottom), bisect.bisect_right(self.ys, box.top)
        for i in range(i0, i1):
            for j in range(j0, j1):
                yield self.node(layer, i, j)


def strip_centre(polygon, point):
    """Direction, centre line and width of the straight piece of a polygon under a point."""
    import klayout.db as db
    region = db.Region(polygon)
    reach = 10 ** 7
    row = region & db.Region(db.Box(point.x - reach, point.y - 1, point.x + reach, point.y + 1))
    column = region & db.Region(db.Box(point.x - 1, point.y - reach, point.x + 1, point.y + reach))
    span_x = [piece.bbox() for piece in row.each()
              if piece.bbox().left <= point.x <= piece.bbox().right]
    span_y = [piece.bbox() for piece in column.each()
              if piece.bbox().bottom <= point.y <= piece.bbox().top]
    if not span_x or not span_y:
        return None
    if span_x[0].width() >= span_y[0].height():
        return "x", (span_y[0].bottom + span_y[0].top) // 2, span_y[0].height()
    return "y", (span_x[0].left + span_x[0].right) // 2, span_x[0].width()


# The router
class Router:
    """Routes nets between the labelled pins of placed cells in one top cell.

    instances maps a name to each placed db.Instance; the top cell's own
    shapes and labels belong to the owner "top".
    """

    def __init__(self, layout, top, kit, instances, pitch=None):
        self.layout = layout
        self.top = top
        self.kit = kit
        self.rule = rules(kit)
        self.pitch = pitch or self.rule["pitch"]
        if self.pitch < self.rule["pitch"]:
            raise RouteError(f"a track pitch of {self.pitch} nm is under the kit's "
                             f"{self.rule['pitch']} nm of width and spacing")
        self.owners = {name: self.read(instance.cell, instance.cplx_trans, True)
                       for name, instance in instances.items()}
        self.owners["top"] = self.read(top, None, False)
        self.check_overlaps()

    # Reading the placed cells
    def index(self, name, purpose="drawing"):
        layer, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def read(self, cell, trans, deep):
        """Merged metal and cut regions and the labels of one owner, in top coordinates."""
        import klayout.db as db
        trans = trans or db.ICplxTrans()
        regions, labels = {}, []
        for layer in LAYERS + tuple(CUTS.values()):
            index = self.index(layer)
            shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
            regions[layer] = db.Region(shapes).transformed(trans).merged()
        for layer in LAYERS:
            for purpose in ("text", "pin", "label"):
                if f"{layer}.{purpose}" not in self.kit.layers:
                    continue
                index = self.index(layer, purpose)
                if deep:
                    iterator = cell.begin_shapes_rec(index)
                    while not iterator.at_end():
                        shape = iterator.shape()
                        if shape.is_text():
                            place = trans * iterator.trans()
                            labels.append((layer, shape.text.string,
                                           place.trans(shape.text.trans.disp.to_p())))
                        iterator.next()
                else:
                    for shape in cell.shapes(index).each():
                        if shape.is_text():
                            labels.append((layer, shape.text.string,
                                           trans.trans(shape.text.trans.disp.to_p())))
        return {"regions": regions, "labels": labels}

    def check_overlaps(self):
        names = sorted(self.owners)
        for number, first in enumerate(names):
            for second in names[number + 1:]:
                for layer in LAYERS:
                    both = self.owners[first]["regions"][layer] & self.owners[second]["regions"][layer]
                    if not both.is_empty():
                        box = both.bbox()
                        raise RouteError(f"overlapping obstacles: {first} and {second} overlap "
                                         f"on {layer} at ({box.left / 1000:g}, "
                                         f"{box.bottom / 1000:g}) um")

    def pins(self, net):
        """Pins of a net, one for each polygon that its labels lie on."""
        import klayout.db as db
        found = []
        for pin in net.pins:
            if isinstance(pin, Port):
                if pin.layer not in LAYERS:
                    raise RouteError(f"net {net.name}: port {pin.name} is on {pin.layer}, "
                                     f"not on one of {', '.join(LAYERS)}")
                found.append(Pin(net.name, "port", pin.name, pin.layer, None,
                                 [db.Point(pin.x, pin.y)], pin))
                continue
            owner, label = pin
            if owner not in self.owners:
                raise RouteError(f"net {net.name}: unknown instance '{owner}'")
            shapes = self.owners[owner]
            points = [(layer, point) for layer, text, point in shapes["labels"] if text == label]
            if not points:
                raise RouteError(f"net {net.name}: unknown pin '{label}' of {owner}")
            for layer, point in points:
                probe = db.Box(point, point).enlarged(1)
                polygons = [polygon for polygon in shapes["regions"][layer].each()
                            if polygon.touches(probe)]
                if not polygons:
                    raise RouteError(f"net {net.name}: label '{label}' of {owner} lies on no "
                                     f"{layer} shape")
                same = [known for known in found if known.layer == layer
                        and known.owner == owner and known.polygon == polygons[0]]
                if same:
                    same[0].points.append(point)
                else:
                    found.append(Pin(net.name, owner, label, layer, polygons[0], [point]))
        return found

    # Grid and static masks
    def build_grid(self, pins):
        import klayout.db as db
        bounds = db.Box()
        for shapes in self.owners.values():
            for region in shapes["regions"].values():
                if not region.is_empty():
                    bounds += region.bbox()
        xs_required, ys_required, xs_ports, ys_ports = [], [], [], []
        for pin in pins:
            for point in pin.points:
                bounds += point
                if pin.polygon is None:
                    xs_ports.append(point.x)
                    ys_ports.append(point.y)
                    continue
                found = strip_centre(pin.polygon, point)
                if found is None:
                    continue
                direction, centre, across = found
                # Let a wide strip take any track that still holds a cut inside it
                cut = max(self.rule["cut"].values()) + 2 * self.rule["enclosure"]
                slack = max(0, (across - cut) // 2)
                (ys_required if direction == "x" else xs_required).append((centre, slack))
        if bounds.empty():
            raise RouteError("nothing is placed and no port is given")
        bounds = bounds.enlarged(MARGIN)
        grid = Grid(tracks(xs_required, bounds.left, bounds.right, self.pitch, later=xs_ports),
                    tracks(ys_required, bounds.bottom, bounds.top, self.pitch, later=ys_ports))

        # Move every port to the nearest track crossing
        taken = {}
        for pin in pins:
            if pin.polygon is not None:
                continue
            point = pin.points[0]
            x = min(grid.xs, key=lambda value: (abs(value - point.x), value))
            y = min(grid.ys, key=lambda value: (abs(value - point.y), value))
            key = (pin.layer, x, y)
            if taken.setdefault(key, pin.label) != pin.label:
                raise RouteError(f"ports {taken[key]} and {pin.label} fall on one track crossing "
                                 f"at ({x / 1000:g}, {y / 1000:g}) um")
            pin.points[0] = db.Point(x, y)
            pin.port = Port(pin.port.name, pin.port.layer, x, y)
        return grid

    def polygons(self, layer):
        """Every placed polygon on a layer, with the owner that drew it."""
        for owner, shapes in self.owners.items():
            for polygon in shapes["regions"][layer].each():
                yield owner, polygon

    def masks(self, width):
        """Nodes near each placed polygon, for wires of one width.

        Returns, for each polygon, the nodes whose box comes within spacing of it
        and the nodes whose box overlaps it.
        """
        if width in self._masks:
            return self._masks[width]
        found = []
        for number, layer in enumerate(LAYERS):
            space = max(spacing(self.rule, layer, width), self.rule["wide_space"][layer])
            for _, polygon in self.polygons(layer):
                area = polygon.bbox().enlarged(space + width + self.pitch * 3)
                near, over = set(), set()
                for node in self.grid.nodes_near(number, area):
                    box = self.grid.box(node, width)
                    if polygon.touches(box.enlarged(space - 1)):
                        near.add(node)
                        if polygon.touches(box.enlarged(-1)):
                            over.add(node)
                found.append((layer, polygon, near, over))
        self._masks[width] = found
        return found

    def blocked(self, net, width):
        """Nodes that placed shapes close to a net at one width."""
        key = (net, width)
        if key in self._blocked:
            return self._blocked[key]
        own = {(pin.layer, pin.polygon) for pin in self.net_pins[net] if pin.polygon is not None}
        result = set()
        for layer, polygon, near, over in self.masks(width):
            if (layer, polygon) in own:
                # Own metal may be overlapped, never just missed
                result |= near - over
            else:
                result |= near
        self._blocked[key] = result
        return result

    def cut_blocked(self, level):
        """Crossings where a cut between two levels comes too close to a placed cut."""
        import klayout.db as db
        if level in self._cuts:
            return self._cuts[level]
        name = CUTS[level]
        size, space = self.rule["cut"][name], self.rule["cut_space"][name]
        result = set()
        for _, polygon in self.polygons(name):
            area = polygon.bbox().enlarged(space + size)
            for node in self.grid.nodes_near(level, area):
                x, y = self.grid.point(node)
                cut = db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
                if polygon.touches(cut.enlarged(space - 1)):
                    result.add(node)
        self._cuts[level] = result
        return result

    def cut_box(self, level, node):
        import klayout.db as db
        size = self.rule["cut"][CUTS[level]]
        x, y = self.grid.point(node)
        return db.Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    # Access points
    def terminals(self, pin, width):
        """Nodes where a net's wire can reach a pin, with the cut that joins it, if any."""
        import klayout.db as db
        layer = LAYERS.index(pin.layer)
        if pin.polygon is None:
            x, y = pin.points[0].x, pin.points[0].y
            i, j = bisect.bisect_left(self.grid.xs, x), bisect.bisect_left(self.grid.ys, y)
            if i >= self.grid.nx or j >= self.grid.ny or self.grid.xs[i] != x or self.grid.ys[j] != y:
                raise RouteError(f"net {pin.net}: port {pin.label} at ({x / 1000:g}, "
                                 f"{y / 1000:g}) um lies on no track crossing")
            node = self.grid.node(layer, i, j)
            return {node: None} if node not in self.blocked(pin.net, width) else {}
        if layer + 1 >= len(LAYERS):
            raise RouteError(f"net {pin.net}: pin {pin.label} of {pin.owner} is on "
                             f"{pin.layer}, which has no routing layer above it")
        region = db.Region(pin.polygon)
        found = {}
        blocked = self.blocked(pin.net, width)
        for lower in self.grid.nodes_near(layer, pin.polygon.bbox()):
            cut = self.cut_box(layer, lower)
            if not (db.Region(cut.enlarged(self.rule["enclosure"])) - region).is_empty():
                continue
            if lower in self.cut_blocked(layer):
                continue
            upper = lower + self.grid.nx * self.grid.ny
            if upper not in blocked:
                found[upper] = (layer, lower)
        return found

    # Occupancy
    def free(self, net, node, width, keep_out):
        """Whether a net may place a node, against every shape placed or routed so far."""
        if node in self.blocked(net, width):
            return False
        if self.owner.get(node, net) != net:
            return False
        if any(other != net for other in self.keep.get(node, ())):
            return False
        # Keep the wide-line spacing to what is routed
        for step in range(1, keep_out + 1):
            for sign in (-1, 1):
                side = self.grid.across(node, sign * step)
                for neighbour in (side, self.grid.along(side, -1) if side is not None else None,
                                  self.grid.along(side, 1) if side is not None else None):
                    if neighbour is not None and self.owner.get(neighbour, net) != net:
                        return False
        return True

    def shield_free(self, node):
        """Whether both neighbours across a node can take the ground shield."""
        for sign in (-1, 1):
            side = self.grid.across(node, sign)
            if side is None or not self.free(self.ground, side, WIDTH, 0):
                return False
            for step in (-1, 1):
                beyond = self.grid.along(side, step)
                if beyond is not None and self.owner.get(beyond, self.ground) != self.ground:
                    return False
        return True

    def keep_out(self, width, layer):
        """Tracks across that a wire of this width keeps free of other nets."""
        space = spacing(self.rule, LAYERS[layer], width)
        minimum = self.rule["pitch"]
        count = 0
        while (count + 1) * minimum - width // 2 - WIDTH // 2 < space:
            count += 1
        return count

    def claim(self, net, path, width):
        """Give a path's nodes to a net, with the spacing they need around them."""
        plane = self.grid.nx * self.grid.ny
        for first, second in zip(path, path[1:]):
            if abs(first - second) == plane:
                lower = min(first, second)
                self.vias.append((lower // plane, lower))
        for node in path:
            if node in self.owner and self.owner[node] != net:
                raise RouteError(f"net {net}: node at {self.grid.point(node)} is taken")
            self.owner[node] = net
            self.width.setdefault(node, width)
            layer = node // (self.grid.nx * self.grid.ny)
            for step in (-1, 1):
                neighbour = self.grid.along(node, step)
                if neighbour is not None:
                    self.keep.setdefault(neighbour, set()).add(net)
            for step in range(1, self.keep_out(width, layer) + 1):
                for sign in (-1, 1):
                    side = self.grid.across(node, sign * step)
                    if side is None:
                        continue
                    for neighbour in (side, self.grid.along(side, -1), self.grid.along(side, 1)):
                        if neighbour is not None:
                            self.keep.setdefault(neighbour, set()).add(net)

    # Search
    def search(self, net, width, sources, targets, shielded=False, avoid=()):
        """Cheapest path from any source node to any target node, or None."""
        if not targets:
            return None
        plane = self.grid.nx * self.grid.ny
        keep_out = max(self.keep_out(width, layer) for layer in range(len(LAYERS)))
        avoid = set(avoid)
        points = [self.grid.point(node) for node in targets]
        left, right = min(x for x, _ in points), max(x for x, _ in points)
        bottom, top = min(y for _, y in points), max(y for _, y in points)

        def estimate(node):
            x, y = self.grid.point(node)
            return max(left - x, 0, x - right) + max(bottom - y, 0, y - top)

        def usable(node):
            if node in avoid:
                return False
            if not self.free(net, node, width, keep_out):
                return False
            return not shielded or self.shield_free(node)

        cost, parent, queue = {}, {}, []
        for node in sources:
            if node in cost or not usable(node):
                continue
            cost[node] = 0
            parent[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, spent):
                continue
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            layer = node // plane
            steps = []
            for step in (-1, 1):
                neighbour = self.grid.along(node, step)
                if neighbour is not None:
                    x0, y0 = self.grid.point(node)
                    x1, y1 = self.grid.point(neighbour)
                    length = abs(x1 - x0) + abs(y1 - y0)
                    steps.append((neighbour, length * (METAL1_FACTOR if layer == 0 else 1)))
            # A cut's crossing is keyed by its lower node
            for level, neighbour in ((layer - 1, node - plane), (layer, node + plane)):
                if 0 <= level < len(LAYERS) - 1 and \
                        min(node, neighbour) not in self.cut_blocked(level):
                    steps.append((neighbour, VIA_COST))
            for neighbour, length in steps:
                if any(other not in self.routed and other != net
                       for other in self.access.get(neighbour, ())):
                    length *= ACCESS_FACTOR
                total = spent + length
                if total < cost.get(neighbour, total + 1) and usable(neighbour):
                    cost[neighbour] = total
                    parent[neighbour] = node
                    heapq.heappush(queue, (total + estimate(neighbour), total, neighbour))
        return None

    # Routing
    def route(self, nets, ground=None, ring=None):
        """Route every net and return the shapes to draw; raise RouteError on any failure.

        ground names the net that shields are tied to, and ring the (owner,
        label) of the substrate ring that each shield's two ends reach.
        """
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise RouteError("two nets share a name")
        self.net_pins = {net.name: self.pins(net) for net in nets}
        self.ground = ground
        if any(net.shield for net in nets):
            if ground not in names or ring is None:
                raise RouteError("a shielded net needs a ground net and its substrate ring")
            if ring not in [pin for net in nets if net.name == ground for pin in net.pins]:
                raise RouteError(f"the ring {ring} is not a pin of the ground net {ground}")
        all_pins = [pin for pins in self.net_pins.values() for pin in pins]
        self.grid = self.build_grid(all_pins)
        self._masks, self._blocked, self._cuts = {}, {}, {}
        for net in nets:
            if net.shield and net.width > WIDTH:
                raise RouteError(f"net {net.name}: a shielded net must be {WIDTH} nm wide")

        # Access points of every net, which other nets pass at a cost
        self.access = {}
        for net in nets:
            for pin in self.net_pins[net.name]:
                for node in self.terminals(pin, net.width):
                    self.access.setdefault(node, set()).add(net.name)

        # Shielded nets first, then wide ones, then the rest by spread
        def order(net):
            pins = self.net_pins[net.name]
            xs = [point.x for pin in pins for point in pin.points]
            ys = [point.y for pin in pins for point in pin.points]
            return (not net.shield, -net.width, max(xs) - min(xs) + max(ys) - min(ys))
        queue = sorted(nets, key=order)

        # Move a net that fails to the front and start again, a fixed number of times
        for attempt in range(1, ATTEMPTS + 1):
            self.owner, self.keep, self.width = {}, {}, {}
            self.pin_cuts, self.vias, self.shields, self.ties = [], [], [], []
            self.routed = set()
            try:
                for net in queue:
                    self.failing = net
                    self.route_net(net)
                    if net.shield:
                        self.shield(net, ring)
                    self.routed.add(net.name)
                return Routing(self)
            except RouteError as error:
                failed = self.failing
                if attempt == ATTEMPTS or queue[0] is failed:
                    raise RouteError(f"{error} (after {attempt} net orders)") from None
                queue = [failed] + [net for net in queue if net is not failed]
        raise AssertionError("unreachable")

    def route_net(self, net):
        pins = self.net_pins[net.name]
        if len(pins) < 2:
            raise RouteError(f"net {net.name} has {len(pins)} pin, at least 2 are needed")
        access = []
        for pin in pins:
            found = self.terminals(pin, net.width)
            if not found:
                raise RouteError(f"net {net.name}: pin {pin.label} of {pin.owner} has no free "
                                 "access point on the track grid")
            access.append(found)
        tree = set()
        joined = [0]
        sources = dict(access[0])
        while len(joined) < len(pins):
            targets = {}
            for number, found in enumerate(access):
                if number not in joined:
                    for node, cut in found.items():
                        targets.setdefault(node, (number, cut))
            path = self.search(net.name, net.width, list(tree) or list(sources), targets,
                               shielded=net.shield)
            if path is None:
                missing = [f"{pins[number].label} of {pins[number].owner}"
                           for number in range(len(pins)) if number not in joined]
                raise RouteError(f"net {net.name} is unroutable: no path reaches "
                                 f"{', '.join(missing)}")
            if not tree and sources.get(path[0]):
                self.pin_cuts.append(sources[path[0]])
            number, cut = targets[path[-1]]
            if cut:
                self.pin_cuts.append(cut)
            joined.append(number)
            self.claim(net.name, path, net.width)
            tree |= set(path)

    def runs(self, net):
        """Straight runs of a net's nodes along their tracks, two nodes or longer."""
        nodes = {node for node, owner in self.owner.items() if owner == net and node in self.width}
        found = []
        for node in sorted(nodes):
            before = self.grid.along(node, -1)
            if before in nodes:
                continue
            run = [node]
            while True:
                after = self.grid.along(run[-1], 1)
                if after not in nodes:
                    break
                run.append(after)
            if len(run) >= 2:
                found.append(run)
        return found

    def shield(self, net, ring):
        """Fill both neighbouring tracks of every run with ground, tied to the ring at both ends."""
        owner, label = ring
        ring_pins = [pin for pin in self.net_pins[self.ground]
                     if pin.owner == owner and pin.label == label]
        targets = {}
        for pin in ring_pins:
            for node, cut in self.terminals(pin, WIDTH).items():
                targets[node] = cut
        pieces = []
        for run in self.runs(net.name):
            for sign in (-1, 1):
                piece = [self.grid.across(node, sign) for node in run]
                if any(node is None or not self.free(self.ground, node, WIDTH, 0) for node in piece):
                    raise RouteError(f"net {net.name}: no room for its shield beside the run at "
                                     f"{self.grid.point(run[0])}")
                pieces.append(piece)
        for piece in pieces:
            self.claim(self.ground, piece, WIDTH)
        self.shields += pieces
        shield_nodes = {node for piece in pieces for node in piece}
        for piece in pieces:
            ties = set()
            for end in (piece[0], piece[-1]):
                avoid = (shield_nodes - {end}) | ties
                path = self.search(self.ground, WIDTH, [end], targets, avoid=avoid)
                if path is None:
                    raise RouteError(f"net {net.name}: the shield end at "
                                     f"({self.grid.point(end)[0] / 1000:g}, "
                                     f"{self.grid.point(end)[1] / 1000:g}) um cannot reach the ring")
                if targets[path[-1]]:
                    self.pin_cuts.append(targets[path[-1]])
                self.claim(self.ground, path, WIDTH)
                ties |= set(path[1:])
                self.ties.append(path)


class Routing:
    """The shapes of a finished routing, ready to draw."""

    def __init__(self, router):
        import klayout.db as db
        grid = router.grid
        plane = grid.nx * grid.ny
        self.router = router
        self.metal = {layer: db.Region() for layer in LAYERS}
        self.cuts = {name: db.Region() for name in CUTS.values()}
        self.nets = {}
        pieces = {}
        for node, net in router.owner.items():
            if node not in router.width:
                continue
            layer = LAYERS[node // plane]
            box = grid.box(node, router.width[node])
            pieces.setdefault((net, layer), db.Region()).insert(box)
        # Close each net's gaps under the notch rule. Wide wires of one net
        # on neighbouring tracks leave them, while narrow ones never come
        # that close and so never merge into a wide shape
        for (net, layer), region in sorted(pieces.items()):
            close = (router.rule["space"][layer] - TRACK_STEP) // 2
            region = region.sized(close).sized(-close).merged()
            self.metal[layer] += region
            self.nets.setdefault(net, db.Region()).insert(region)
        # Cuts of the paths and of the pins
        for level, node in router.vias + router.pin_cuts:
            self.cuts[CUTS[level]].insert(router.cut_box(level, node))
        for region in list(self.metal.values()) + list(self.cuts.values()):
            region.merge()
        self.ports = []
        for pins in router.net_pins.values():
            for pin in pins:
                if pin.port:
                    node = grid.node(LAYERS.index(pin.layer), grid.xs.index(pin.port.x),
                                     grid.ys.index(pin.port.y))
                    self.ports.append((pin.port, grid.box(node, router.width.get(node, WIDTH))))
        self.shields = router.shields
        self.ties = router.ties
        self.grid = grid

    def draw(self, layout, cell, kit):
        import klayout.db as db
        for name, region in list(self.metal.items()) + list(self.cuts.items()):
            layer, datatype = kit.layer(name)
            cell.shapes(layout.layer(layer, datatype)).insert(region)
        for port, box in self.ports:
            layer, datatype = kit.layer(port.layer, "pin")
            cell.shapes(layout.layer(layer, datatype)).insert(box)
            layer, datatype = kit.layer(port.layer, "text")
            cell.shapes(layout.layer(layer, datatype)).insert(
                db.Text(port.name, db.Trans(port.x, port.y)))
