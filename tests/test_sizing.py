"""Buffer sizing"""

import json
import math
from pathlib import Path

import pytest

from wrasse import spice
from wrasse.pdk import Kit
from wrasse.sizing import budget, buffer, gmid, report
from wrasse.sizing.buffer import COMPARED, ROWS, RULES, Point, SizingError, Tables
from wrasse.sizing.corners import CornerError, specs
from wrasse.sizing.corners import read as read_corners
from wrasse.sizing.devices import Models

from cases import devices_benches

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = ROOT / "build" / "sizing" / "buffer.json"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """gm/ID tables of both devices at every corner, built once."""
    folder = tmp_path_factory.mktemp("sizing")
    print("building the gm/ID tables")
    gmid.build(folder)
    return Tables(folder, read_corners())


@pytest.fixture(scope="session")
def models():
    return Models()


@pytest.fixture(scope="session")
def sized():
    """The design that 'make sizing' wrote; a missing one fails."""
    assert SIZING.is_file(), f"{SIZING} is missing: run make sizing first"
    return json.loads(SIZING.read_text())


# Budget
def test_thesis_numbers():
    print("budget of the thesis at N = 10, 1 MS/s")
    found = {figure.name: figure for figure in budget.figures(cc=0.8e-12)}
    assert found["UGB"].value / 1e6 == pytest.approx(3.24, abs=0.005)
    assert found["DC gain"].value == pytest.approx(66.2, abs=0.05)
    assert found["Slew rate"].value / 1e6 == pytest.approx(8.0)
    assert found["Tail current"].value / 1e-6 == pytest.approx(6.4)


# Rules at their limits
@pytest.mark.parametrize("rule", ROWS + RULES, ids=lambda rule: rule.name)
def test_rule_just_inside_and_just_past(rule):
    step = abs(rule.limit) * 1e-3
    inside = rule.limit + step if rule.sense == "min" else rule.limit - step
    past = rule.limit - step if rule.sense == "min" else rule.limit + step
    print(f"{rule.name}: {inside:g} inside, {past:g} past the limit {rule.limit:g}")
    assert rule.margin(inside) > 0 > rule.margin(past)


def test_rows_take_their_limits_from_the_specification():
    print("binding rows and the noise rule against signoff/buffer.limits.toml")
    found = specs()
    for rule in ROWS + [buffer.RULES[-1]]:
        spec = found[rule.name]
        print(f"{rule.name}: {rule.sense} {rule.limit:g}, spec {spec.get('min')} to {spec.get('max')} {spec['unit']}")
        assert rule.limit / rule.scale == pytest.approx(spec[rule.sense])
    # The offset row is two-sided and keeps its upper limit
    assert next(rule for rule in ROWS if rule.name == "offset").sense == "max"
    assert buffer.OFFSET_POINTS == (0.2, 1.0)


@pytest.mark.parametrize("spec, message", [
    ({"name": "x", "min": 5, "unit": "furlong"}, "unit 'furlong'"),
    ({"name": "x", "unit": "MHz"}, "no numeric min"),
    ({"name": "x", "max": "80", "unit": "uA"}, "no numeric max"),
    ({"name": "x", "max": True, "unit": "uA"}, "no numeric max"),
])
def test_garbled_spec_fails(spec, message):
    with pytest.raises(SizingError, match=message):
        buffer.spec_rule(spec, "figure")


@pytest.mark.parametrize("text, message", [
    (None, "no limits file"),
    ("[[spec]\nname = 'x'\n", "cannot read"),
    ("kind = 'analog'\n", "no \\[\\[spec\\]\\]"),
    ("[[spec]]\nmin = 3\n", "'name' must be a non-empty string"),
])
def test_garbled_limits_fail_the_rows(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CornerError, match=message):
        specs(path)


