"""Buffer sizing"""

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest
from scipy import integrate

from wrasse import spice
from wrasse.pdk import Kit
from wrasse.proof import ugb
from wrasse.sizing import budget, buffer, chosen, gmid, report
from wrasse.sizing.buffer import DESIGN_MARGINS, ROWS, RULES, Point, SizingError, Tables
from wrasse.sizing.corners import CornerError, specs
from wrasse.sizing.corners import read as read_corners
from wrasse.sizing.devices import Models
from wrasse.study import balance as balance_study

from cases import sizing_benches

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = ROOT / "build" / "sizing" / "buffer.json"
CELL = ROOT / "cells" / "buffer.spice"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """gm/ID tables of both devices at every corner, built once."""
    folder = tmp_path_factory.mktemp("sizing")
    print("building the gm/ID tables")
    gmid.build(folder, workers=2)
    return Tables(folder, read_corners())


@pytest.fixture(scope="session")
def models():
    return Models()


@pytest.fixture(scope="session")
def drawn(tables, models):
    """The drawn design's figures and margins at every corner."""
    print("predicting the drawn design at every corner")
    return buffer.evaluate(buffer.chosen_design(), tables, models)


@pytest.fixture(scope="session")
def typical_figures(drawn, tables):
    """The drawn design's figures at the typical corner."""
    return drawn[0][buffer.typical(tables.corners).name]


@pytest.fixture(scope="session")
def typical_op(tmp_path_factory):
    """An ngspice .op of cells/buffer.spice at tt, each saved figure at its last point."""
    assert CELL.is_file(), f"{CELL} is missing"
    folder = tmp_path_factory.mktemp("typical_op")
    deck = folder / "op.sp"
    deck.write_text(sizing_benches.buffer_op(Kit().models, CELL))
    return {name: values[-1] for name, values in spice.run(deck, [], folder / "run").items()}


@pytest.fixture(scope="session")
def sized():
    """The design that 'make sizing' wrote; a missing one fails."""
    assert SIZING.is_file(), f"{SIZING} is missing: run make sizing first"
    return json.loads(SIZING.read_text())


def typical_values(design, tables, models):
    """The tt corner and the design's passives and bias there."""
    corner = buffer.typical(tables.corners)
    values = buffer.passives(design, models, corner)
    values.update(buffer.biasing(design, tables, corner, values))
    return corner, values


# Budget
def test_thesis_numbers():
    print("budget of the thesis at N = 10, 1 MS/s")
    found = {figure.name: figure for figure in budget.figures(cc=0.8e-12)}
    assert found["UGB"].value / 1e6 == pytest.approx(3.24, abs=0.005)
    assert found["DC gain"].value == pytest.approx(66.2, abs=0.05)
    assert found["Slew rate"].value / 1e6 == pytest.approx(8.0)
    assert found["Tail current"].value / 1e-6 == pytest.approx(6.4)


# Rules at their limits
@pytest.mark.parametrize("rule", ROWS + RULES + DESIGN_MARGINS, ids=lambda rule: rule.name)
def test_rule_just_inside_and_just_past(rule):
    step = max(abs(rule.limit), rule.scale) * 1e-3
    inside = rule.limit + step if rule.sense == "min" else rule.limit - step
    past = rule.limit - step if rule.sense == "min" else rule.limit + step
    print(f"{rule.name}: {inside:g} inside, {past:g} past the limit {rule.limit:g}")
    assert rule.margin(inside) > 0 > rule.margin(past)


@pytest.mark.parametrize("rule", ROWS + RULES + DESIGN_MARGINS, ids=lambda rule: rule.name)
def test_rule_fails_on_a_missing_or_garbled_figure(rule):
    print(f"{rule.name}: a figure of None, NaN and text, and a corner without the figure")
    for value in (None, math.nan, "1.0", True):
        with pytest.raises(SizingError, match=rule.name):
            rule.margin(value)
    figures = {other.figure: other.limit for other in ROWS + RULES + DESIGN_MARGINS}
    missing = dict(figures)
    del missing[rule.figure]
    with pytest.raises(SizingError, match=f"no figure '{rule.figure}'"):
        buffer.judge({"tt": figures, "ss_hot": missing})


def test_rules_of_the_plan_are_all_held():
    print("every rule of the plan's table has its rule")
    names = {rule.name for rule in RULES}
    assert {"adapter_offset", "adapter_offset_up", "sink_saturation", "adapter_settling", "adapter_phase",
            "adapter_step", "rising_slew", "internal_slew", "offset_mean", "offset_sigma", "noise"} <= names
    # The plan's phase margin rule is the binding row's prediction
    assert "phase_margin" in {rule.name for rule in ROWS}
    # Each edge against the design target, with no limit on the tail over Cc
    internal = next(rule for rule in RULES if rule.name == "internal_slew")
    assert (internal.figure, internal.limit, internal.sense) == ("slew_edge", 8.5e6, "min")
    assert "internal_slew" not in {rule.figure for rule in RULES}
    offsets = {rule.name: (rule.figure, rule.limit, rule.sense) for rule in RULES if rule.name.startswith("offset")}
    assert offsets == {"offset_mean": ("offset_mean_magnitude_v", 0.5e-3, "max"),
                       "offset_sigma": ("offset_sigma_v", 1.4e-3, "max")}


def test_design_margin_targets():
    print("the design margin's targets, each inside its binding row's limit")
    targets = {rule.name: (rule.figure, rule.limit, rule.sense) for rule in DESIGN_MARGINS}
    assert targets == {
        "design_supply": ("supply_a", 79e-6, "max"), "design_phase": ("phase_margin_deg", 57.0, "min"),
        "design_slew_rise": ("slew_rise", 8.5e6, "min"), "design_slew_fall": ("slew_fall", 8.5e6, "min"),
        "design_gain": ("gain_db", 67.0, "min"), "design_ugb": ("ugb_hz", 5.5e6, "min")}
    rows = {rule.figure: rule for rule in ROWS}
    for rule in DESIGN_MARGINS:
        row = rows[rule.figure]
        print(f"{rule.name}: {rule.sense} {rule.limit / rule.scale:g} {rule.unit}, row {row.limit / row.scale:g}")
        assert rule.sense == row.sense
        assert (rule.limit > row.limit) if rule.sense == "min" else (rule.limit < row.limit)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_margin_table_gives_each_corners_margin(order):
    print(f"the design margin table of made-up figures at three corners, {order}")
    by_corner = {"tt": {"supply_a": 70e-6}, "ss_hot": {"supply_a": 80e-6}, "ff_cold": {"supply_a": 78e-6}}
    if order == "reversed":
        by_corner = dict(reversed(list(by_corner.items())))
    rule = next(rule for rule in DESIGN_MARGINS if rule.name == "design_supply")
    found = {name: rule.margin(figures["supply_a"]) for name, figures in by_corner.items()}
    margins = {rule.name: buffer.worst(found)}
    lines = report.margin_table([rule], by_corner, margins, list(by_corner))
    print("\n".join(lines))
    assert margins[rule.name] == ("ss_hot", pytest.approx(-1.0))
    cells = [cell.strip() for cell in lines[-1].split("|")[1:-1]]
    assert cells[1] == "at most 79 uA"
    assert [float(cell) for cell in cells[2:-1]] == [pytest.approx(found[name]) for name in by_corner]
    assert cells[-1] == "-1 uA at ss_hot"


def test_rows_take_their_limits_from_the_specification():
    print("binding rows and the noise rule against signoff/buffer.limits.toml")
    found = specs()
    noise = next(rule for rule in RULES if rule.name == "noise")
    for rule in ROWS + [noise]:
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


def test_worst_corner_in_both_orders():
    print("the worst corner of unequal margins, given in both orders")
    forward = {"tt": 1.5, "ss_hot": -0.25, "ff_cold": 0.75}
    backward = dict(reversed(list(forward.items())))
    assert buffer.worst(forward) == buffer.worst(backward) == ("ss_hot", -0.25)
    assert buffer.worst({"b": 1.0, "a": 1.0}) == ("a", 1.0)
    with pytest.raises(SizingError):
        buffer.worst({})


# Model pieces against written-out formulas
def test_adapter_corners_by_formula():
    print("bar of 55 kOhm with 1 pF across it into 0.2 pF, the review's case T1")
    zero, pole = buffer.adapter_corners(55e3, 1e-12, 0.2e-12)
    print(f"zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.3f} MHz")
    assert zero == pytest.approx(2.894e6, rel=1e-3)
    assert pole == pytest.approx(2.411e6, rel=1e-3)
    # Far above both the bar passes Cf / (Cf + Cn)
    assert abs(buffer.adapter_transfer(1e10, 55e3, 1e-12, 0.2e-12, 0.0)) == pytest.approx(1 / 1.2, rel=1e-4)
    for arguments in ((0.0, 1e-12, 0.2e-12), (55e3, 0.0, 0.2e-12), (55e3, 1e-12, -1e-15)):
        with pytest.raises(ValueError):
            buffer.adapter_corners(*arguments)


def test_crossing_of_an_integrator():
    print("an integrator of 1 MHz crosses at 1 MHz, a gain under 1 never crosses")
    assert buffer.crossing(lambda frequency: 1e6 / (1j * frequency)) == pytest.approx(1e6, rel=1e-5)
    assert buffer.crossing(lambda frequency: 0.5 + 0j) is None

    # A gain that falls through 1 at 10 kHz, rises again at 100 kHz and falls at 1 MHz gives the last
    def twice(frequency):
        if frequency < 1e4 or 1e5 <= frequency < 1e6:
            return 2.0 * (1e4 / frequency if frequency < 1e4 else 1.0)
        return 0.5 if frequency < 1e5 else 0.5 * 1e6 / frequency

    found = buffer.crossing(twice)
    print(f"three crossings, the highest found at {found / 1e6:.4f} MHz")
    assert 0.9e6 <= found <= 1.1e6


