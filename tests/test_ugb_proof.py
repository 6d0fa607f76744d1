"""UGB prediction proof"""

import math
import re
from pathlib import Path

import pytest

from shared import run_folder
from wrasse import spice
from wrasse.pdk import Kit
from wrasse.proof import ugb
from wrasse.sizing.devices import section_params
from wrasse.study.feedforward import DENSITY

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "buffer.spice"
INF = math.inf

# Made-up figures of one point, each as the deck prints it
FIGURES = {"gm_input": 80e-6, "gm_output_p": 150e-6, "gm_output_n": 150e-6, "gate_p_f": 40e-15,
           "gate_n_f": 10e-15, "load_f": 5e-12, "ugb_hz": 4e6, "adapter_ratio": 0.5,
           "gate_ratio": 1.5, "miller_f": 1.5e-12, "plate_p_f": 0.7e-12, "plate_n_f": 0.7e-12,
           "bar_p_ohm": 70e3, "bar_n_ohm": 70e3}


@pytest.fixture(scope="module")
def runs():
    """This session's own run folder under build/."""
    return run_folder("ugb_proof_tests")


@pytest.fixture(scope="module")
def typical():
    (corner,) = [corner for corner in ugb.read_corners() if corner.name == "tt"]
    return corner


@pytest.fixture(scope="module")
def clean(runs, typical):
    print("ngspice: proof deck on the committed netlist at tt and 0.6 V")
    point = ugb.measure(typical, 0.6, runs / "clean")
    print(f"clean: predicted {point.prediction.predicted / 1e6:.3f} MHz, .ac "
          f"{point.measured / 1e6:.3f} MHz, ratio {point.ratio:.4f}")
    return point


def made_up(ratio=1.0, corner="tt", common_mode=0.6):
    """A point whose prediction is ratio times its .ac figure."""
    values = dict(FIGURES)
    predicted = ugb.assess(corner, common_mode, values).prediction.predicted
    values["ugb_hz"] = predicted / ratio
    return ugb.assess(corner, common_mode, values)