def compared_figures(**changes):
    """Figures of one corner where every compare rule sits 1% inside its limit."""
    figures = {"ugb_hz": 6e6, "adapter_pole_hz": 4 * 6e6 * 1.01,
               "adapter_need_a": buffer.EA_PEAK * 0.99,
               "sink_drain": 0.35, "sink_vdsat": (0.35 - buffer.SINK_HEADROOM) * 0.99,
               "vref": 0.35, "pair_top": 0.35 * 1.01}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name,past", [
    ("adapter_pole", {"adapter_pole_hz": 4 * 6e6 * 0.99}),
    ("adapter_slew", {"adapter_need_a": buffer.EA_PEAK * 1.01}),
    ("sink_saturation", {"sink_vdsat": (0.35 - buffer.SINK_HEADROOM) * 1.01}),
    ("pair_range", {"pair_top": 0.35 * 0.99}),
])
def test_compared_rule_just_inside_and_just_past(name, past):
    print(f"{name} 1% inside and 1% past its limit")
    assert buffer.rule_margins(compared_figures())[name] > 0
    assert buffer.rule_margins(compared_figures(**past))[name] < 0
    assert name in [entry[0] for entry in COMPARED]


def test_worst_corner_in_both_orders():
    print("the worst corner of unequal margins, given in both orders")
    forward = {"tt": 1.5, "ss_hot": -0.25, "ff_cold": 0.75}
    backward = dict(reversed(list(forward.items())))
    assert buffer.worst(forward) == buffer.worst(backward) == ("ss_hot", -0.25)
    assert buffer.worst({"b": 1.0, "a": 1.0}) == ("a", 1.0)
    with pytest.raises(SizingError):
        buffer.worst({})


def margins_with(score):
    """Margins where every binding row stands at score of its limit."""
    found = {rule.name: ("tt", score * abs(rule.limit) / rule.scale) for rule in ROWS}
    for name in buffer.STRUCTURAL:
        found[name] = ("tt", 1.0)
    return found


def test_choice_in_both_orders():
    print("the chosen point of two unequal points, given in both orders")
    first = (Point(40e3, 0.35, 1e-12, 16e-6), margins_with(0.05), None)
    second = (Point(60e3, 0.35, 1e-12, 16e-6), margins_with(0.02), None)
    assert report.choose([first, second])[0] == report.choose([second, first])[0] == first[0]
    # A point whose sinks leave saturation is never chosen
    broken = margins_with(0.5)
    broken["sink_saturation"] = ("ff_hot", -1.0)
    third = (Point(50e3, 0.35, 1e-12, 16e-6), broken, None)
    assert report.choose([third, second])[0] == second[0]
    with pytest.raises(SizingError, match="no point of the map"):
        report.choose([third])


def test_conflicts_name_rows_that_never_close_together():
    print("conflicts of two rows that close only apart")
    one = margins_with(0.1)
    one["phase_margin"] = ("ss_hot", -1.0)
    two = margins_with(0.1)
    two["offset"] = ("ss_cold", -0.1)
    results = [(Point(40e3, 0.35, 1e-12, 16e-6), one, None), (Point(60e3, 0.35, 1e-12, 16e-6), two, None)]
    assert report.conflicts(results) == [("phase_margin", "offset")]
    assert report.conflicts(list(reversed(results))) == [("phase_margin", "offset")]


# Sizing
@pytest.mark.parametrize("point,message", [
    (Point(-45e3, 0.35, 1e-12, 16e-6), "shift resistor"),
    (Point(45e3, 1.3, 1e-12, 16e-6), "Vref"),
    (Point(45e3, 0.35, 0.0, 16e-6), "Cc"),
    (Point(45e3, 0.35, 1e-12, "16u"), "output quiescent current"),
])
def test_garbled_point_fails(tables, models, point, message):
    print(f"sizing a garbled point: {point}")
    with pytest.raises(SizingError, match=message):
        buffer.size(point, tables, models)


def test_missing_table_fails(tmp_path, models):
    print("sizing with no tables")
    with pytest.raises((gmid.TableError, SizingError), match="no gm/ID table"):
        buffer.size(Point(45e3, 0.35, 1e-12, 16e-6), Tables(tmp_path, read_corners()), models)