def test_step_settling_of_one_pole():
    print("one pole at 1 MHz settles to 2^-11 in ln(2^11) / (2 pi 1 MHz)")
    scale = 2 * math.pi * 1e6
    found = buffer.step_settling([1.0], [1.0, 1.0], scale)
    formula = math.log(2 ** 11) / scale
    print(f"step {found * 1e9:.2f} ns, formula {formula * 1e9:.2f} ns")
    assert found == pytest.approx(formula, abs=1e-9)
    with pytest.raises(SizingError, match="right half plane"):
        buffer.step_settling([1.0], [1.0, -1.0], scale)
    with pytest.raises(SizingError, match="not strictly proper"):
        buffer.step_settling([1.0, 1.0], [1.0, 1.0], scale)


def test_shaped_noise_band_by_integration():
    print("the noise band of the bar's pole and the loop, against a numerical integral")
    pole, ugb = 2.8e6, 8.6e6
    # Integrate in units of the pole, which keeps quad's infinite range well scaled
    numeric, _ = integrate.quad(lambda x: 1 / ((1 + x ** 2) * (1 + (x * pole / ugb) ** 2)), 0, math.inf)
    numeric *= pole
    assert buffer.shaped_band(pole, ugb) == pytest.approx(numeric, rel=1e-6)
    with pytest.raises(ValueError):
        buffer.shaped_band(0.0, ugb)


def test_noise_rule_divides_a_degenerated_sink():
    print("a degenerated sink's noise current: its own, and its resistor's through gm + gmb")
    kt = BOLTZMANN * 300.15
    gm, gmb, rs = 120e-6, 25e-6, 27.8e3
    formula = (4 * kt * (2 / 3) * gm + 4 * kt * (gm + gmb) ** 2 * rs) / (1 + (gm + gmb) * rs) ** 2
    assert buffer.sink_noise(kt, gm, gmb, rs) == pytest.approx(formula, rel=1e-12)
    assert buffer.sink_noise(kt, gm, gmb, 0.0) == pytest.approx(4 * kt * (2 / 3) * gm, rel=1e-12)
    assert buffer.sink_noise(kt, gm, gmb, rs) < buffer.sink_noise(kt, gm, gmb, 0.0)


def test_cm_settling_by_formula():
    print("one common-mode jump: the kick plates, the integrator's slew, then the loop from the coupled step")
    values = {"zero_cap": 2e-12, "kick_share": 0.1, "amplifier": 4e-6, "cf": 0.3e-12}
    before = {"gx": 0.2, "sink_cgg": 0.5e-12, "replica_cgg": 0.1e-12, "follower_sink": 1e-6, "pull_down_peak": 9e-6}
    after = {"gx": 0.4, "sink_cgg": 0.6e-12, "replica_cgg": 0.1e-12, "follower_sink": 1e-6, "pull_down_peak": 9e-6}
    linear = math.log(0.5 * 0.3 / 0.5 / 0.01) / (2 * math.pi * 2e6)
    # Rising: the kick takes 0.05 V of the 0.2 V that the gates need
    found = buffer.cm_settling(values, before, after, 2e6, 0.2e-12, 0.5)
    formula = 2e-12 * (0.2 - 0.1 * 0.5) / 4e-6 + linear
    print(f"rising gates {found * 1e9:.1f} ns, formula {formula * 1e9:.1f} ns")
    assert found == pytest.approx(formula, rel=1e-9)
    # A kick larger than the gates' change leaves the amplifier to pull back the difference
    assert buffer.cm_settling(values, before, after, 2e6, 0.2e-12, 3.0) == pytest.approx(
        2e-12 * abs(0.2 - 0.1 * 3.0) / 4e-6 + math.log(3.0 * 0.3 / 0.5 / 0.01) / (2 * math.pi * 2e6), rel=1e-9)
    # Falling, the follower's sink and the fully driven pull-down move the gates, and the slower part counts
    falling = buffer.cm_settling(values, after, before, 2e6, 0.2e-12, -0.5)
    gates = (2 * 0.5e-12 + 0.1e-12) * 0.2 / 10e-6
    integrator = 2e-12 * 0.15 / 4e-6
    print(f"falling: integrator {integrator * 1e9:.1f} ns, gates {gates * 1e9:.1f} ns")
    assert integrator > gates
    assert falling == pytest.approx(integrator + linear, rel=1e-9)
    weak = {**before, "pull_down_peak": 0.2e-6}
    slow = (2 * 0.5e-12 + 0.1e-12) * 0.2 / 1.2e-6
    print(f"falling with a weak pull-down: gates {slow * 1e9:.1f} ns")
    assert slow > integrator
    assert buffer.cm_settling(values, after, weak, 2e6, 0.2e-12, -0.5) == pytest.approx(slow + linear, rel=1e-9)
    assert buffer.cm_settling(values, before, after, None, 0.2e-12, 0.5) == math.inf


def test_triode_share_below_the_tables(tables):
    print("below the tables' least Vds a device keeps 1 - exp(-3 Vds / vdsat) of its current there")
    assert buffer.triode_share(0.05, 0.15) == pytest.approx(1 - math.exp(-1.0), rel=1e-12)
    assert buffer.triode_share(0.0, 0.15) == buffer.triode_share(-0.01, 0.15) == 0.0
    for vdsat in (0.0, -0.1, math.nan):
        with pytest.raises(SizingError, match="triode share"):
            buffer.triode_share(0.05, vdsat)
    corner = buffer.typical(tables.corners)
    device = chosen.DEVICES["follower_detector"]
    bias = tables.by_vgs("nmos", corner, device.length, 0.1, 0.2, 0.45)
    low = buffer.copy_low(tables, corner, device, 0.45, 0.04, 0.2)
    formula = buffer.copy(tables, corner, device, 0.45, 0.1, 0.2) * (1 - math.exp(-3 * 0.04 / bias.vdsat)) \
        / (1 - math.exp(-3 * 0.1 / bias.vdsat))
    print(f"at 40 mV: {low * 1e6:.4f} uA, formula {formula * 1e6:.4f} uA, vdsat {bias.vdsat * 1e3:.1f} mV")
    assert low == pytest.approx(formula, rel=1e-9)
    # On the grid the unrounded curve is the cached one
    on_grid = buffer.copy(tables, corner, device, 0.45, 0.3, 0.2)
    assert buffer.copy_low(tables, corner, device, 0.45, 0.3, 0.2) == pytest.approx(on_grid, rel=1e-12)
    assert buffer.copy_low(tables, corner, device, 0.45, 0.0, 0.2) == 0.0
    # The small-signal figures keep the current's scale, and gds adds the triode slope
    current, gm, gmb, gds = buffer.low_bias(tables, corner, device, 0.45, 0.04, 0.2)
    assert current == pytest.approx(low, rel=1e-12)
    assert gm / current == pytest.approx(bias.gm_id, rel=1e-12)
    assert gds > bias.gds_per_w * device.width


def test_cascode_source_carries_its_current(tables):
    print("the NMOS cascode's source at 5 uA with its gate at 0.5 V, its drain high and low")
    corner = buffer.typical(tables.corners)
    device = chosen.DEVICES["cascode_n"]
    sources = {}
    for drain in (0.45, 0.25):
        sources[drain] = buffer.cascode_source(tables, corner, device, 5e-6, 0.5, drain)
        carried = buffer.copy_low(tables, corner, device, 0.5 - sources[drain], drain - sources[drain], sources[drain])
        print(f"drain {drain} V: source {sources[drain] * 1e3:.1f} mV, {carried * 1e6:.4f} uA")
        assert carried == pytest.approx(5e-6, rel=1e-4)
    # Less headroom pulls the source down
    assert sources[0.25] < sources[0.45]
    with pytest.raises(SizingError, match="cannot carry"):
        buffer.cascode_source(tables, corner, device, 1e-3, 0.5, 0.45)


def detector_state(**change):
    """Small-signal figures of a follower with its detector, made up, with any changed."""
    state = {"follower_gm": 60e-6, "follower_gmb": 12e-6, "follower_gds": 0.5e-6, "detector_gm": 15e-6,
             "detector_gmb": 3e-6, "detector_gds": 0.4e-6, "detector_load_gds": 0.02e-6, "pull_down_gm": 40e-6,
             "pull_down_gds": 2e-6, "follower_sink_gds": 0.05e-6, "starve_cap": 40e-15}
    state.update(change)
    return state


def test_gate_transfer_by_formula():
    print("gx over e through the follower, its detector and the pull-down")
    state, gate_cap = detector_state(), 3e-12
    # Written out at 1 Hz, where the capacitances do not count
    across = 1 / (0.02e-6 + 0.4e-6)
    back = 40e-6 + 0.02e-6
    formula = (60e-6 + back * across * 15e-6) / ((60e-6 + 12e-6 + 0.5e-6 + 2e-6 + 0.05e-6)
                                                  + back * across * (15e-6 + 3e-6 + 0.4e-6))
    found = buffer.gate_transfer(state, gate_cap, 1.0)
    print(f"at 1 Hz: {abs(found):.5f}, formula {formula:.5f}, detector alone {15 / 18.4:.5f}")
    assert found.real == pytest.approx(formula, rel=1e-6)
    assert abs(found) == pytest.approx(15 / 18.4, rel=0.01)
    # Without the detector and the pull-down the follower alone drives the gates
    alone = detector_state(detector_gm=0.0, detector_gmb=0.0, detector_gds=0.0, pull_down_gm=0.0, pull_down_gds=0.0)
    s = 2j * math.pi * 1e6
    assert buffer.gate_transfer(alone, gate_cap, 1e6) == pytest.approx(
        60e-6 / (60e-6 + 12e-6 + 0.5e-6 + 0.05e-6 + s * gate_cap), rel=1e-9)
    # The pull-down's loop lifts the gates' pole: at 1 MHz the detector passes more than the follower alone
    assert abs(buffer.gate_transfer(state, gate_cap, 1e6)) > abs(buffer.gate_transfer(alone, gate_cap, 1e6))