def compensation_lines(text):
    """Index and fields of each line of part compensation."""
    found, inside = {}, False
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if fields[:2] == [".subckt", "compensation"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields:
            found[fields[0]] = (index, fields)
    return found


def rewrite(text, changes):
    """The netlist text with the named compensation lines replaced, or dropped where None."""
    lines = text.splitlines()
    for name, (index, _) in compensation_lines(text).items():
        if name in changes:
            lines[index] = changes[name]
    return "\n".join(line for line in lines if line is not None) + "\n"


def size(fields, key):
    """A w= or l= value of a netlist line, in um."""
    (value,) = [field.split("=")[1] for field in fields if field.startswith(f"{key}=")]
    return float(value.removesuffix("u"))


# Arithmetic
def test_one_pole_crossing():
    value = ugb.one_pole(100e-6, 1e-12, 0.5)
    print(f"0.5 x 100 uS over 2 pi 1 pF: {value / 1e6:.4f} MHz")
    assert value == pytest.approx(7.957747e6, rel=1e-6)


def test_nulling_zero():
    value = ugb.nulling_zero(0.6e-12, 70e3, 400e-6)
    print(f"0.6 pF with 70 kOhm less 2.5 kOhm: {value / 1e6:.4f} MHz")
    assert value == pytest.approx(3.929752e6, rel=1e-6)


@pytest.mark.parametrize("factor, usable", [(1.001, True), (1.0, False), (0.999, False)])
def test_nulling_zero_needs_a_bar_above_one_over_gm2(factor, usable):
    bar = factor / 400e-6
    print(f"Rz = {factor} / gm2: expect {'a zero' if usable else 'ProofError'}")
    if usable:
        assert ugb.nulling_zero(0.6e-12, bar, 400e-6) > 0
    else:
        with pytest.raises(ugb.ProofError):
            ugb.nulling_zero(0.6e-12, bar, 400e-6)


def test_output_pole():
    value = ugb.output_pole(300e-6, 5e-12, 50e-15)
    print(f"300 uS over 2 pi (5 pF + 50 fF): {value / 1e6:.4f} MHz")
    assert value == pytest.approx(9.454749e6, rel=1e-6)


def test_output_pole_counts_the_gate_capacitance():
    without, loaded = ugb.output_pole(300e-6, 5e-12, 1e-30), ugb.output_pole(300e-6, 5e-12, 5e-12)
    print(f"C1 of 5 pF beside CL of 5 pF: {without / 1e6:.4f} to {loaded / 1e6:.4f} MHz")
    assert loaded == pytest.approx(without / 2, rel=1e-9)


# Solver
def test_crossing_solved_by_hand():
    # |A(2)| = (1 / 2) sqrt(1 + 4) / sqrt(1 + 1 / 4) = 1
    value = ugb.crossing(1e6, 1e6, 4e6)
    print(f"f1 1 MHz, fz 1 MHz, fp2 4 MHz: crossing {value / 1e6:.9f} MHz")
    assert value == pytest.approx(2e6, rel=1e-12)


@pytest.mark.parametrize("zero", [0.3, 0.8, 1.0, 2.0, 100.0])
@pytest.mark.parametrize("pole", [0.5, 2.3, 20.0])
def test_crossing_puts_the_magnitude_at_one(zero, pole):
    value = ugb.crossing(1e6, zero * 1e6, pole * 1e6)
    gain = ugb.magnitude(value, 1e6, zero * 1e6, pole * 1e6)
    slope = ugb.magnitude(value * 1.001, 1e6, zero * 1e6, pole * 1e6)
    print(f"z = {zero:g}, p = {pole:g}: f = {value / 1e6:.6f} MHz, |A| = {gain:.12f}")
    assert gain == pytest.approx(1, abs=1e-9)
    assert slope < 1


@pytest.mark.parametrize("ratio", [1e-6, 0.1, 0.49, 1.0, 3.0])
def test_crossing_without_the_zero_is_the_two_pole_form(ratio):
    pole = 10e6
    first = ratio * pole
    value = ugb.crossing(first, 1e9 * first, pole)
    # k = sqrt((sqrt(1 + 4 x^2) - 1) / (2 x^2)), x = f1 / fp2
    square = ratio * ratio
    factor = 1 - square / 2 if square < 1e-8 else math.sqrt((math.sqrt(1 + 4 * square) - 1) / (2 * square))
    print(f"x = {ratio:g}, zero far away: f / f1 = {value / first:.9f}, two-pole k = {factor:.9f}")
    assert value == pytest.approx(factor * first, rel=1e-9)
    assert ugb.crossing(first, INF, pole) == pytest.approx(value, rel=1e-9)


def test_crossing_without_zero_or_pole_is_the_one_pole_form():
    far = ugb.crossing(4e6, 4e15, 4e15)
    print(f"zero and pole far away: {far / 1e6:.9f} MHz; both left out: "
          f"{ugb.crossing(4e6) / 1e6:.9f} MHz")
    assert far == pytest.approx(4e6, rel=1e-9)
    assert ugb.crossing(4e6) == pytest.approx(4e6, rel=1e-12)


def test_crossing_without_the_pole_is_the_one_zero_form():
    # f = f1 / sqrt(1 - (f1 / fz)^2) with fz = 2 f1
    value = ugb.crossing(1e6, 2e6, 1e18)
    print(f"f1 1 MHz, fz 2 MHz, pole far away: {value / 1e6:.9f} MHz")
    assert value == pytest.approx(1.1547005e6, rel=1e-7)
    assert ugb.crossing(1e6, 2e6, INF) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("zero", [1.0, 0.9999, 0.5])
def test_no_crossing_fails(zero):
    print(f"no second pole and fz = {zero} f1: the gain rests at or above 1, expect ProofError")
    with pytest.raises(ugb.ProofError, match="no crossing"):
        ugb.crossing(1e6, zero * 1e6, INF)


def test_crossing_just_inside_the_limit():
    value = ugb.crossing(1e6, 1.0001e6, INF)
    print(f"no second pole and fz = 1.0001 f1: crossing at {value / 1e6:.3f} MHz")
    assert value == pytest.approx(1e6 / math.sqrt(1 - 1 / 1.0001 ** 2), rel=1e-6)


@pytest.mark.parametrize("unity, zero, pole", [(0.0, 1e6, 1e6), (1e6, -1e6, 1e6), (1e6, 1e6, float("nan")),
                                               (INF, 1e6, 1e6), (1e6, 0.0, 1e6)])
def test_crossing_of_unusable_terms_fails(unity, zero, pole):
    print(f"f1 {unity}, fz {zero}, fp2 {pole}: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.crossing(unity, zero, pole)


def test_prediction_composes_its_terms():
    prediction = ugb.assess("tt", 0.6, dict(FIGURES)).prediction
    unity = 0.5 * 80e-6 / (2 * math.pi * 1.4e-12)
    zero = 1 / (2 * math.pi * 0.7e-12 * (70e3 - 1 / 300e-6))
    pole = 300e-6 / (2 * math.pi * (5e-12 + 50e-15))
    print(f"made-up point: f1 {prediction.unity / 1e6:.4f} MHz, fz {prediction.zero / 1e6:.4f} MHz, "
          f"fp2 {prediction.pole / 1e6:.4f} MHz, f {prediction.predicted / 1e6:.4f} MHz")
    assert prediction.miller == pytest.approx(1.4e-12)
    assert prediction.gm_output == pytest.approx(300e-6)
    assert prediction.gate == pytest.approx(50e-15)
    assert prediction.unity == pytest.approx(unity)
    assert prediction.zero == pytest.approx(zero)
    assert prediction.pole == pytest.approx(pole)
    assert prediction.predicted == pytest.approx(ugb.crossing(unity, zero, pole))
    assert ugb.magnitude(prediction.predicted, unity, zero, pole) == pytest.approx(1, abs=1e-9)


def test_prediction_takes_one_plate_and_its_own_bar():
    values = dict(FIGURES, plate_n_f=1.4e-12, bar_n_ohm=35e3)
    prediction = ugb.assess("tt", 0.6, values).prediction
    print(f"n side changed: Cc {prediction.miller * 1e12:.2f} pF, Cplate {prediction.plate * 1e12:.2f} pF, "
          f"Rz {prediction.bar / 1e3:.1f} kOhm")
    assert prediction.miller == pytest.approx(2.1e-12)
    assert prediction.plate == pytest.approx(0.7e-12)
    assert prediction.bar == pytest.approx(70e3)


@pytest.mark.parametrize("ratio, passed", [(1.2499, True), (1.2501, False), (0.7501, True),
                                           (0.7499, False), (1.0, True)])
def test_tolerance_on_both_sides(ratio, passed):
    point = made_up(ratio)
    print(f"prediction {ratio} times the .ac figure: ratio {point.ratio:.6f}, "
          f"{'pass' if point.passed else 'miss'}")
    assert point.ratio == pytest.approx(ratio, rel=1e-9)
    assert point.passed is passed


@pytest.mark.parametrize("name, value", [("gm_input", 0.0), ("gm_input", -1e-6),
                                         ("plate_p_f", float("nan")), ("load_f", float("inf")),
                                         ("adapter_ratio", 0.0), ("bar_p_ohm", 0.0),
                                         ("bar_p_ohm", 1e3), ("gate_p_f", float("nan")),
                                         ("gate_n_f", -1e-15)])
def test_unusable_figure_fails_the_arithmetic(name, value):
    values = dict(FIGURES, **{name: value})
    print(f"{name} = {value}: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.assess("tt", 0.6, values)


# Put the farthest ratio above 1 in two cases and below 1 in two, each in both orders
@pytest.mark.parametrize("first, second, farthest", [(0.8, 1.3, 1.3), (1.3, 0.8, 1.3),
                                                     (0.6, 1.1, 0.6), (1.1, 0.6, 0.6)])
def test_worst_picks_the_farthest_ratio_in_both_orders(first, second, farthest):
    points = [made_up(first, "a"), made_up(second, "b")]
    chosen = ugb.worst(points)
    print(f"ratios {first} and {second}: worst {chosen.ratio:.4f}")
    assert chosen.ratio == pytest.approx(farthest)


@pytest.mark.parametrize("first, second, farthest", [(0.9, 1.2, 1.2), (1.2, 0.9, 1.2),
                                                     (0.8, 1.1, 0.8), (1.1, 0.8, 0.8)])
def test_each_corner_keeps_its_farthest_ratio_in_both_orders(first, second, farthest):
    points = [made_up(first, "tt", 0.2), made_up(1.01, "ss_cold", 0.2), made_up(second, "tt", 1.0)]
    summary = ugb.by_corner(points)
    print("corners: " + ", ".join(f"{name} {point.ratio:.4f}" for name, point in summary))
    assert [name for name, _ in summary] == ["tt", "ss_cold"]
    assert summary[0][1].ratio == pytest.approx(farthest)
    assert summary[1][1].ratio == pytest.approx(1.01)


@pytest.mark.parametrize("ratio, room", [(1.15, 0.10), (0.8, 0.05), (1.3, -0.05), (0.7, -0.05), (1.0, 0.25)])
def test_headroom(ratio, room):
    point = made_up(ratio)
    print(f"ratio {ratio}: headroom {ugb.headroom(point):+.4f}")
    assert ugb.headroom(point) == pytest.approx(room, abs=1e-9)


# Deck output
def test_figures_read_once_each():
    found = {name: [value] for name, value in FIGURES.items()}
    values = ugb.read_figures(found)
    print(f"read {len(values)} figures")
    assert values == FIGURES


@pytest.mark.parametrize("name", ["ugb_hz", "adapter_ratio", "bar_p_ohm", "bar_n_ohm", "gate_p_f", "gate_n_f"])
@pytest.mark.parametrize("change", ["missing", "twice", "zero"])
def test_bad_figures_fail(name, change):
    found = {key: [value] for key, value in FIGURES.items()}
    if change == "missing":
        del found[name]
    elif change == "twice":
        found[name] = [FIGURES[name], 1.1 * FIGURES[name]]
    else:
        found[name] = [0.0]
    print(f"figures with {name} {change}: expect SimulationError")
    with pytest.raises(spice.SimulationError):
        ugb.read_figures(found)


@pytest.mark.parametrize("line", ["ugb_hz = 7.2e+06.3", "ugb_hz = nan", "ugb_hz = MHz",
                                  "bar_p_ohm = 69.4k", "gate_n_f = 7e-15F"])
def test_garbled_log_line_fails(line):
    log = "gm_input = 8.5e-05\n" + line + "\n"
    print(f"log line '{line}': expect SimulationError")
    with pytest.raises(spice.SimulationError):
        ugb.read_figures(spice.figures(log))


@pytest.mark.parametrize("deck, message", [("silent.sp", "printed no figure"),
                                           ("ugb_garbled.sp", "unparsed figure"),
                                           ("ugb_gate_garbled.sp", "unparsed figure"),
                                           ("ugb_partial.sp", "printed no ugb_hz"),
                                           ("ugb_no_bar.sp", "printed no bar_n_ohm")])
def test_bad_ngspice_output_fails(runs, typical, deck, message):
    print(f"ngspice: {deck} in place of the proof deck")
    with pytest.raises(spice.SimulationError, match=message):
        ugb.measure(typical, 0.6, runs / deck.removesuffix(".sp"), deck=CASES / deck)


def test_failed_run_exits_two(runs, monkeypatch):
    monkeypatch.setattr(ugb, "DECK", CASES / "silent.sp")
    monkeypatch.setattr(ugb, "COMMON_MODES", (0.6,))
    report = runs / "failed" / "report.md"
    print("ngspice: the module with a silent deck, expect exit 2 and no report")
    assert ugb.main([str(runs / "failed"), str(report)]) == 2
    assert not report.exists()


@pytest.mark.parametrize("ratios, code", [((1.0, 1.2499), 0), ((1.0, 1.2501), 1), ((0.7499, 1.0), 1)])
def test_exit_code_follows_the_misses(monkeypatch, tmp_path, ratios, code):
    points = [made_up(ratio, "tt", level) for ratio, level in zip(ratios, (0.2, 0.6))]
    monkeypatch.setattr(ugb, "prove", lambda *arguments, **options: points)
    print(f"ratios {ratios}: expect exit {code}")
    assert ugb.main([str(tmp_path), str(tmp_path / "report.md")]) == code


# Netlist and corners
def test_drawn_parts_of_the_committed_netlist():
    parts = ugb.drawn_parts(CELL)
    lines = compensation_lines(CELL.read_text())
    print(f"drawn parts: {parts}")
    assert set(parts) == {"XCP", "XCN", "XZP", "XZN"}
    for name, (width, length) in parts.items():
        fields = lines[name][1]
        assert width == pytest.approx(size(fields, "w") * 1e-6)
        assert length == pytest.approx(size(fields, "l") * 1e-6)


def _garble(fields):
    return " ".join(fields[:-1] + [fields[-1] + "m"])


def _unlike(fields):
    return " ".join(fields[:-1] + [f"l={2 * size(fields, 'l'):g}u"])


@pytest.mark.parametrize("name, change", [("XCN", "missing"), ("XCN", "garbled"), ("XZN", "missing"),
                                          ("XZP", "garbled"), ("XZP", "model"), ("XCP", "model"),
                                          ("XZN", "unlike"), ("XCN", "unlike"), ("XZP", "twice")])
def test_bad_part_lines_fail(tmp_path, name, change):
    text = CELL.read_text()
    index, fields = compensation_lines(text)[name]
    if change == "missing":
        line = None
    elif change == "garbled":
        line = _garble(fields)
    elif change == "model":
        line = " ".join("rhigh" if field in ("rppd", "cap_cmim") else field for field in fields)
    elif change == "unlike":
        line = _unlike(fields)
    else:
        line = " ".join(fields) + "\n" + " ".join(fields)
    path = tmp_path / "buffer.spice"
    path.write_text(rewrite(text, {name: line}))
    print(f"netlist with {name} {change}: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.drawn_parts(path)


def test_limits_corners():
    names = [corner.name for corner in ugb.read_corners()]
    print(f"corners: {names}")
    assert names == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_limits_without_an_extreme_corner_fail(tmp_path):
    text = (ROOT / "signoff" / "buffer.limits.toml").read_text()
    # Drop the ff_hot corner table
    text = re.sub(r'\[\[corner\]\]\nname = "ff_hot"\n(?:[a-z]+ = .*\n)+', "", text)
    assert 'name = "ff_hot"' not in text
    path = tmp_path / "buffer.limits.toml"
    path.write_text(text)
    print("limits file without ff_hot: expect ProofError")
    with pytest.raises(ugb.ProofError, match="ff_hot"):
        ugb.read_corners(path)


# Report
def test_report_states_its_command_and_every_point():
    points = [made_up(1.1, "tt", 0.6), made_up(0.7, "ss_cold", 0.2), made_up(1.2, "ss_cold", 0.6)]
    text = ugb.report(points, "python3 -m wrasse.proof.ugb build/x doc/y.md")
    first = text.splitlines()[0]
    print(f"first line: {first}")
    assert "Generated by `python3 -m wrasse.proof.ugb build/x doc/y.md`" in first
    rows = [line for line in text.splitlines() if line.count("|") == 16 and not line.startswith("|---")]
    assert len(rows) == 4 and rows[0].startswith("| Corner |")
    assert "| yes |" in rows[1] and "| no |" in rows[2] and "| yes |" in rows[3]
    assert "2 of 3 points pass" in text and "0.7000 at ss_cold and 0.2 V" in text
    assert "| tt | 1.1000 | 0.6 | +15.0% |" in text
    assert "| ss_cold | 0.7000 | 0.2 | -5.0% |" in text
    assert "- ss_cold at 0.2 V: ratio 0.7000" in text and "No point misses." not in text
    assert "fz = 1 / (2 pi C(XCP) (Rz - 1 / gm2))" in text and "fp2 = gm2 / (2 pi (CL + C1))" in text
    assert "cgg + cgsol + cgdol" in text


def test_report_without_a_miss_says_so():
    text = ugb.report([made_up(1.1, "tt", 0.6), made_up(0.9, "tt", 0.2)], "python3 -m wrasse.proof.ugb")
    print("two passing points: expect 'No point misses.'")
    assert "No point misses." in text and "2 of 2 points pass" in text


def test_report_without_the_example_point_fails():
    print("report without tt and 0.6 V: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.report([made_up(1.0, "ss_cold", 0.2)], "python3 -m wrasse.proof.ugb")


# Planted errors at tt and 0.6 V
def test_clean_point_passes(clean):
    assert clean.passed


@pytest.fixture(scope="module")
def doubled(runs, typical):
    text = CELL.read_text()
    lines = compensation_lines(text)
    changes = {}
    for name in ("XCP", "XCN"):
        fields = lines[name][1]
        # Both sides by sqrt(2), so the area doubles
        sides = [f"{key}={size(fields, key) * math.sqrt(2):.4f}u" for key in ("w", "l")]
        changes[name] = " ".join(fields[:-2] + sides)
    netlist = runs / "doubled.spice"
    netlist.write_text(rewrite(text, changes))
    print(f"ngspice: Miller plates at {changes['XCP']}, prediction on the drawn parts")
    return ugb.measure(typical, 0.6, runs / "doubled", netlist=netlist, parts=ugb.drawn_parts(CELL))


def test_doubled_miller_fails(clean, doubled):
    print(f"doubled: Cc seen at 100 kHz {doubled.figures['miller_f'] * 1e12:.3f} pF against "
          f"{clean.figures['miller_f'] * 1e12:.3f} pF clean, .ac {doubled.measured / 1e6:.3f} MHz, "
          f"ratio {doubled.ratio:.4f}")
    assert doubled.prediction.miller == pytest.approx(clean.prediction.miller)
    assert doubled.figures["miller_f"] == pytest.approx(2 * clean.figures["miller_f"], rel=0.1)
    assert not doubled.passed


@pytest.mark.xfail(strict=True, reason="miss:ugb_prediction_doubled_miller: doubling both Miller plates "
                   "lowers the .ac UGB at tt and 0.6 V only from 8.42 to 7.72 MHz, so the ratio moves "
                   "from 1.153 to 1.297, by 12%, because between the nulling zero and the output pole "
                   "the gain does not depend on Cc")
def test_doubled_miller_shifts_the_ratio_past_the_tolerance(clean, doubled):
    shift = doubled.ratio / clean.ratio
    print(f"ratio clean {clean.ratio:.4f}, doubled {doubled.ratio:.4f}, shift {shift:.4f}")
    assert abs(shift - 1) > ugb.TOLERANCE


def test_halved_gm_fails(clean):
    values = dict(clean.figures, gm_input=clean.figures["gm_input"] / 2)
    point = ugb.assess("tt", 0.6, values)
    print(f"gm1 halved in the arithmetic: predicted {point.prediction.predicted / 1e6:.3f} MHz, "
          f"ratio {point.ratio:.4f} against {clean.ratio:.4f} clean")
    assert point.ratio < (1 - ugb.TOLERANCE) * clean.ratio
    assert not point.passed


@pytest.fixture(scope="module")
def shorted(runs, typical):
    text = CELL.read_text()
    lines = compensation_lines(text)
    # Short each nulling bar with an ideal 1 mOhm, for this test only
    changes = {name: f"R{name[1:]} {lines[name][1][1]} {lines[name][1][2]} 1m" for name in ("XZP", "XZN")}
    netlist = runs / "shorted.spice"
    netlist.write_text(rewrite(text, changes))
    assert netlist.read_text().count(" 1m\n") == 2
    print("ngspice: proof deck with both nulling bars shorted at tt and 0.6 V, prediction on the drawn bars")
    return ugb.measure(typical, 0.6, runs / "shorted", netlist=netlist, parts=ugb.drawn_parts(CELL))


def test_shorted_nulling_bars_move_the_ratio_past_the_tolerance(clean, shorted):
    shift = shorted.ratio / clean.ratio
    print(f"shorted: predicted {shorted.prediction.predicted / 1e6:.3f} MHz, .ac "
          f"{shorted.measured / 1e6:.3f} MHz, ratio {shorted.ratio:.4f} against {clean.ratio:.4f} clean")
    assert shorted.prediction.bar == pytest.approx(clean.prediction.bar)
    assert abs(shift - 1) > ugb.TOLERANCE
    assert not shorted.passed


# The whole proof
@pytest.fixture(scope="module")
def fresh(runs):
    print("ngspice: the whole proof, as `make proof` runs it")
    report = runs / "whole" / "buffer_ugb_proof.md"
    points = ugb.prove(runs / "whole", report, "python3 -m wrasse.proof.ugb")
    return points, report.read_text()


def test_committed_report_equals_a_fresh_run(fresh):
    _, text = fresh
    committed = (ROOT / "doc" / "buffer_ugb_proof.md").read_text()
    print(f"comparing doc/buffer_ugb_proof.md with a fresh run, {len(text)} characters")
    assert text == committed


def test_every_point_holds(fresh):
    points, _ = fresh
    missed = [f"{point.corner} {point.common_mode:.1f} V {point.ratio:.3f}" for point in points
              if not point.passed]
    print(f"{len(points) - len(missed)} of {len(points)} points within {ugb.TOLERANCE:.0%}; missed: "
          + (", ".join(missed) or "none"))
    assert not missed


# Figures against a hand calculation or a second simulation at tt
def test_drawn_capacitance_against_the_plate_density(clean):
    # Take the density of the feedforward study's own .ac of a 20 x 20 um plate
    width, length = ugb.drawn_parts(CELL)["XCP"]
    hand = 2 * width * length * 1e12 * DENSITY
    print(f"Cc: deck {clean.prediction.miller * 1e12:.4f} pF, two plates at {DENSITY * 1e15:.3f} fF/um2 "
          f"{hand * 1e12:.4f} pF")
    assert clean.prediction.miller == pytest.approx(hand, rel=0.02)


def test_bar_resistance_against_the_sheet_resistance(clean):
    sheet = section_params(Kit().models / "cornerRES.lib", "res_typ")["rsh_rppd"]
    width, length = ugb.drawn_parts(CELL)["XZP"]
    hand = sheet * length / width
    print(f"Rz: deck {clean.prediction.bar / 1e3:.2f} kOhm, {sheet:g} Ohm/sq x {length / width:g} squares "
          f"{hand / 1e3:.2f} kOhm")
    assert clean.prediction.bar == pytest.approx(hand, rel=0.05)
    assert clean.figures["bar_n_ohm"] == pytest.approx(clean.figures["bar_p_ohm"], rel=1e-6)


def test_gate_capacitance_against_lone_copies(runs, typical, clean):
    # Copy XOP and XON with the netlist's sizes onto the lone gates
    text = CELL.read_text()
    inside, copies = False, []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "class_ab_output"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0] == "XOP":
            copies.append(" ".join(["XOP_copy", "out_copy", "gp_copy", "vdd", "vdd"] + fields[5:]))
        elif inside and fields and fields[0] == "XON":
            copies.append(" ".join(["XON_copy", "out_copy", "gn_copy", "0", "0"] + fields[5:]))
    assert len(copies) == 2
    case = (CASES / "ugb_gate_copy.sp").read_text()
    deck = runs / "gate_copy.sp"
    deck.write_text(case.replace("\n.control\n", "\n" + "\n".join(copies) + "\n\n.control\n"))
    print("ngspice: lone copies of XOP and XON biased from the buffer at tt and 0.6 V")
    found = spice.run(deck, [CELL], runs / "gate_copy", process=typical.process, vdd=typical.vdd,
                      temp=typical.temp, res=typical.res, cap=typical.cap)
    (copy_p,), (copy_n,) = found["copy_p_f"], found["copy_n_f"]
    print(f"C1: proof deck {clean.figures['gate_p_f'] * 1e15:.2f} + {clean.figures['gate_n_f'] * 1e15:.2f} fF, "
          f"copies' gates in the .ac {copy_p * 1e15:.2f} + {copy_n * 1e15:.2f} fF")
    assert clean.figures["gate_p_f"] == pytest.approx(copy_p, rel=0.02)
    assert clean.figures["gate_n_f"] == pytest.approx(copy_n, rel=0.02)