def test_size_and_predict_one_point(tables, models):
    print("sizing and predicting one point at every corner")
    design = buffer.size(Point(45e3, 0.35, 1e-12, 16e-6), tables, models)
    by_corner, margins = buffer.evaluate(design, tables, models)
    assert set(by_corner) == {corner.name for corner in tables.corners}
    # The UGB at tt is the target, since gm1 is sized for it
    assert by_corner["tt"]["ugb_hz"] == pytest.approx(buffer.UGB_TARGET, rel=0.02)
    # Hand check: the supply current at tt adds up the branches
    figures = by_corner["tt"]
    expected = 2 * (1.15 - figures["vref"]) / figures["shift_resistance"] + buffer.EA_QUIESCENT \
        + design.tail + 4 * design.branch + 16e-6 + buffer.BIAS_CURRENT + buffer.VREF_CURRENT
    assert figures["supply_a"] == pytest.approx(expected, rel=0.01)
    for rule in ROWS + RULES:
        assert rule.name in margins


# The chosen design
def test_sizing_names_every_row(sized):
    print(f"reading {SIZING}")
    assert set(sized["margins"]) >= {rule.name for rule in ROWS + RULES}
    assert len(sized["corners"]) == 7


@pytest.mark.xfail(strict=True, reason="miss:sizing_closure in signoff/pending")
def test_chosen_point_closes_every_binding_row(sized):
    print("the chosen point against every binding row at its worst corner")
    failing = {name: entry for name, entry in sized["margins"].items()
               if name in {rule.name for rule in ROWS} and entry["margin"] < 0}
    print(f"rows past their limit: {failing}")
    assert not failing


def test_adapter_pole_of_chosen_bar(sized, tmp_path):
    print("adapter pole of the chosen rppd bar into its node capacitance, against ngspice .ac")
    kit_models = Kit().models
    bar = sized["devices"]["shift"]
    node = sized["corners"]["tt"]["c_node"]
    deck = tmp_path / "pole.sp"
    deck.write_text(devices_benches.rppd_ac(kit_models, bar["width"], bar["length"], node))
    simulated = spice.run(deck, [], tmp_path / "run")["pole_hz"][-1]
    predicted = sized["corners"]["tt"]["adapter_pole_hz"]
    print(f"bar {bar['width']} x {bar['length']} um into {node * 1e15:.1f} fF: "
          f"ngspice {simulated / 1e6:.2f} MHz, predicted {predicted / 1e6:.2f} MHz")
    assert predicted == pytest.approx(simulated, rel=0.10)


def test_drain_capacitance_estimate(tmp_path):
    print("drain capacitance per um against an ngspice .ac of kit devices")
    found = spice.run(CASES / "sizing_drain.sp", [], tmp_path)
    measured = [found[name][-1] * 1e-15 for name in ("nmos_ff_per_um", "pmos_ff_per_um", "nmos8_ff_per_um")]
    print(f"measured {[round(value * 1e15, 3) for value in measured]} fF/um, "
          f"estimate {buffer.DRAIN_CAP * 1e15} fF/um")
    # The estimate lies above every measured value and within 1.5 times the largest
    assert all(value <= buffer.DRAIN_CAP for value in measured)
    assert buffer.DRAIN_CAP <= 1.5 * max(measured)


def noise_terms(tables, corner, design, figures):
    """kT, the shift resistance, the noise band and the first stage's input density of a hand sum."""
    kt = BOLTZMANN * (corner.temp + 273.15)
    gm1 = figures["gm1"]
    fold, load = (buffer.operating(tables, corner, design.devices[name]).gm_id * design.devices[name].current
                  for name in ("fold", "load"))
    stage = 2 * 4 * kt * (2 / 3) / gm1 * (1 + (fold + load) / gm1)
    return kt, figures["shift_resistance"], math.pi / 2 * figures["ugb_hz"], stage


def test_noise_rule_counts_every_device_on_the_shifted_nodes(tables, models):
    print("noise rule at 0.05 and 1.15 V against a hand sum of its terms")
    design = buffer.size(Point(55e3, 0.35, 1e-12, 16e-6), tables, models)
    corner = buffer.typical(tables.corners)
    figures = buffer.predict(design, tables, corner, models)
    kt, resistance, band, stage = noise_terms(tables, corner, design, figures)
    parts = design.devices
    for level, name, device in ((1.15, "noise_high_v", parts["sink"]), (0.05, "noise_low_v", parts["source"])):
        current = abs(level - figures["vref"]) / resistance
        gm = buffer.operating(tables, corner, device, current).gm_id * current
        # Both sides: the bar's 4kTR and the device's 4kT gamma gm through R squared
        hand = math.sqrt((2 * (4 * kt * resistance + 4 * kt * (2 / 3) * gm * resistance ** 2) + stage) * band)
        print(f"{level} V: {device.name} gm {gm * 1e6:.1f} uS, hand {hand * 1e6:.1f} uV, "
              f"rule {figures[name] * 1e6:.1f} uV")
        assert figures[name] == pytest.approx(hand, rel=0.01)
        # The device's own share, over what the bars and the stage give
        bars_only = (2 * 4 * kt * resistance + stage) * band
        device_share = 2 * 4 * kt * (2 / 3) * gm * resistance ** 2 * band
        assert figures[name] ** 2 - bars_only == pytest.approx(device_share, rel=0.01)