# The drawn design
def test_drawn_design_holds_every_device_of_the_table():
    print("the drawn design against wrasse.sizing.chosen")
    design = buffer.chosen_design()
    assert design.devices == chosen.DEVICES
    buffer.check_design(design)


@pytest.mark.parametrize("change, message", [
    (lambda parts: parts.pop("sink"), "no device 'sink'"),
    (lambda parts: parts.update(sink=replace(parts["sink"], length=-4)), "garbled size"),
    (lambda parts: parts.update(sink=replace(parts["sink"], fingers=math.nan)), "garbled size"),
    (lambda parts: parts.update(sink=replace(parts["sink"], kind="pmos")), "is pmos, not nmos"),
    (lambda parts: parts.update(shift=chosen.Plate(2, 850, "x")), "is a Plate, not a Bar"),
])
def test_garbled_design_fails(tables, models, change, message):
    parts = dict(chosen.DEVICES)
    change(parts)
    print(f"predicting a garbled design: {message}")
    with pytest.raises(SizingError, match=message):
        buffer.predict(buffer.Design(parts), tables, tables.corners[0], models)


def test_drawn_values_by_formula(tables, models):
    print("the drawn design's passives at tt against the kit's sheet values")
    corner, values = typical_values(buffer.chosen_design(), tables, models)
    # rppd 260 Ohm per square on W + 0.012 um, cap_cmim 1.5 fF/um2 and 40 aF/um
    def plate(name):
        side = chosen.DEVICES[name].width
        return 1.5e-15 * side ** 2 + 40e-18 * 4 * side

    assert values["resistance"] == pytest.approx(260 * 850 / 2.012, rel=0.01)
    assert values["degeneration"] == pytest.approx(260 * 430 / 4.012, rel=0.02)
    lower, upper = chosen.DEVICES["vref_lower"].length, chosen.DEVICES["vref_upper"].length
    assert values["vref"] == pytest.approx(1.2 * lower / (lower + upper), rel=0.01)
    assert values["divider"] == pytest.approx(1.2 / (260 * (lower + upper) / 0.512), rel=0.02)
    assert values["cf"] == pytest.approx(plate("feedforward"), rel=1e-6)
    assert values["cc"] == pytest.approx(2 * plate("miller"), rel=1e-6)
    # The kick plates' share of a jump on zero, about 0.10 for 5.4 um plates on a 23.1 um integrator
    kick, integrator = plate("amplifier_kick"), plate("amplifier_integrator")
    assert values["zero_cap"] == pytest.approx(integrator + 2 * kick, rel=1e-6)
    assert values["kick_share"] == pytest.approx(2 * kick / (integrator + 2 * kick), rel=1e-6)
    assert values["up_kick"] == pytest.approx(plate("up_kick"), rel=1e-6)
    assert values["kick_share"] == pytest.approx(0.10, abs=0.005)
    print(f"kick share {values['kick_share']:.4f}, up kick {values['up_kick'] * 1e15:.1f} fF")
    assert values["rz"] == pytest.approx(260 * chosen.DEVICES["nulling"].length / 1.012 / 2, rel=0.01)
    # The source resistors of the up path, the folding sinks and the NMOS cascode diode
    for figure, name in (("up_degeneration", "up_degeneration"), ("up_diode_degeneration", "up_diode_degeneration"),
                         ("fold_degeneration", "fold_degeneration"),
                         ("fold_degeneration_diode", "fold_degeneration_diode"),
                         ("fold_diode_degeneration", "fold_diode_degeneration"),
                         ("cascode_n_degeneration", "cascode_n_bias_degeneration")):
        bar = chosen.DEVICES[name]
        print(f"{name}: {values[figure] / 1e3:.2f} kOhm")
        # The contact heads add most to the short folding bar
        assert values[figure] == pytest.approx(260 * bar.length / (bar.width + 0.012), rel=0.01)
    print(f"R {values['resistance'] / 1e3:.1f} kOhm, Rs {values['degeneration'] / 1e3:.1f} kOhm, "
          f"Vref {values['vref']:.4f} V, Cf {values['cf'] * 1e12:.3f} pF, Cc {values['cc'] * 1e12:.3f} pF")


