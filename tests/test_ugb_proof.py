"""UGB prediction proof"""

import math
import re
from pathlib import Path

import pytest

from shared import run_folder
from wrasse import spice
from wrasse.proof import ugb
from wrasse.study.feedforward import DENSITY

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "buffer.spice"
# Both Miller plates doubled in area: 21.5 um x sqrt(2)
DOUBLED = "w=30.41u l=30.41u"
DRAWN = "w=21.5u l=21.5u"

# Made-up figures of one point, each as the deck prints it
FIGURES = {"gm_input": 80e-6, "gm_output_p": 150e-6, "gm_output_n": 150e-6, "load_f": 5e-12,
           "ugb_hz": 4e6, "adapter_ratio": 0.5, "gate_ratio": 1.5, "miller_f": 1.5e-12,
           "plate_p_f": 0.7e-12, "plate_n_f": 0.7e-12}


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
    print(f"clean: predicted {point.prediction.corrected / 1e6:.3f} MHz, .ac "
          f"{point.measured / 1e6:.3f} MHz, ratio {point.ratio:.4f}")
    return point


def made_up(ratio=1.0, corner="tt", common_mode=0.6):
    """A point whose prediction is ratio times its .ac figure."""
    values = dict(FIGURES)
    predicted = ugb.assess(corner, common_mode, values).prediction.corrected
    values["ugb_hz"] = predicted / ratio
    return ugb.assess(corner, common_mode, values)


# Arithmetic
def test_bare_prediction():
    value = ugb.bare(100e-6, 1e-12)
    print(f"100 uS over 2 pi 1 pF: {value / 1e6:.4f} MHz")
    assert value == pytest.approx(15.91549e6, rel=1e-6)


def test_output_pole():
    value = ugb.output_pole(300e-6, 5e-12)
    print(f"300 uS over 2 pi 5 pF: {value / 1e6:.4f} MHz")
    assert value == pytest.approx(9.549297e6, rel=1e-6)


@pytest.mark.parametrize("ratio", [1e-6, 0.1, 0.49, 1.0, 3.0])
def test_crossing_factor_puts_the_two_pole_gain_at_one(ratio):
    pole = 10e6
    first = ratio * pole
    factor = ugb.crossing_factor(first, pole)
    frequency = factor * first
    gain = first / (frequency * math.sqrt(1 + (frequency / pole) ** 2))
    print(f"x = {ratio:g}: k = {factor:.6f}, |A(k f1)| = {gain:.9f}")
    assert gain == pytest.approx(1, rel=1e-9)
    assert 0 < factor <= 1


def test_crossing_factor_at_equal_frequencies():
    factor = ugb.crossing_factor(5e6, 5e6)
    print(f"x = 1: k = {factor:.6f}")
    assert factor == pytest.approx(math.sqrt((math.sqrt(5) - 1) / 2), rel=1e-12)


def test_prediction_composes_its_factors():
    prediction = ugb.assess("tt", 0.6, dict(FIGURES)).prediction
    start = 80e-6 / (2 * math.pi * 1.4e-12)
    pole = 300e-6 / (2 * math.pi * 5e-12)
    factor = ugb.crossing_factor(start * 0.5, pole)
    print(f"made-up point: f0 {prediction.bare / 1e6:.4f} MHz, a {prediction.adapter}, "
          f"fp2 {prediction.output_pole / 1e6:.4f} MHz, k {prediction.crossing:.4f}, "
          f"f {prediction.corrected / 1e6:.4f} MHz")
    assert prediction.miller == pytest.approx(1.4e-12)
    assert prediction.bare == pytest.approx(start)
    assert prediction.output_pole == pytest.approx(pole)
    assert prediction.crossing == pytest.approx(factor)
    assert prediction.corrected == pytest.approx(start * 0.5 * factor)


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
                                         ("adapter_ratio", 0.0)])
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


# Deck output
def test_figures_read_once_each():
    found = {name: [value] for name, value in FIGURES.items()}
    values = ugb.read_figures(found)
    print(f"read {len(values)} figures")
    assert values == FIGURES