def test_noise_rule_divides_a_degenerated_sink(tables, models):
    print("noise rule at 1.15 V with Vref 0.40 V, where rppd degenerates the sinks")
    design = buffer.size(Point(55e3, 0.40, 1e-12, 16e-6), tables, models)
    parts = design.devices
    assert "sink_resistor" in parts, "Vref 0.40 V must degenerate the sinks"
    corner = buffer.typical(tables.corners)
    figures = buffer.predict(design, tables, corner, models)
    kt, resistance, band, stage = noise_terms(tables, corner, design, figures)
    degeneration = models.bar(parts["sink_resistor"].width, parts["sink_resistor"].length,
                              buffer.res_section(corner), corner.temp).resistance
    current = (1.15 - figures["vref"]) / resistance
    gm = buffer.operating(tables, corner, parts["sink"], current).gm_id * current
    # Drain noise current of a degenerated sink: its own and its resistor's, each divided by 1 + gm Rs
    loop = 1 + gm * degeneration
    sink_current = (4 * kt * (2 / 3) * gm + 4 * kt * gm ** 2 * degeneration) / loop ** 2
    hand = math.sqrt((2 * (4 * kt * resistance + sink_current * resistance ** 2) + stage) * band)
    bare = math.sqrt((2 * (4 * kt * resistance + 4 * kt * (2 / 3) * gm * resistance ** 2) + stage) * band)
    print(f"Rs {degeneration / 1e3:.2f} kOhm, gm Rs {gm * degeneration:.2f}, hand {hand * 1e6:.1f} uV, "
          f"rule {figures['noise_high_v'] * 1e6:.1f} uV, bare gm {bare * 1e6:.1f} uV")
    assert figures["noise_high_v"] == pytest.approx(hand, rel=0.01)
    assert figures["noise_high_v"] < bare


def test_branch_noise_against_ngspice(sized, tables, models, tmp_path):
    print("noise density of one adapter branch at 1.15 V, the rule's term against ngspice .noise")
    kit_models = Kit().models
    sink, bar = sized["devices"]["sink"], sized["devices"]["shift"]
    figures = sized["corners"]["tt"]
    deck = tmp_path / "noise.sp"
    deck.write_text(devices_benches.branch_noise(kit_models, bar["length"], sink["width"], sink["length"],
                                                 sink["fingers"], 1.15, figures["vref"], 1e6))
    found = spice.run(deck, [], tmp_path / "run")
    simulated = found["node_density"][-1]
    # The rule's branch term: the bar's 4kTR and the sink's 4kT gamma gm through R squared
    corner = buffer.typical(tables.corners)
    design = buffer.size(Point(**sized["point"]), tables, models)
    resistance = figures["shift_resistance"]
    current = (1.15 - figures["vref"]) / resistance
    gm = buffer.operating(tables, corner, design.devices["sink"], current).gm_id * current
    kt = BOLTZMANN * (corner.temp + 273.15)
    rule = 4 * kt * resistance + 4 * kt * (2 / 3) * gm * resistance ** 2
    bar_only = 4 * kt * resistance
    print(f"sink gm: ngspice {found['sink_gm'][-1] * 1e6:.1f} uS, tables {gm * 1e6:.1f} uS")
    print(f"density at 1 MHz: ngspice {simulated:.3e} V^2/Hz, rule {rule:.3e}, bar alone {bar_only:.3e}, "
          f"ratio {simulated / rule:.3f}")
    # The rule's gamma of 2/3 lies above the kit model's, so the rule may overstate by up to a quarter
    assert 0.75 <= simulated / rule <= 1.05
