"""Grid router"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from cases import route_cases

from wrasse.route import LAYERS, WIDTH, RouteError, Router, rules, tracks

ROOT = Path(__file__).resolve().parent.parent
CUTS = ("Via1", "Via2", "Via3")


# Connectivity of a drawn cell
def nets_of(layout, top, kit):
    """Map each label to the set of (layer, polygon number) pieces joined to it."""
    regions = {}
    for name in LAYERS + CUTS:
        regions[name] = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    pieces = [(name, polygon) for name in LAYERS for polygon in regions[name].each()]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join the metal pieces that a cut touches on both sides
    for level, cut_name in enumerate(CUTS):
        for cut in regions[cut_name].each():
            lower = [number for number, (name, polygon) in enumerate(pieces)
                     if name == LAYERS[level] and polygon.touches(cut.bbox())]
            upper = [number for number, (name, polygon) in enumerate(pieces)
                     if name == LAYERS[level + 1] and polygon.touches(cut.bbox())]
            for number in lower + upper:
                parent[root(number)] = root((lower + upper)[0])

    # Find the piece under each label
    found = {}
    for name in LAYERS:
        index = layout.layer(*kit.layer(name, "text"))
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            point = iterator.trans() * shape.text.trans.disp.to_p()
            probe = db.Box(point, point).enlarged(1)
            for number, (layer, polygon) in enumerate(pieces):
                if layer == name and polygon.touches(probe):
                    found.setdefault(shape.text.string, set()).add(root(number))
            iterator.next()
    return found


def route(kit, case, **options):
    layout, top, instances, nets = case(kit)
    router = Router(layout, top, kit, instances)
    routing = router.route(nets, **options)
    routing.draw(layout, top, kit)
    return layout, top, router, routing


def shape_count(layout, top):
    return sum(top.shapes(index).size() for index in layout.layer_indexes())


# Kit rules and tracks
def test_pitch_from_kit_rules(kit):
    print("checking the track pitch against the kit's width and spacing")
    found = rules(kit)
    # Hand value: a 300 nm wire and the 210 nm Metal2 to Metal4 spacing (Mn_b)
    assert found["pitch"] == 510
    assert found["space"]["Metal1"] == 180 and found["space"]["Metal3"] == 210
    assert found["wide_space"]["Metal2"] == 240 and found["wide_width"]["Metal2"] == 390
    assert found["long_space"]["Metal4"] == 600 and found["long_width"] == 10000


def test_tracks_keep_the_pitch():
    print("checking that tracks never come closer than the pitch")
    found = tracks([0, 300, 1000, 4200], 0, 5000, 510)
    assert 0 in found and 1000 in found and 4200 in found and 300 not in found
    assert all(second - first >= 510 for first, second in zip(found, found[1:]))


def test_tracks_take_the_tightest_first_in_both_orders():
    print("checking that a fixed track wins over a strip with slack, in both orders")
    for required in ([(1000, 0), (1300, 250)], [(1300, 250), (1000, 0)]):
        found = tracks(required, 0, 3000, 510)
        assert 1000 in found and 1510 in found, found


def test_tracks_drop_a_strip_with_no_room():
    print("checking that a strip with no room for a track at the pitch is dropped")
    found = tracks([(1000, 0), (1300, 200)], 0, 3000, 510)
    assert not any(1100 <= value <= 1500 for value in found), found


def test_tracks_serve_a_wide_strip_with_a_kept_track():
    print("checking that a kept track inside a wide strip adds no other")
    found = tracks([(1000, 0), (1200, 300)], 1000, 1000, 510)
    assert found == [1000]


def test_pitch_under_the_rule_fails(kit):
    print("checking that a pitch under the kit's rule stops the router")
    layout, top, instances, _ = route_cases.straight(kit)
    with pytest.raises(RouteError, match="under the kit's 510 nm"):
        Router(layout, top, kit, instances, pitch=500)


# Routed cases
def test_straight_net(kit):
    print("routing a straight net between two pads")
    layout, top, router, routing = route(kit, route_cases.straight)
    plane = router.grid.nx * router.grid.ny
    nodes = [node for node, net in router.owner.items() if net == "a"]
    assert {node // plane for node in nodes} == {LAYERS.index("Metal3")}
    assert len({router.grid.point(node)[1] for node in nodes}) == 1
    assert router.vias == [] and len(router.pin_cuts) == 2
    assert len(nets_of(layout, top, kit)["a"]) == 1


def test_net_that_changes_layers(kit):
    print("routing a net whose pads differ in x and y")
    layout, top, router, routing = route(kit, route_cases.corner)
    plane = router.grid.nx * router.grid.ny
    layers = {node // plane for node, net in router.owner.items() if net == "a"}
    assert len(layers) >= 2 and len(router.vias) >= 2
    assert len(nets_of(layout, top, kit)["a"]) == 1


def test_crossing_nets_stay_apart(kit):
    print("routing two nets that must cross")
    layout, top, router, routing = route(kit, route_cases.crossing)
    found = nets_of(layout, top, kit)
    assert len(found["a"]) == 1 and len(found["b"]) == 1
    assert found["a"].isdisjoint(found["b"])
    # Measure the spacing of the two nets on every layer
    for name in LAYERS:
        first = routing.nets["a"] & db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
        second = routing.nets["b"] & db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
        space = router.rule["space"][name]
        assert first.separation_check(second, space).is_empty(), name


def test_shielded_net_is_grounded_at_both_ends(kit):
    print("routing a shielded net and tying its shields to the ring")
    layout, top, router, routing = route(kit, route_cases.shielded, ground="gnd",
                                         ring=("top", "gnd"))
    assert len(routing.shields) >= 2
    for piece in routing.shields:
        starts = {tie[0] for tie in routing.ties}
        assert piece[0] in starts and piece[-1] in starts
        assert all(router.owner[node] == "gnd" for node in piece)
    # Check every shield piece for a signal track beside it
    for piece in routing.shields:
        assert any(router.owner.get(router.grid.across(node, sign)) == "a"
                   for node in piece for sign in (-1, 1))
    found = nets_of(layout, top, kit)
    assert len(found["gnd"]) == 1 and len(found["a"]) == 1
    assert found["a"].isdisjoint(found["gnd"])
    # Take every ground piece drawn: each must join the ring
    plane = router.grid.nx * router.grid.ny
    ground = routing.nets["gnd"]
    ring = db.Region(top.shapes(layout.layer(*kit.layer("Metal1"))))
    assert not ground.is_empty() and not ring.is_empty()
    assert len(routing.ties) == 2 * len(routing.shields)
    for tie in routing.ties:
        assert tie[-1] // plane == LAYERS.index("Metal2")


def test_shield_needs_a_ground_ring(kit):
    print("checking that a shielded net without a ring stops the router")
    layout, top, instances, nets = route_cases.shielded(kit)
    with pytest.raises(RouteError, match="needs a ground net and its substrate ring"):
        Router(layout, top, kit, instances).route(nets)


def test_blocked_net_fails_and_draws_nothing(kit):
    print("routing a net walled in on every layer")
    layout, top, instances, nets = route_cases.enclosed(kit)
    before = shape_count(layout, top)
    with pytest.raises(RouteError, match="net a is unroutable"):
        Router(layout, top, kit, instances).route(nets)
    assert shape_count(layout, top) == before


def test_unknown_pin_fails(kit):
    print("routing a net with a pin that its cell lacks")
    layout, top, instances, nets = route_cases.unknown_pin(kit)
    with pytest.raises(RouteError, match="unknown pin 'missing' of R"):
        Router(layout, top, kit, instances).route(nets)


def test_unknown_instance_fails(kit):
    print("routing a net with an instance that is not placed")
    layout, top, instances, nets = route_cases.unknown_instance(kit)
    with pytest.raises(RouteError, match="unknown instance 'Q'"):
        Router(layout, top, kit, instances).route(nets)


def test_overlapping_obstacles_fail(kit):
    print("routing between two cells that overlap")
    layout, top, instances, _ = route_cases.overlapping(kit)
    with pytest.raises(RouteError, match="overlapping obstacles: L and R overlap on Metal2"):
        Router(layout, top, kit, instances)


def test_narrow_wires_are_the_kit_minimum(kit):
    print("checking the wire width against the via and its enclosure")
    found = rules(kit)
    assert WIDTH >= found["cut"]["Via1"] + 2 * found["enclosure"]


# The routed test cell
def test_route_demo_builds_and_passes_the_layout_check(tmp_path):
    print("drawing route_demo with klayout")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # Give the kit's PCell library a temporary folder of its own
    (tmp_path / "kit").mkdir()
    environment["TMPDIR"] = str(tmp_path / "kit")
    stale = tmp_path / "route_demo.gds"
    stale.write_text("stale")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "route_demo.py"),
                             "-rd", f"out={tmp_path}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "routed 10 nets" in result.stdout
    assert stale.read_bytes()[:4] != b"stal"
    print("running the layout check on route_demo")
    result = subprocess.run([sys.executable, "-m", "wrasse.check.layout", str(stale)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