@pytest.mark.parametrize("change", ["missing", "twice", "zero"])
def test_bad_figures_fail(change):
    found = {name: [value] for name, value in FIGURES.items()}
    if change == "missing":
        del found["ugb_hz"]
    elif change == "twice":
        found["ugb_hz"] = [4e6, 4.1e6]
    else:
        found["adapter_ratio"] = [0.0]
    print(f"figures with ugb_hz or adapter_ratio {change}: expect SimulationError")
    with pytest.raises(spice.SimulationError):
        ugb.read_figures(found)


@pytest.mark.parametrize("line", ["ugb_hz = 7.2e+06.3", "ugb_hz = nan", "ugb_hz = MHz"])
def test_garbled_log_line_fails(line):
    log = "gm_input = 8.5e-05\n" + line + "\n"
    print(f"log line '{line}': expect SimulationError")
    with pytest.raises(spice.SimulationError):
        ugb.read_figures(spice.figures(log))


@pytest.mark.parametrize("deck, message", [("silent.sp", "printed no figure"),
                                           ("ugb_garbled.sp", "unparsed figure"),
                                           ("ugb_partial.sp", "printed no ugb_hz")])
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


# Netlist and corners
def test_drawn_plates_of_the_committed_netlist():
    plates = ugb.drawn_plates(CELL)
    print(f"drawn plates: {plates}")
    assert plates == {"XCP": (pytest.approx(21.5e-6), pytest.approx(21.5e-6)),
                      "XCN": (pytest.approx(21.5e-6), pytest.approx(21.5e-6))}


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_bad_plate_lines_fail(tmp_path, change):
    lines = []
    for line in CELL.read_text().splitlines():
        if line.startswith("XCN zero_n out cap_cmim"):
            if change == "missing":
                continue
            line = line.replace("w=21.5u", "w=21.5um")
        lines.append(line)
    path = tmp_path / "buffer.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"netlist with XCN {change}: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.drawn_plates(path)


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
    points = [made_up(1.1, "tt", 0.6), made_up(0.7, "ss_cold", 0.2)]
    text = ugb.report(points, "python3 -m wrasse.proof.ugb build/x doc/y.md")
    first = text.splitlines()[0]
    print(f"first line: {first}")
    assert "Generated by `python3 -m wrasse.proof.ugb build/x doc/y.md`" in first
    rows = [line for line in text.splitlines() if line.startswith("| tt |") or line.startswith("| ss_cold |")]
    assert len(rows) == 2 and rows[0].count("|") == rows[1].count("|") == 15
    assert "| no |" in rows[1] and "| yes |" in rows[0]
    assert "1 of 2 points pass" in text and "0.7000 at ss_cold and 0.2 V" in text
    assert "f0 = gm1 / (2 pi Cc)" in text and "x = a f0 / fp2" in text


def test_report_without_the_example_point_fails():
    print("report without tt and 0.6 V: expect ProofError")
    with pytest.raises(ugb.ProofError):
        ugb.report([made_up(1.0, "ss_cold", 0.2)], "python3 -m wrasse.proof.ugb")


# Planted errors at tt and 0.6 V
@pytest.mark.xfail(strict=True, reason="the clean design misses at tt and 0.6 V: 4.025 MHz predicted "
                   "against 7.245 MHz in the .ac, ratio 0.556; the nulling bars' zero lies below the "
                   "crossing and the prediction leaves it out")
def test_clean_point_passes(clean):
    assert clean.passed


@pytest.fixture(scope="module")
def doubled(runs, typical):
    text = CELL.read_text()
    assert text.count(DRAWN) == 2
    netlist = runs / "doubled.spice"
    netlist.write_text(text.replace(DRAWN, DOUBLED))
    print(f"ngspice: both Miller plates at {DOUBLED}, prediction on the drawn {DRAWN}")
    return ugb.measure(typical, 0.6, runs / "doubled", netlist=netlist, plates=ugb.drawn_plates(CELL))