def test_bias_against_ngspice(typical_op, typical_figures):
    print("the model's currents at tt against an ngspice .op of cells/buffer.spice")
    found = typical_op
    figures = typical_figures
    pairs = [("tail", figures["tail"], found["tail_current"], 0.10),
             ("folding sink", figures["fold"], found["fold_current"], 0.10),
             ("error amplifier tail", figures["amplifier"], found["amplifier_current"], 0.10),
             ("output quiescent", figures["quiescent"],
              (found["output_p_current"] + found["output_n_current"]) / 2, 0.15),
             ("Vref", figures["vref"], found["vref_node"], 0.01),
             ("sink at 1.0 V", figures["sink_current"]["1.0"], found["sink_current"], 0.10),
             ("up source at 0.6 V", figures["up_current"]["0.6"], found["up_current"], 0.10),
             ("up source at 0.2 V", figures["up_current"]["0.2"], found["up_low_current"], 0.10),
             ("follower at 1.0 V", figures["follower_by_input"]["1.0"], found["follower_current"], 0.10),
             ("pull-down at 1.0 V", figures["pull_down_by_input"]["1.0"], found["pull_down_current"], 0.10),
             ("detector at 1.0 V", figures["detector_load_by_input"]["1.0"], found["detector_current"], 0.10),
             # The grid holds 0.95 and 1.05 V
             ("supply at 1.0 V", (figures["supply_by_input"]["0.95"] + figures["supply_by_input"]["1.05"]) / 2,
              found["supply_current"], 0.10)]
    for name, model, simulated, window in pairs:
        print(f"{name}: model {model:.4g}, ngspice {simulated:.4g} ({model / simulated - 1:+.1%})")
        assert model == pytest.approx(simulated, rel=window)
    # The folding sinks' drop on their source resistors, their Vds and its headroom over vdsat, in V
    voltages = [("folding sinks' source", figures["fold_source_v"], found["fold_source_node"], 0.01),
                ("folding sinks' Vds", figures["fold_node"] - figures["fold_source_v"], found["fold_vds"], 0.01),
                ("folding sinks' Vds less vdsat", figures["fold_headroom_v"],
                 found["fold_vds"] - found["fold_vdsat"], 0.01),
                ("up sources' source at 0.2 V", buffer.VDD - figures["up_source_v_by_input"]["0.2"],
                 found["up_source_node"], 0.02)]
    for name, model, simulated, window in voltages:
        print(f"{name}: model {model * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
        assert model == pytest.approx(simulated, abs=window)


@pytest.mark.xfail(strict=True, reason="miss:sizing_detector in signoff/pending: the gm/ID tables are per um "
                                       "of a 10 um wide device, and at 0.2 V the model's pull-down carries about "
                                       "half of what ngspice gives the 2 um detector and 0.6 um pull-down")
def test_follower_at_a_low_input_against_ngspice(typical_op, typical_figures):
    print("the follower and its pull-down at tt and 0.2 V against an ngspice .op of cells/buffer.spice")
    found = typical_op
    figures = typical_figures
    pairs = [("follower", figures["follower_by_input"]["0.2"], found["follower_low_current"]),
             ("pull-down", figures["pull_down_by_input"]["0.2"], found["pull_down_low_current"])]
    for name, model, simulated in pairs:
        print(f"{name} at 0.2 V: model {model * 1e6:.3f} uA, ngspice {simulated * 1e6:.3f} uA "
              f"({model / simulated - 1:+.1%})")
    for name, model, simulated in pairs:
        assert model == pytest.approx(simulated, rel=0.10), name


@pytest.mark.xfail(strict=True, reason="the gm/ID tables are per um of a 10 um wide device, and ngspice puts "
                                       "the 0.5 um wide cascode_n_bias diode's Vgs about 40 mV above them")
def test_vcn_against_ngspice(typical_op, typical_figures):
    print("vcn at tt, the degenerated NMOS cascode diode, against an ngspice .op of cells/buffer.spice")
    found = typical_op
    figures = typical_figures
    print(f"vcn: model {figures['vcn']:.4f} V, ngspice {found['vcn_node']:.4f} V")
    assert figures["vcn"] == pytest.approx(found["vcn_node"], abs=0.01)


@pytest.mark.xfail(strict=True, reason="at 0.6 V, where both adapter paths conduct, the noise bench gives "
                                       "about twice the model's output noise")
def test_noise_against_the_bench(tmp_path, typical_figures):
    print("output noise at tt, the model against benches/buffer/noise.sp on cells/buffer.spice")
    found = spice.run(ROOT / "benches" / "buffer" / "noise.sp", [CELL], tmp_path / "run", res="typ", cap="typ")
    figures = typical_figures
    model = [figures[name] * 1e6 for name in ("noise_low_v", "noise_mid_v", "noise_high_v")]
    print("inputs " + ", ".join(f"{level:g}" for level in buffer.NOISE_INPUTS) + " V: model "
          + ", ".join(f"{value:.0f}" for value in model) + " uV, bench "
          + ", ".join(f"{value:.0f}" for value in found["out_rms_uv"]) + " uV")
    # Catch a factor of 2 at every input
    assert found["out_rms_uv"] == pytest.approx(model, rel=0.3)


def test_adapter_attenuation_against_the_proof(tmp_path, typical_figures):
    print("the bar with its feedforward plate at the UGB, against the UGB proof's deck at tt and 0.6 V")
    (typical,) = [corner for corner in ugb.read_corners() if corner.name == "tt"]
    point = ugb.measure(typical, 0.6, tmp_path / "proof")
    figures = typical_figures
    # The bar's own capacitance counts half at vip, as r3_cmc lumps it
    cn = figures["c_node"] + figures["bar_cap"] / 2
    model = abs(buffer.adapter_transfer(point.measured, figures["resistance"], figures["cf"], cn, 0.0))
    print(f"at {point.measured / 1e6:.3f} MHz: model {model:.4f}, proof deck {point.prediction.adapter:.4f}")
    assert model == pytest.approx(point.prediction.adapter, rel=0.1)


def test_adapter_pole_of_chosen_bar(tables, models, tmp_path):
    print("the bar with its feedforward plate into the node, against ngspice .ac")
    corner, values = typical_values(buffer.chosen_design(), tables, models)
    node = 0.2e-12
    frequencies = (1e6, 3e6, 8e6)
    deck = tmp_path / "adapter.sp"
    side = chosen.DEVICES["feedforward"].width
    deck.write_text(sizing_benches.adapter_ac(Kit().models, side, node, frequencies))
    found = spice.run(deck, [], tmp_path / "run")
    # The bar's own capacitance counts half at vip, as r3_cmc lumps it
    cn = node + values["bar_cap"] / 2
    for number, frequency in enumerate(frequencies):
        model = buffer.adapter_transfer(frequency, values["resistance"], values["cf"], cn, 0.0)
        gain, angle = found[f"gain_{number}"][-1], found[f"phase_{number}"][-1]
        print(f"{frequency / 1e6:g} MHz: ngspice {gain:.4f} at {angle:.2f} deg, "
              f"model {abs(model):.4f} at {math.degrees(math.atan2(model.imag, model.real)):.2f} deg")
        assert abs(model) == pytest.approx(gain, rel=0.03)
        assert math.degrees(math.atan2(model.imag, model.real)) == pytest.approx(angle, abs=2.0)


def test_drain_capacitance_estimate(tmp_path):
    print("drain capacitance per um against an ngspice .ac of kit devices")
    found = spice.run(CASES / "sizing_drain.sp", [], tmp_path)
    measured = [found[name][-1] * 1e-15 for name in ("nmos_ff_per_um", "pmos_ff_per_um", "nmos8_ff_per_um")]
    print(f"measured {[round(value * 1e15, 3) for value in measured]} fF/um, "
          f"estimate {buffer.DRAIN_CAP * 1e15} fF/um")
    # The estimate lies above every measured value and within 1.5 times the largest
    assert all(value <= buffer.DRAIN_CAP for value in measured)
    assert buffer.DRAIN_CAP <= 1.5 * max(measured)


def test_follower_balance_at_one_input(tables, models):
    print("the follower, its detector and the pull-down at tt and 1.0 V")
    design = buffer.chosen_design()
    corner, values = typical_values(design, tables, models)
    values["up_unit"] = buffer.copy(tables, corner, design.devices["bias_n_unit"], values["vgs_n"], 0.6)
    state = buffer.adapter_state(design, tables, corner, values, 1.0)
    parts = design.devices
    print(f"follower {state['follower'] * 1e6:.3f} uA, sink {state['follower_sink'] * 1e6:.3f} uA, pull-down "
          f"{state['pull_down'] * 1e6:.3f} uA, detector {state['detector_load'] * 1e6:.3f} uA, gx {state['gx']:.3f} V, "
          f"starve {state['starve']:.3f} V")
    # Current into gx: the follower and the detector; out of it: the follower's sink and the pull-down
    assert state["follower"] + state["detector_load"] == pytest.approx(state["follower_sink"] + state["pull_down"],
                                                                        rel=1e-9)
    # The detector at the follower's Vgs carries its load's current, and starve drives the pull-down
    gx, starve = state["gx"], state["starve"]
    sensed = buffer.copy_low(tables, corner, parts["follower_detector"], state["e_node"] - gx, starve - gx, gx)
    assert sensed == pytest.approx(state["detector_load"], rel=1e-3)
    supplied = buffer.copy_low(tables, corner, parts["follower_detector_load"], values["vsg_p"], buffer.VDD - starve)
    assert state["detector_load"] == pytest.approx(supplied, rel=1e-9)
    assert state["pull_down"] == pytest.approx(
        buffer.copy_low(tables, corner, parts["follower_pull_down"], starve, gx), rel=1e-9)
    # Starved, the pull-down's gate rises to vdd
    assert state["pull_down_peak"] > 5 * state["pull_down"]


def test_up_kick_plates_load_the_up_gate(tables, models):
    print("the up gate's capacitance with the drawn up kick plates and with 1 um plates")
    design = buffer.chosen_design()
    small = buffer.Design(dict(design.devices, up_kick=chosen.Plate(1, 1, "a small plate")))
    found = {}
    for name, which in (("drawn", design), ("small", small)):
        corner, values = typical_values(which, tables, models)
        values["up_unit"] = buffer.copy(tables, corner, which.devices["bias_n_unit"], values["vgs_n"], 0.6)
        found[name] = (values["up_kick"], buffer.adapter_state(which, tables, corner, values, 0.2))
    (kick, drawn_state), (small_kick, small_state) = found["drawn"], found["small"]
    difference = drawn_state["up_gate_cap"] - small_state["up_gate_cap"]
    print(f"up gate {drawn_state['up_gate_cap'] * 1e15:.1f} and {small_state['up_gate_cap'] * 1e15:.1f} fF")
    assert difference == pytest.approx(2 * (kick - small_kick), rel=1e-9)
    assert drawn_state["up"] == small_state["up"]


def test_output_node_carries_one_kick_plate_of_each_pair(typical_figures):
    figures = typical_figures
    parts = chosen.DEVICES
    formula = buffer.DRAIN_CAP * (parts["output_p"].width + parts["output_n"].width) + buffer.FLOOR_CAP \
        + figures["amplifier_kick"] + figures["up_kick"]
    print(f"c_out {figures['c_out'] * 1e15:.1f} fF, formula {formula * 1e15:.1f} fF")
    assert figures["c_out"] == pytest.approx(formula, rel=1e-12)


def test_longer_diode_bar_raises_the_folding_balance(tables, models):
    print("the folding sinks' difference at tt with the drawn bars, equal bars and the bars swapped")
    devices = chosen.DEVICES
    designs = {
        "drawn": buffer.chosen_design(),
        "equal": buffer.Design(dict(devices, fold_degeneration_diode=devices["fold_degeneration"])),
        "swapped": buffer.Design(dict(devices, fold_degeneration=devices["fold_degeneration_diode"],
                                      fold_degeneration_diode=devices["fold_degeneration"])),
    }
    found = {name: typical_values(design, tables, models)[1] for name, design in designs.items()}
    for name, values in found.items():
        print(f"{name}: output side {values['fold'] * 1e6:.4f} uA, diode side {values['fold_diode_side'] * 1e6:.4f} "
              f"uA, difference {values['fold_balance'] * 1e9:+.2f} nA")
    assert found["drawn"]["fold_balance"] > found["equal"]["fold_balance"] > found["swapped"]["fold_balance"]
    # The bars' share: the longer bar takes I dR / R x (gm + gmb) Rs / (1 + (gm + gmb) Rs) off its side
    values = found["drawn"]
    corner = buffer.typical(tables.corners)
    current, resistance = values["fold_diode_side"], values["fold_degeneration_diode"]
    source = current * resistance
    bias = buffer.at_current(tables, corner, devices["fold"], current, values["fold_diode_side_node"] - source, source)
    loop = (bias.gm_id + bias.gmb_id) * current * resistance
    share = (resistance - values["fold_degeneration"]) / values["fold_degeneration"]
    formula = current * share * loop / (1 + loop)
    print(f"bar {share:.3%} longer, loop {loop:.2f}: bars' share {values['fold_bars'] * 1e9:.2f} nA, formula "
          f"{formula * 1e9:.2f} nA, swapped {found['swapped']['fold_bars'] * 1e9:.2f} nA")
    # The tables round Vsb to 10 mV, which leaves out the body effect of so small a shift, about 5%
    assert values["fold_bars"] == pytest.approx(formula, rel=0.1)
    assert found["equal"]["fold_bars"] == 0
    assert found["swapped"]["fold_bars"] == pytest.approx(-formula, rel=0.1)


def test_folding_balance_against_ngspice(tmp_path, drawn):
    print("the folding sinks' and the load's differences at ff_hot and 0.6 V against an ngspice .op of "
          "cells/buffer.spice")
    (corner,) = [corner for corner in read_corners() if corner.name == "ff_hot"]
    measured = balance_study.measure(tmp_path, corner, 0.6, CELL)
    found = {"fold_out": measured["fold_out_v"], "fold_diode": measured["fold_diode_v"], "gn": measured["gn_v"],
             "gm1": measured["gm1_us"] * 1e-6, "vos": measured["offset_mv"] * 1e-3}
    figures = drawn[0]["ff_hot"]
    balance = measured["sink_na"] * 1e-9
    load = measured["load_na"] * 1e-9
    print(f"folding sinks' difference: model {figures['fold_balance'] * 1e9:+.1f} nA, ngspice {balance * 1e9:+.1f} nA")
    print(f"load's difference: model {figures['load_balance'] * 1e9:+.1f} nA, ngspice {load * 1e9:+.1f} nA")
    print(f"fold_out {figures['fold_node']:.4f} V against {found['fold_out']:.4f} V, fold_diode "
          f"{figures['fold_diode_side_node']:.4f} V against {found['fold_diode']:.4f} V, gn {figures['gn']:.4f} V "
          f"against {found['gn']:.4f} V")
    print(f"offset mean: model {figures['offset_mean_v'] * 1e3:+.3f} mV, ngspice difference over gm1 "
          f"{(balance - load) / found['gm1'] * 1e3:+.3f} mV, output less input {found['vos'] * 1e3:+.3f} mV")
    # Catch a factor of 2 and a swapped sense
    assert figures["fold_balance"] == pytest.approx(balance, rel=0.3)
    assert figures["load_balance"] == pytest.approx(load, rel=0.3)
    assert figures["fold_node"] == pytest.approx(found["fold_out"], abs=0.01)
    assert figures["fold_diode_side_node"] == pytest.approx(found["fold_diode"], abs=0.01)


def test_internal_slew_takes_the_slower_edge(drawn):
    print("the internal slew rule judges the slower edge, and the tail over Cc stays a diagnostic")
    for name, figures in drawn[0].items():
        print(f"{name}: rise {figures['slew_rise'] / 1e6:.3f}, fall {figures['slew_fall'] / 1e6:.3f}, tail over Cc "
              f"{figures['internal_slew'] / 1e6:.3f} V/us")
        assert figures["slew_edge"] == min(figures["slew_rise"], figures["slew_fall"])
        assert figures["internal_slew"] == pytest.approx(figures["tail"] / figures["cc"], rel=1e-12)


def test_supply_adds_every_branch(drawn):
    by_corner, _ = drawn
    for name, figures in by_corner.items():
        branches = figures["branches"]
        print(f"{name}: " + ", ".join(f"{key} {value * 1e6:.2f}" for key, value in branches.items()) + " uA")
        assert set(branches) == set(buffer.BRANCHES)
        assert all(value > 0 for value in branches.values())
        assert sum(branches.values()) == pytest.approx(figures["supply_by_input"]["1.15"], rel=1e-12)
        assert figures["supply_a"] == max(figures["supply_by_input"].values())
        # The detector's load and the follower, which carries the pull-down, have their lines
        assert branches["starvation detector"] == pytest.approx(figures["detector_load_by_input"]["1.15"], rel=1e-12)
        assert branches["error amplifier and follower"] == pytest.approx(
            figures["amplifier"] + figures["follower_by_input"]["1.15"], rel=1e-12)
        assert branches["first stage"] == pytest.approx(figures["fold"] + figures["fold_diode_side"], rel=1e-12)


def test_up_path_hands_over_to_the_sinks(drawn):
    print("the up current falls and the sink current rises through Vref, and the up path is off at the top")
    figures = drawn[0]["tt"]
    sink, up = figures["sink_current"], figures["up_current"]
    levels = sorted(sink, key=float)
    assert all(sink[a] < sink[b] for a, b in zip(levels, levels[1:]))
    assert all(up[a] >= up[b] for a, b in zip(levels, levels[1:]))
    assert up["0.05"] > 0 and up["1.15"] == 0
    # The node's balance: sink less up is the bar current
    for level in ("0.05", "0.6", "1.15"):
        bar = (float(level) - figures["vref"]) / figures["resistance"]
        assert sink[level] - up[level] == pytest.approx(bar, abs=1e-11)


def test_offset_rules_by_formula(drawn, tables, models):
    print("the adapter offset at 1.0 V from the sink's three terms and the bar")
    design = buffer.chosen_design()
    corner, values = typical_values(design, tables, models)
    values["up_unit"] = buffer.copy(tables, corner, design.devices["bias_n_unit"], values["vgs_n"], 0.6)
    state = buffer.adapter_state(design, tables, corner, values, 1.0)
    assert state["up"] == 0
    sink = design.devices["sink"]
    sigma_vt = 3.9e-3 / math.sqrt(sink.width * sink.length)
    beta = math.sqrt((0.005 ** 2) / (sink.width * sink.length) + (0.004 / sink.width) ** 2
                     + (0.002 / sink.length) ** 2)
    loop = state["sink_gm"] * values["degeneration"]
    degeneration = chosen.DEVICES["sink_degeneration"]
    sigma_rs = models.bar_sigma(degeneration.width, degeneration.length)
    current = math.sqrt((sigma_vt / (state["sink"] * values["degeneration"] + state["sink"] / state["sink_gm"])) ** 2
                        + (beta / (1 + loop)) ** 2 + (sigma_rs * loop / (1 + loop)) ** 2)
    formula = 3 * math.sqrt(2) * (1.0 - values["vref"]) * math.hypot(current, models.bar_sigma(2, 850)) \
        / (1 + values["resistance"] * state["node_conductance"])
    predicted = drawn[0]["tt"]["adapter_offset_v"]
    print(f"sink sigma {current:.4%}, formula {formula * 1e3:.3f} mV, rule {predicted * 1e3:.3f} mV")
    assert predicted == pytest.approx(formula, rel=1e-6)


def degenerated_formula(current, gm, resistance, sigma_vt, sigma_beta, sigma_resistor):
    """Relative current sigma of a source on its resistor, written out apart from the model."""
    loop = gm * resistance
    return math.sqrt((sigma_vt / (current * resistance + current / gm)) ** 2 + (sigma_beta / (1 + loop)) ** 2
                     + (sigma_resistor * loop / (1 + loop)) ** 2)


def test_up_offset_rule_by_formula(drawn, tables, models):
    print("the adapter offset at 0.2 V from the sink, the degenerated up source and the bar")
    design = buffer.chosen_design()
    corner, values = typical_values(design, tables, models)
    values["up_unit"] = buffer.copy(tables, corner, design.devices["bias_n_unit"], values["vgs_n"], 0.6)
    state = buffer.adapter_state(design, tables, corner, values, 0.2)
    assert state["up"] > 0 and state["sink"] > 0
    sink, up = design.devices["sink"], design.devices["up_source"]
    sink_current = degenerated_formula(
        state["sink"], state["sink_gm"], values["degeneration"], 3.9e-3 / math.sqrt(sink.width * sink.length),
        math.sqrt(0.005 ** 2 / (sink.width * sink.length) + (0.004 / sink.width) ** 2 + (0.002 / sink.length) ** 2),
        models.bar_sigma(chosen.DEVICES["sink_degeneration"].width, chosen.DEVICES["sink_degeneration"].length))
    bar = chosen.DEVICES["up_degeneration"]
    up_current = degenerated_formula(
        state["up"], state["up_gm"], values["up_degeneration"], 2.2e-3 / math.sqrt(up.width * up.length),
        math.sqrt(0.0033 ** 2 / (up.width * up.length) + (0.004 / up.width) ** 2 + (0.002 / up.length) ** 2),
        models.bar_sigma(bar.width, bar.length))
    spread = math.sqrt((state["sink"] * sink_current) ** 2 + (state["up"] * up_current) ** 2
                       + ((0.2 - values["vref"]) / values["resistance"] * models.bar_sigma(2, 850)) ** 2)
    formula = 3 * math.sqrt(2) * values["resistance"] * spread / (1 + values["resistance"] * state["node_conductance"])
    predicted = drawn[0]["tt"]["adapter_offset_up_v"]
    print(f"up {state['up'] * 1e6:.3f} uA at {up_current:.3%}, sink {state['sink'] * 1e6:.3f} uA at "
          f"{sink_current:.3%}, formula {formula * 1e3:.3f} mV, rule {predicted * 1e3:.3f} mV")
    assert predicted == pytest.approx(formula, rel=1e-6)


def test_folding_offset_by_formula(drawn, tables, models):
    print("the folding sinks' offset on their source resistors, referred to the input by gm1")
    design = buffer.chosen_design()
    figures = drawn[0]["tt"]
    corner = buffer.typical(tables.corners)
    fold = design.devices["fold"]
    current, source = figures["fold"], figures["fold_source_v"]
    bias = buffer.at_current(tables, corner, fold, current, figures["fold_node"] - source, source)
    bar = chosen.DEVICES["fold_degeneration"]
    resistance = figures["fold_degeneration"]
    assert source == pytest.approx(current * resistance, rel=1e-9)
    sigma_vt = 3.9e-3 / math.sqrt(fold.width * fold.length)
    beta = math.sqrt(0.005 ** 2 / (fold.width * fold.length) + (0.004 / fold.width) ** 2 + (0.002 / fold.length) ** 2)
    gm = bias.gm_id * current
    device = degenerated_formula(current, gm, resistance, sigma_vt, beta, 0.0)
    resistor = degenerated_formula(current, gm, resistance, 0.0, 0.0, models.bar_sigma(bar.width, bar.length))
    parts = figures["offset_sigma_by_part"]["1.0"]
    print(f"I {current * 1e6:.2f} uA, gm Rs {gm * resistance:.2f}, device {device:.3%}, resistor {resistor:.3%}; "
          f"model {parts['folding sinks'] * 1e3:.3f} and {parts['folding sink resistors'] * 1e3:.3f} mV")
    assert parts["folding sinks"] == pytest.approx(math.sqrt(2) * current * device / figures["gm1"], rel=1e-6)
    assert parts["folding sink resistors"] == pytest.approx(math.sqrt(2) * current * resistor / figures["gm1"],
                                                           rel=1e-6)
    # The folding stage's 3 sigma adds the sinks, their resistors and the load
    assert figures["stage_offset_v"] == pytest.approx(3 * math.sqrt(
        parts["folding sinks"] ** 2 + parts["folding sink resistors"] ** 2 + parts["load"] ** 2), rel=1e-9)
    # Each level's whole offset adds every part, and the row takes the larger
    for level, found in figures["offset_sigma_by_part"].items():
        assert found["whole"] == pytest.approx(math.sqrt(sum(found[name] ** 2 for name in
                                                             buffer.ADAPTER_PARTS + buffer.STAGE_PARTS)))
    # The row adds the mean's magnitude, the folding sinks' difference over gm1
    sigma = max(found["whole"] for found in figures["offset_sigma_by_part"].values())
    assert figures["offset_mean_v"] == pytest.approx((figures["fold_balance"] - figures["load_balance"])
                                                     / figures["gm1"], rel=1e-12)
    assert figures["offset_mean_magnitude_v"] == abs(figures["offset_mean_v"])
    assert figures["offset_sigma_v"] == pytest.approx(sigma, rel=1e-12)
    assert figures["offset_v"] == pytest.approx(abs(figures["offset_mean_v"]) + 3 * sigma, rel=1e-12)


def test_adapter_offset_is_largest_cold(drawn):
    by_corner, margins = drawn
    print(f"adapter offset by corner: {[(name, round(f['adapter_offset_v'] * 1e3, 3)) for name, f in by_corner.items()]}")
    assert margins["adapter_offset"][0].endswith("cold")


def test_sink_saturation_by_formula(drawn, tables, models):
    print("Vref less I Rs less vdsat at a 1.2 V input, at ff_hot")
    corner = next(corner for corner in tables.corners if corner.name == "ff_hot")
    design = buffer.chosen_design()
    values = buffer.passives(design, models, corner)
    current = (1.2 - values["vref"]) / values["resistance"]
    source = current * values["degeneration"]
    vdsat = buffer.at_current(tables, corner, design.devices["sink"], current, values["vref"] - source,
                              source).vdsat
    formula = values["vref"] - source - vdsat
    found = drawn[0]["ff_hot"]["sink_headroom_v"]
    print(f"I {current * 1e6:.2f} uA, I Rs {source * 1e3:.1f} mV, vdsat {vdsat * 1e3:.1f} mV, "
          f"formula {formula * 1e3:.1f} mV, rule {found * 1e3:.1f} mV")
    assert found == pytest.approx(formula, abs=1e-6)


def test_noise_rule_counts_every_device_on_the_shifted_nodes(drawn, tables, models):
    print("noise at 0.05 V counts the sink and the up source, at 1.15 V the sink alone")
    design = buffer.chosen_design()
    corner, values = typical_values(design, tables, models)
    values["up_unit"] = buffer.copy(tables, corner, design.devices["bias_n_unit"], values["vgs_n"], 0.6)
    kt = BOLTZMANN * (corner.temp + 273.15)
    low = buffer.adapter_state(design, tables, corner, values, 0.05)
    high = buffer.adapter_state(design, tables, corner, values, 1.15)
    assert low["up_gm"] > 0 and high["up_gm"] == 0
    for state in (low, high):
        # The up source sits on its own source resistor, as the sink does
        up_loop = state["up_gm"] + state["up_gmb"]
        up_noise = (4 * kt * (2 / 3) * state["up_gm"] + 4 * kt * up_loop ** 2 * values["up_degeneration"]) \
            / (1 + up_loop * values["up_degeneration"]) ** 2
        formula = buffer.sink_noise(kt, state["sink_gm"], state["sink_gmb"], values["degeneration"]) \
            + up_noise + 4 * kt / values["resistance"]
        assert buffer.node_noise(kt, state, values["degeneration"], values["resistance"],
                                 values["up_degeneration"]) == pytest.approx(formula)
    figures = drawn[0]["tt"]
    stage = figures["stage_density"] * math.pi / 2 * figures["noise_band_hz"]
    # Each input's noise lies above the stage's own share
    for name in ("noise_low_v", "noise_mid_v", "noise_high_v"):
        assert figures[name] ** 2 > stage


def test_branch_noise_against_ngspice(tables, models, tmp_path):
    print("noise density on vip of one drawn adapter branch at 1.15 V, the rule's term against ngspice .noise")
    design = buffer.chosen_design()
    corner, values = typical_values(design, tables, models)
    values["up_unit"] = buffer.copy(tables, corner, design.devices["bias_n_unit"], values["vgs_n"], 0.6)
    state = buffer.adapter_state(design, tables, corner, values, 1.15)
    deck = tmp_path / "noise.sp"
    deck.write_text(sizing_benches.degenerated_noise(Kit().models, 1.15, values["vref"], 1e6))
    found = spice.run(deck, [], tmp_path / "run")
    simulated = found["node_density"][-1]
    kt = BOLTZMANN * (corner.temp + 273.15)
    node = values["resistance"] / (1 + values["resistance"] * state["node_conductance"])
    rule = buffer.node_noise(kt, state, values["degeneration"], values["resistance"],
                             values["up_degeneration"]) * node ** 2
    print(f"sink: ngspice {found['sink_id'][-1] * 1e6:.2f} uA, gm {found['sink_gm'][-1] * 1e6:.1f} uS, "
          f"model {state['sink'] * 1e6:.2f} uA, gm {state['sink_gm'] * 1e6:.1f} uS")
    print(f"density at 1 MHz: ngspice {simulated:.3e} V^2/Hz, rule {rule:.3e}, ratio {simulated / rule:.3f}")
    # The rule takes gamma as 2/3 and leaves out flicker noise, so it may miss the kit's model by a tenth
    assert 0.9 <= simulated / rule <= 1.1


# The map
@pytest.mark.parametrize("point,message", [
    (Point(-45e3, 0.375, 1e-12, 16e-6), "shift resistor"),
    (Point(110e3, 1.3, 1e-12, 16e-6), "Vref"),
    (Point(110e3, 0.375, 0.0, 16e-6), "Cc"),
    (Point(110e3, 0.375, 1e-12, "16u"), "output quiescent current"),
    (Point(110e3, 0.2, 1e-12, 16e-6), "leaves .* for the sinks' degeneration"),
])
def test_garbled_point_fails(tables, models, point, message):
    print(f"sizing a garbled point: {point}")
    with pytest.raises(SizingError, match=message):
        buffer.size(point, tables, models)


def test_missing_table_fails(tmp_path, models):
    print("predicting with no tables")
    with pytest.raises((gmid.TableError, SizingError), match="no gm/ID table"):
        buffer.evaluate(buffer.chosen_design(), Tables(tmp_path, read_corners()), models)


def test_map_point_at_the_drawn_values_is_the_drawn_circuit(drawn, tables, models):
    print("the map's sizing at the drawn design's R, Vref, Cc and output current")
    figures = drawn[0]["tt"]
    point = buffer.point_of(figures)
    design = buffer.size(point, tables, models)
    again = buffer.predict(design, tables, buffer.typical(tables.corners), models)
    for name in ("resistance", "vref", "cc", "cf", "quiescent", "rz"):
        print(f"{name}: drawn {figures[name]:.4g}, map {again[name]:.4g}")
        assert again[name] == pytest.approx(figures[name], rel=0.02)
    assert design.devices["shift"].width == 2.0
    assert design.devices["tail"].fingers == chosen.DEVICES["tail"].fingers
    assert design.devices["fold"].fingers == chosen.DEVICES["fold"].fingers
    # The source resistors keep the drawn I x R, so at the drawn point they are the drawn bars
    assert design.up_units == 1
    for name in ("fold_degeneration", "fold_degeneration_diode", "up_degeneration", "up_diode_degeneration"):
        print(f"{name}: drawn {chosen.DEVICES[name]}, map {design.devices[name]}")
        assert design.devices[name].width == chosen.DEVICES[name].width
        assert design.devices[name].length == pytest.approx(chosen.DEVICES[name].length, rel=0.01)
    for name in ("fold_source_v", "fold_headroom_v", "up_source_v"):
        print(f"{name}: drawn {figures[name] * 1e3:.1f} mV, map {again[name] * 1e3:.1f} mV")
        assert again[name] == pytest.approx(figures[name], abs=2e-3)
    # The map's sinks take what the saturation rule allows, with its reserve, on bars of the drawn width
    for name in ("sink_degeneration", "sink_replica_degeneration"):
        assert design.devices[name].width == chosen.DEVICES[name].width
    for name in ("amplifier_kick", "up_kick", "follower", "follower_detector", "follower_pull_down"):
        assert design.devices[name] == chosen.DEVICES[name]
    _, margins = buffer.evaluate(design, tables, models)
    print(f"map point's sink saturation margin {margins['sink_saturation']}")
    assert margins["sink_saturation"][1] >= 0
    assert buffer.structural(margins)


def test_map_keeps_the_drawn_drops_at_other_points(drawn, tables, models):
    print("a map point with twice the drawn Cc and a low R: more folding fingers and up units, the same I x R")
    figures = drawn[0]["tt"]
    point = buffer.Point(55e3, figures["vref"], 2 * figures["cc"], figures["quiescent"])
    design = buffer.size(point, tables, models)
    again = buffer.predict(design, tables, buffer.typical(tables.corners), models)
    print(f"fold {design.devices['fold'].fingers} fingers on {design.devices['fold_degeneration'].length} um, "
          f"{design.up_units} up units on {design.devices['up_degeneration'].length} um")
    assert design.devices["fold"].fingers > chosen.DEVICES["fold"].fingers
    assert design.devices["fold_degeneration"].length < chosen.DEVICES["fold_degeneration"].length
    assert design.up_units > 1
    assert design.devices["up_degeneration"].length < chosen.DEVICES["up_degeneration"].length
    for name in ("fold_source_v", "up_source_v"):
        print(f"{name}: drawn {figures[name] * 1e3:.1f} mV, map {again[name] * 1e3:.1f} mV")
        assert again[name] == pytest.approx(figures[name], rel=0.15)
    # The diode side's bar keeps its share above the output side's
    ratio = figures["fold_degeneration_diode"] / figures["fold_degeneration"]
    print(f"diode side's bar over the output side's: drawn {ratio:.5f}, map "
          f"{again['fold_degeneration_diode'] / again['fold_degeneration']:.5f}")
    assert again["fold_degeneration_diode"] / again["fold_degeneration"] == pytest.approx(ratio, rel=1e-3)


def margins_with(score):
    """Margins where every binding row stands at score of its limit."""
    found = {rule.name: ("tt", score * abs(rule.limit) / rule.scale) for rule in ROWS}
    for name in buffer.STRUCTURAL:
        found[name] = ("tt", 1.0)
    return found


def test_best_point_in_both_orders():
    print("the best map point of two unequal points, given in both orders")
    first = (Point(70e3, 0.375, 1e-12, 16e-6), margins_with(0.05), None)
    second = (Point(110e3, 0.375, 1e-12, 16e-6), margins_with(0.02), None)
    assert report.best_point([first, second])[0] == report.best_point([second, first])[0] == first[0]
    # A point whose sinks leave saturation is never the best
    broken = margins_with(0.5)
    broken["sink_saturation"] = ("ff_hot", -1.0)
    third = (Point(85e3, 0.375, 1e-12, 16e-6), broken, None)
    assert report.best_point([third, second])[0] == second[0]
    with pytest.raises(SizingError, match="no point of the map"):
        report.best_point([third])


def test_conflicts_name_rows_that_never_close_together():
    print("conflicts of two rows that close only apart")
    one = margins_with(0.1)
    one["phase_margin"] = ("ss_hot", -1.0)
    two = margins_with(0.1)
    two["offset"] = ("ss_cold", -0.1)
    results = [(Point(70e3, 0.375, 1e-12, 16e-6), one, None), (Point(110e3, 0.375, 1e-12, 16e-6), two, None)]
    assert report.conflicts(results) == [("phase_margin", "offset")]
    assert report.conflicts(list(reversed(results))) == [("phase_margin", "offset")]


def test_row_that_never_closes_is_no_conflict():
    print("a row that no point closes is named alone, not in a pair")
    one = margins_with(0.1)
    one["offset"] = ("ss_cold", -1.0)
    two = margins_with(0.1)
    two["offset"] = ("tt", -0.5)
    two["ugb"] = ("ss_hot", -0.1)
    results = [(Point(70e3, 0.375, 1e-12, 16e-6), one, None), (Point(110e3, 0.375, 1e-12, 16e-6), two, None)]
    for order in (results, list(reversed(results))):
        assert report.never_closed(order) == ["offset"]
        assert report.conflicts(order) == []


def test_nearest_grid_value():
    print("the nearest grid value, a tie going to the lower one")
    assert report.nearest((0.35, 0.375, 0.40), 0.38) == 0.375
    assert report.nearest((0.40, 0.375, 0.35), 0.38) == 0.375
    assert report.nearest((1.0, 2.0), 1.5) == report.nearest((2.0, 1.0), 1.5) == 1.0


# The written design
def test_sizing_names_every_row(sized):
    print(f"reading {SIZING}")
    assert sized["source"] == "wrasse.sizing.chosen"
    assert set(sized["devices"]) == set(chosen.DEVICES)
    assert set(sized["margins"]) >= {rule.name for rule in ROWS + RULES}
    assert len(sized["corners"]) == 7


def test_chosen_point_closes_every_binding_row(sized):
    print("the drawn design against every binding row at its worst corner")
    failing = {name: entry for name, entry in sized["margins"].items()
               if name in {rule.name for rule in ROWS} and entry["margin"] < 0}
    print(f"rows past their limit: {failing}")
    assert not failing


# The offset model against the offset bench
@pytest.fixture(scope="session")
def measured():
    """The offset study's figures at tt_cold; a missing, garbled or stale file fails."""
    print(f"reading {report.MEASURED}")
    return report.read_measured()


def test_offset_model_against_the_bench(drawn, measured):
    print(f"the model's offset sigma at {report.BENCH_CORNER} against {measured['samples']} bench samples")
    rows = report.offset_comparison(drawn[0][report.BENCH_CORNER], measured)
    for label, level, model, bench, first in rows:
        print(f"{label} at {level:g} V: model {model * 1e3:.3f} mV, bench {bench * 1e3:.3f} mV "
              f"({model / bench:.2f} times), first {measured['first']} samples {first * 1e3:.3f} mV")
    assert [(label, level) for label, level, *_ in rows] == [
        ("Whole offset", 1.0), ("Adapter, shift sinks and bars", 1.0), ("Whole offset", 0.2),
        ("Adapter, up sources", 0.2)]
    assert report.offset_misses(rows) == []


def scaled_model(figures, factor):
    """The figures with every offset part scaled by factor."""
    return dict(figures, offset_sigma_by_part={level: {name: value * factor for name, value in parts.items()}
                                               for level, parts in figures["offset_sigma_by_part"].items()})


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_offset_comparison_fails_a_model_off_by_two(drawn, measured, factor):
    print(f"every offset part of the model times {factor:g} against the bench")
    rows = report.offset_comparison(scaled_model(drawn[0][report.BENCH_CORNER], factor), measured)
    missed = report.offset_misses(rows)
    print(f"missed: {missed}")
    assert len(missed) == len(rows)


def test_offset_comparison_fails_swapped_levels(drawn, measured):
    print("the bench's figures at 0.2 V and 1.0 V swapped")
    low, high = buffer.OFFSET_POINTS
    other = {low: high, high: low}
    swapped = dict(measured, **{key: {(group, other[level]): value for (group, level), value in measured[key].items()}
                                for key in ("sigma", "first_sigma")})
    missed = report.offset_misses(report.offset_comparison(drawn[0][report.BENCH_CORNER], swapped))
    print(f"missed: {missed}")
    assert {(label, level) for label, level, _ in missed} >= {("Adapter, shift sinks and bars", 1.0),
                                                               ("Adapter, up sources", 0.2)}


def test_offset_agreement_just_inside_and_just_past():
    print(f"model over bench just inside and just past {report.AGREEMENT:.0%}, above and below")
    step = 1e-4
    for ratio, expected in ((1 + report.AGREEMENT - step, 0), (1 + report.AGREEMENT + step, 1),
                            (1 - report.AGREEMENT + step, 0), (1 - report.AGREEMENT - step, 1)):
        rows = [("Whole offset", 1.0, ratio * 1e-3, 1e-3, 1e-3)]
        assert len(report.offset_misses(rows)) == expected, ratio
    with pytest.raises(SizingError, match="no ratio"):
        report.offset_misses([("Whole offset", 1.0, 1e-3, 0.0, 1e-3)])


def study_values(samples):
    """Made-up study samples of every group at both inputs, of unequal spreads."""
    found = {}
    for number, group in enumerate(report.STUDY_GROUPS, start=1):
        found[group] = {level: [number * level * (index % 5 - 2) for index in range(samples)]
                        for level in buffer.OFFSET_POINTS}
    return found


def test_measured_file_round_trip(tmp_path):
    print("a measured file written from made-up study samples, read back")
    found = study_values(40)
    path = tmp_path / "offset.toml"
    path.write_text(report.measured_text(found, 40, report.BENCH_CORNER, "0" * 64))
    assert path.read_text().splitlines()[0].startswith(f"# Generated by '{report.MEASURE_COMMAND} 40'")
    figures = report.read_measured(path, digest="0" * 64)
    assert figures["samples"] == 40 and figures["first"] == report.FIRST_SAMPLES
    for group in report.STUDY_GROUPS:
        for level in buffer.OFFSET_POINTS:
            values = found[group][level]
            assert figures["sigma"][(group, level)] == pytest.approx(report.sigma(values) * 1e-3, rel=1e-3)
            assert figures["first_sigma"][(group, level)] == pytest.approx(
                report.sigma(values[:report.FIRST_SAMPLES]) * 1e-3, rel=1e-3)
    with pytest.raises(SizingError, match="not 50"):
        report.measured_text(found, 50, report.BENCH_CORNER, "0" * 64)


@pytest.mark.parametrize("change, message", [
    (None, "no measured offset figures"),
    (lambda text: text.replace("[[figure]]", "[[figure]", 1), "cannot read"),
    (lambda text: text.replace('corner = "tt_cold"', 'corner = "tt"'), "corner is 'tt'"),
    (lambda text: text.replace("0" * 64, "1" * 64), "another netlist"),
    (lambda text: text.replace("samples = 40", "samples = 4"), "first 30 samples are more"),
    (lambda text: text.replace("samples = 40", 'samples = "40"'), "'samples' must be a whole number"),
    (lambda text: text.replace('group = "pair"', 'group = "nogroup"'), "'nogroup'"),
    (lambda text: text.replace('group = "pair"', 'group = "all"'), "given twice"),
    (lambda text: text.replace("level = 0.2", "level = 0.6", 1), "at 0.6"),
    (lambda text: text.split("\n[[figure]]")[0] + "\n", "no \\[\\[figure\\]\\]"),
    (lambda text: text.replace("sigma_mv = ", "sigma_mv = -", 1), "not a number of at least 0"),
    (lambda text: re.sub(r"first_sigma_mv = (\S+)", r'first_sigma_mv = "\1"', text, count=1), "not a number"),
], ids=["missing", "garbled", "corner", "stale", "first_over_samples", "samples_text", "unknown_group",
        "twice", "unknown_level", "no_figures", "negative", "text"])
def test_garbled_measured_file_fails(tmp_path, change, message):
    path = tmp_path / "offset.toml"
    if change is not None:
        path.write_text(change(report.measured_text(study_values(40), 40, report.BENCH_CORNER, "0" * 64)))
    print(f"reading a measured file that should fail with: {message}")
    with pytest.raises(SizingError, match=message):
        report.read_measured(path, digest="0" * 64)


def test_measured_file_without_a_group_fails(tmp_path):
    print("a measured file that lacks the pair at 1.0 V")
    text = report.measured_text(study_values(40), 40, report.BENCH_CORNER, "0" * 64)
    entries = text.split("\n\n")
    kept = [entry for entry in entries if not ('group = "pair"' in entry and "level = 1.0" in entry)]
    assert len(kept) == len(entries) - 1
    path = tmp_path / "offset.toml"
    path.write_text("\n\n".join(kept))
    with pytest.raises(SizingError, match="no figure of pair at 1 V"):
        report.read_measured(path, digest="0" * 64)


@pytest.mark.parametrize("samples", [29, "30", 2.5])
def test_offset_bench_needs_thirty_samples(tmp_path, samples):
    print(f"measuring the offset bench with {samples!r} samples")
    with pytest.raises(SizingError, match="at least 30 samples"):
        report.measure_offset(samples, path=tmp_path / "offset.toml", folder=tmp_path / "runs")
    assert not (tmp_path / "offset.toml").exists()


# Bench figures of the binding rows
BENCH_UNITS = {rule.name: rule.unit for rule in ROWS}


def values_csv(path, rows):
    """A signoff spec/values.csv of (row, where, value) records on the schematic."""
    lines = ["row,where,value,unit,netlist"]
    for name, where, value in rows:
        lines.append(f'{name},"{where}",{value},{BENCH_UNITS.get(name, "dB")},schematic')
    path.write_text("\n".join(lines) + "\n")
    return path


def every_row(extra=()):
    """One figure of every binding row, and any extra records."""
    rows = [(rule.name, "tt", 10.0) for rule in ROWS if rule.name != "offset"]
    rows += [("offset", "tt vcm=0.2, 3sigma of 30 samples", -1.0), ("offset", "tt vcm=0.2, 3sigma of 30 samples", 1.0)]
    return rows + list(extra)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_take_bench_keeps_each_rows_worst(tmp_path, order):
    extra = [("dc_gain", "ff_hot", 70.0), ("dc_gain", "ss_cold", 85.0),
             ("supply_current", "ff_hot", 76.0), ("supply_current", "ss_cold", 63.0),
             ("offset", "ff_hot vcm=1.0, 3sigma of 30 samples", -5.5),
             ("offset", "ss_cold vcm=0.2, 3sigma of 30 samples", 4.0)]
    rows = every_row(extra)
    if order == "reversed":
        rows = list(reversed(rows))
    print(f"taking the bench figures from {len(rows)} records, {order}")
    path = tmp_path / "bench.toml"
    report.take_bench(values_csv(tmp_path / "values.csv", rows), path, out=print)
    found = report.read_bench(path)
    # The least gain, the greatest supply, the largest offset magnitude
    assert found["dc_gain"] == (10.0, "tt")
    assert found["supply_current"] == (76.0, "ff_hot")
    assert found["offset"] == (5.5, "ff_hot vcm=1.0")


def test_take_bench_keeps_a_positive_offset(tmp_path):
    rows = every_row([("offset", "ff_hot vcm=1.0, 3sigma of 30 samples", 5.9),
                      ("offset", "ss_cold vcm=0.2, 3sigma of 30 samples", -5.8)])
    path = tmp_path / "bench.toml"
    report.take_bench(values_csv(tmp_path / "values.csv", rows), path, out=print)
    assert report.read_bench(path)["offset"] == (5.9, "ff_hot vcm=1.0")


@pytest.mark.parametrize("damage", ["missing", "garbled_value", "wrong_unit", "row_absent", "no_corner"])
def test_take_bench_fails_on_a_bad_input(tmp_path, damage):
    rows = every_row()
    path = tmp_path / "values.csv"
    if damage == "missing":
        path = tmp_path / "absent.csv"
    elif damage == "garbled_value":
        values_csv(path, rows)
        path.write_text(path.read_text().replace(",10.0,", ",ten,", 1))
    elif damage == "wrong_unit":
        values_csv(path, rows)
        path.write_text(path.read_text().replace(",V/us,", ",V/ms,", 1))
    elif damage == "row_absent":
        values_csv(path, [row for row in rows if row[0] != "slew_fall"])
    else:
        values_csv(path, rows)
        path.write_text(path.read_text().replace('"tt"', '""', 1))
    print(f"taking the bench figures from a {damage} file")
    with pytest.raises(SizingError):
        report.take_bench(path, tmp_path / "bench.toml", out=print)


@pytest.mark.parametrize("damage", ["missing", "garbled", "stale", "row_dropped", "value_text"])
def test_read_bench_fails_on_a_bad_file(tmp_path, damage):
    path = tmp_path / "bench.toml"
    report.take_bench(values_csv(tmp_path / "values.csv", every_row()), path, out=print)
    text = path.read_text()
    if damage == "missing":
        path = tmp_path / "absent.toml"
    elif damage == "garbled":
        path.write_text(text.replace("[[row]]", "[[row", 1))
    elif damage == "stale":
        path.write_text(re.sub(r'netlist_sha256 = "\w+"', 'netlist_sha256 = "0"', text))
    elif damage == "row_dropped":
        path.write_text(text.split("[[row]]\nname = \"offset\"")[0])
    else:
        path.write_text(text.replace("value = 10", 'value = "10"', 1))
    print(f"reading a {damage} bench file")
    with pytest.raises(SizingError):
        report.read_bench(path)


def test_committed_bench_figures_are_of_the_drawn_netlist():
    print(f"reading {report.BENCHES}")
    found = report.read_bench()
    assert set(found) == {rule.name for rule in ROWS}


# The model's offset parts against the share table of make offset-shares
SHARES = ROOT / "doc" / "buffer_offset_shares.toml"
SHARE_CORNER = "tt_cold"
SHARE_PARTS = [
    # model parts, share groups, input
    (("shift sinks",), ("shift sinks", "degeneration bars"), 1.0),
    (("shift bars",), ("shift bars",), 1.0),
    (("pair",), ("input pair",), 1.0),
    (("folding sinks", "folding sink resistors"), ("folding sinks",), 1.0),
    (("load",), ("cascode load",), 1.0),
    (("up sources", "up resistors"), ("up sources",), 0.2),
    (("whole",), None, 1.0),
    (("whole",), None, 0.2),
]


def share_sigmas(path, corner):
    """Each share group's sigma and the whole run's, in V, by input, at one corner; a stale file fails."""
    data = report.read_figures(path, "offset shares", "make offset-shares")
    found = {}
    for point in data.get("point", []):
        if point.get("corner") == corner:
            groups = {entry["name"]: entry["sigma_mv"] * 1e-3 for entry in point["group"]}
            found[point["input_v"]] = dict(groups, whole=point["sigma_mv"] * 1e-3)
    if not found:
        raise SizingError(f"{path.name} has no point at {corner}")
    return found


def test_offset_parts_against_the_share_table(drawn):
    print(f"the model's offset parts at {SHARE_CORNER} against {SHARES.name}, within 25%")
    measured = share_sigmas(SHARES, SHARE_CORNER)
    model = drawn[0][SHARE_CORNER]["offset_sigma_by_part"]
    far = []
    for parts, groups, level in SHARE_PARTS:
        predicted = math.sqrt(sum(model[str(level)][part] ** 2 for part in parts))
        bench = math.sqrt(sum(measured[level][group] ** 2 for group in (groups or ("whole",))))
        print(f"{' and '.join(parts)} at {level:g} V: model {predicted * 1e3:.3f} mV, "
              f"shares {bench * 1e3:.3f} mV ({predicted / bench:.2f} times)")
        if not 0.75 <= predicted / bench <= 1.25:
            far.append(f"{' and '.join(parts)} at {level:g} V")
    assert not far, f"further than 25% from the share table: {', '.join(far)}"


def test_stale_share_table_fails(tmp_path):
    stale = tmp_path / "shares.toml"
    stale.write_text('netlist_sha256 = "0"\n')
    with pytest.raises(SizingError, match="another netlist"):
        share_sigmas(stale, SHARE_CORNER)


def test_share_table_without_the_corner_fails(tmp_path):
    other = tmp_path / "shares.toml"
    other.write_text(f'netlist_sha256 = "{report.netlist_hash()}"\n\n[[point]]\ncorner = "tt"\ninput_v = 1.0\n'
                     'sigma_mv = 1.0\n\n[[point.group]]\nname = "input pair"\nsigma_mv = 0.5\n')
    with pytest.raises(SizingError, match="no point at tt_cold"):
        share_sigmas(other, SHARE_CORNER)