def test_doubled_miller_fails(clean, doubled):
    print(f"doubled: Cc seen at 100 kHz {doubled.figures['miller_f'] * 1e12:.3f} pF against "
          f"{clean.figures['miller_f'] * 1e12:.3f} pF clean, .ac {doubled.measured / 1e6:.3f} MHz, "
          f"ratio {doubled.ratio:.4f}")
    assert doubled.prediction.miller == pytest.approx(clean.prediction.miller)
    assert doubled.figures["miller_f"] == pytest.approx(2 * clean.figures["miller_f"], rel=0.1)
    assert not doubled.passed


@pytest.mark.xfail(strict=True, reason="doubling both Miller plates lowers the .ac UGB at tt and 0.6 V "
                   "only from 7.245 to 6.799 MHz, so the ratio moves from 0.556 to 0.600, by 8%; a "
                   "comparison that passed on the clean design would not catch this error")
def test_doubled_miller_shifts_the_ratio_past_the_tolerance(clean, doubled):
    shift = doubled.ratio / clean.ratio
    print(f"ratio clean {clean.ratio:.4f}, doubled {doubled.ratio:.4f}, shift {shift:.4f}")
    assert abs(shift - 1) > ugb.TOLERANCE


def test_halved_gm_fails(clean):
    values = dict(clean.figures, gm_input=clean.figures["gm_input"] / 2)
    point = ugb.assess("tt", 0.6, values)
    print(f"gm1 halved in the arithmetic: predicted {point.prediction.corrected / 1e6:.3f} MHz, "
          f"ratio {point.ratio:.4f} against {clean.ratio:.4f} clean")
    assert point.ratio < 0.6 * clean.ratio
    assert not point.passed


# Nulling zero
@pytest.fixture(scope="module")
def shorted(runs, typical):
    lines = []
    for line in CELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XZP", "XZN"):
            # Short the nulling bar with an ideal 1 mOhm, for this test only
            line = f"R{fields[0][1:]} {fields[1]} {fields[2]} 1m"
        lines.append(line)
    netlist = runs / "shorted.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert netlist.read_text().count(" 1m\n") == 2
    print("ngspice: proof deck with both nulling bars shorted at tt and 0.6 V")
    return ugb.measure(typical, 0.6, runs / "shorted", netlist=netlist)


def test_shorted_nulling_bars_bring_the_point_within_tolerance(clean, shorted):
    print(f"shorted: predicted {shorted.prediction.corrected / 1e6:.3f} MHz, .ac "
          f"{shorted.measured / 1e6:.3f} MHz, ratio {shorted.ratio:.4f} against {clean.ratio:.4f} clean")
    # Show that the zero, which the plan's two shifts leave out, moves the crossing
    assert shorted.passed
    assert shorted.ratio / clean.ratio > 1 + ugb.TOLERANCE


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


@pytest.mark.xfail(strict=True, reason="19 of 21 points miss, the farthest with a ratio of 0.398 at ss_cold "
                   "and 0.2 V; the nulling bars' zero lies below the crossing and the plan's two shifts "
                   "leave it out")
def test_every_point_holds(fresh):
    points, _ = fresh
    missed = [f"{point.corner} {point.common_mode:.1f} V {point.ratio:.3f}" for point in points
              if not point.passed]
    print(f"{len(points) - len(missed)} of {len(points)} points within {ugb.TOLERANCE:.0%}; missed: "
          + ", ".join(missed))
    assert not missed


def test_drawn_capacitance_against_the_plate_density(clean):
    # Take the density of the feedforward study's own .ac of a 20 x 20 um plate
    width, length = ugb.drawn_plates(CELL)["XCP"]
    hand = 2 * width * length * 1e12 * DENSITY
    print(f"Cc: deck {clean.prediction.miller * 1e12:.4f} pF, two plates at {DENSITY * 1e15:.3f} fF/um2 "
          f"{hand * 1e12:.4f} pF")
    assert clean.prediction.miller == pytest.approx(hand, rel=0.02)
