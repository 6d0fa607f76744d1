"""Latch-up and wide-line rule check"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from wrasse.check import rules

from cases import rule_cases

ROOT = Path(__file__).resolve().parent.parent
# Tolerance of a measured distance, one database unit in um
UNIT = 0.001
# One grid step of the kit, in um
STEP = 0.005


@pytest.fixture(scope="module")
def cases(tmp_path_factory, kit):
    print("writing the rule check's cases")
    return rule_cases.write(tmp_path_factory.mktemp("rules"), kit)


def measure(path, kit):
    """Run the check on one file and return its findings by rule."""
    print(f"checking {path.name}")
    findings = {finding.rule: finding for finding in rules.check(path, kit)}
    for finding in findings.values():
        print(finding.line())
    return findings


def command(*arguments, environment=None):
    """Run the command line and return its exit code and output."""
    environment = environment if environment is not None else dict(os.environ)
    print("running rules", " ".join(str(argument) for argument in arguments))
    result = subprocess.run([sys.executable, "-m", "wrasse.check.rules", *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


# Rule values
def test_rule_values_come_from_the_kit(kit):
    print("reading the rule values")
    table = {rule.name: rule for rule in rules.wide_rules(kit)}
    assert (table["M1.e"].space, table["M1.e"].width, table["M1.e"].run) == (0.22, 0.3, 1.0)
    assert (table["M1.f"].space, table["M1.f"].width, table["M1.f"].run) == (0.6, 10.0, 10.0)
    for number in range(2, 6):
        assert table[f"M{number}.e"].layer == f"Metal{number}"
        assert (table[f"M{number}.e"].space, table[f"M{number}.e"].width) == (0.24, 0.39)
        assert (table[f"M{number}.f"].space, table[f"M{number}.f"].width) == (0.6, 10.0)
    bigger = table["TM2.bR"]
    assert (bigger.space, bigger.width, bigger.run, bigger.exclude) == (5.0, 5.0, 50.0, "IND")
    assert rules.rule_value(kit, rules.deck_values(kit), "LU_b") == 20.0


class StubKit:
    """A kit whose tech file holds given rule values."""

    def __init__(self, values):
        self.rules = values

    def rule(self, name):
        return float(self.rules[name])


def test_disagreeing_rule_values_fail():
    print("checking a rule that the tech file and the deck disagree on")
    with pytest.raises(rules.RuleError, match="M1_e"):
        rules.rule_value(StubKit({"M1_e": 0.25}), {"M1_e": 0.22}, "M1_e")


def test_missing_rule_value_fails():
    print("checking a rule that neither file holds")
    with pytest.raises(rules.RuleError, match="M1_e"):
        rules.rule_value(StubKit({}), {}, "M1_e")


# Wide lines: case, rule, passes, smallest spacing in um (None where no pair is measured)
SPACING = [
    ("m2_e_at_rule", "M2.e", True, 0.240),
    ("m2_e_under", "M2.e", False, 0.235),
    ("m2_e_narrow_under", "M2.e", False, 0.235),
    ("m2_e_width_at_limit", "M2.e", True, None),
    ("m2_e_width_over", "M2.e", False, 0.220),
    ("m2_e_run_099", "M2.e", True, None),
    ("m2_e_run_100", "M2.e", True, None),
    ("m2_e_run_1005", "M2.e", False, 0.220),
    ("m2_e_run_101", "M2.e", False, 0.220),
    ("m2_f_run_99", "M2.f", True, None),
    ("m2_f_run_100", "M2.f", True, None),
    ("m2_f_run_1005", "M2.f", False, 0.500),
    ("m2_f_run_101", "M2.f", False, 0.500),
    ("m2_f_width_at_limit", "M2.f", True, None),
    ("m2_f_width_over", "M2.f", False, 0.500),
    ("m2_f_at_rule", "M2.f", True, 0.600),
    ("m2_f_under", "M2.f", False, 0.595),
    ("m1_e_at_rule", "M1.e", True, 0.220),
    ("m1_e_under", "M1.e", False, 0.215),
    ("m1_e_width_at_limit", "M1.e", True, None),
    ("m1_e_width_over", "M1.e", False, 0.215),
    ("tm2_at_rule", "TM2.bR", True, 5.000),
    ("tm2_under", "TM2.bR", False, 4.995),
    ("tm2_width_at_limit", "TM2.bR", True, None),
    ("tm2_width_over", "TM2.bR", False, 4.995),
    ("tm2_run_at_limit", "TM2.bR", True, None),
    ("tm2_run_over", "TM2.bR", False, 4.995),
    ("tm2_inductor", "TM2.bR", True, None),
]


@pytest.mark.parametrize("name,rule,passes,spacing", SPACING)
def test_wide_spacing(cases, kit, name, rule, passes, spacing):
    findings = measure(cases[name], kit)
    finding = findings[rule]
    assert finding.passed is passes
    if spacing is None:
        assert finding.value is None
        assert finding.figure.startswith("no ")
    else:
        assert finding.value == pytest.approx(spacing, abs=UNIT / 2)
    # Only the rule under test may fail
    failing = {found.rule for found in findings.values() if not found.passed}
    assert failing == (set() if passes else {rule})


def test_width_at_limit_is_not_wide(cases, kit):
    finding = measure(cases["m2_e_width_at_limit"], kit)["M2.e"]
    assert finding.figure.startswith("no Metal2 line wider than 0.39 um")


def test_run_at_limit_is_not_measured(cases, kit):
    finding = measure(cases["m2_e_run_100"], kit)["M2.e"]
    assert finding.figure.startswith("no wide Metal2 lines within 0.960 um over a run above 1.0 um")


def test_run_is_reported(cases, kit):
    finding = measure(cases["m2_e_run_1005"], kit)["M2.e"]
    assert "over a 1.005 um run" in finding.figure


def test_worst_spacing_in_both_orders(cases, kit):
    forward = measure(cases["m2_worst_forward"], kit)["M2.e"]
    reverse = measure(cases["m2_worst_reverse"], kit)["M2.e"]
    swapped = measure(cases["m2_worst_swapped"], kit)["M2.e"]
    assert forward.value == reverse.value == swapped.value == pytest.approx(0.220, abs=UNIT / 2)
    assert forward.where == reverse.where
    # The 0.22 um pair sits right in the first two files and left in the third
    assert forward.where[0] == pytest.approx(5.000 + 0.400 + 0.110, abs=UNIT)
    assert swapped.where[0] == pytest.approx(0.400 + 0.110, abs=UNIT)
    assert "2 places under it" in forward.figure


def test_no_metal_passes(cases, kit):
    findings = measure(cases["lu_199"], kit)
    for rule in rules.wide_rules(kit):
        assert findings[rule.name].passed
        assert findings[rule.name].figure == f"no {rule.layer}"


# Latch-up: case, passes, largest distance in um
LATCHUP = [
    ("lu_199", True, 19.900),
    ("lu_200", True, 20.000),
    ("lu_2005", False, 20.005),
    ("lu_201", False, 20.100),
    ("lu_ring_at_limit", True, 20.000),
    ("lu_ring_over", False, 20.005),
]


@pytest.mark.parametrize("name,passes,distance", LATCHUP)
def test_latchup(cases, kit, name, passes, distance):
    finding = measure(cases[name], kit)["LU.b"]
    assert finding.passed is passes
    assert finding.value == pytest.approx(distance, abs=UNIT)
    if not passes:
        assert "1 N+ area beyond it" in finding.figure


def test_latchup_by_hand(cases, kit):
    # Tie corner (1, 1) to the N+ box's far corner (13, 16), in um
    expected = math.hypot(13.0 - 1.0, 16.0 - 1.0)
    finding = measure(cases["lu_diagonal"], kit)["LU.b"]
    print(f"hand {expected:.4f} um, measured {finding.value:.4f} um")
    assert finding.passed
    assert abs(finding.value - expected) <= STEP
    assert finding.where == pytest.approx((13.0, 16.0), abs=STEP)


def test_latchup_worst_in_both_orders(cases, kit):
    forward = measure(cases["lu_worst_forward"], kit)["LU.b"]
    reverse = measure(cases["lu_worst_reverse"], kit)["LU.b"]
    assert forward.value == reverse.value == pytest.approx(18.0, abs=UNIT)
    assert forward.where == reverse.where
    assert forward.where[0] == pytest.approx(-18.0, abs=UNIT)


def test_no_nplus_area_passes(cases, kit):
    finding = measure(cases["lu_in_nwell"], kit)["LU.b"]
    assert finding.passed
    assert finding.figure == "no N+ area outside a well"


def test_nplus_area_without_tie_fails(cases, kit):
    finding = measure(cases["lu_no_tie"], kit)["LU.b"]
    assert not finding.passed
    assert finding.figure.startswith("no substrate tie")


# Bad inputs
BAD = ["garbled", "empty", "truncated", "two_tops", "no_cell", "missing"]


@pytest.mark.parametrize("name", BAD)
def test_bad_input_raises(cases, kit, name):
    print(f"checking {name}")
    with pytest.raises(rules.RuleError):
        rules.check(cases[name], kit)


@pytest.mark.parametrize("name", BAD)
def test_bad_input_exits_one(cases, name):
    code, output = command(cases[name])
    assert code == 1
    assert f"{cases[name].name} FAIL" in output


# Command line
def test_passing_file_exits_zero(cases):
    code, output = command(cases["m2_e_at_rule"], cases["lu_199"])
    assert code == 0
    assert "case M2.e pass smallest 0.240 um" in output
    assert "case LU.b pass largest 19.900 um" in output
    assert "2 files, 0 failing" in output


def test_failing_rule_exits_one(cases):
    code, output = command(cases["m2_e_at_rule"], cases["m2_e_under"])
    assert code == 1
    assert "case M2.e FAIL smallest 0.235 um" in output


def test_missing_file_among_good_exits_one(cases):
    code, _ = command(cases["m2_e_at_rule"], cases["missing"])
    assert code == 1


def test_no_arguments_exits_two():
    code, output = command()
    assert code == 2
    assert output.startswith("usage:")


def test_missing_kit_exits_one(cases):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, output = command(cases["m2_e_at_rule"], environment=environment)
    assert code == 1
    assert "PDK_ROOT" in output


def test_primitives_folder_without_layouts_exits_one(tmp_path):
    print("checking that a folder without the signed-off layouts fails")
    code, output = command("--primitives", str(tmp_path))
    assert code == 1
    assert "route_demo" in output


def test_unknown_option_exits_two():
    code, output = command("--everything")
    assert code == 2


def test_latchup_by_hand_on_mirror_n_s(built, kit):
    print("measuring LU.b on mirror_n_s against its drawn coordinates")
    # Hand figure from the drawn cell: the row's N+ spans y 0 to 1 um, and the
    # ring's tie diffusion leaves an opening from y -4.2 to 2.8 um and from x
    # -0.83 to 43.97 um. The farthest N+ point lies on the row's bottom edge,
    # 2.8 um below the top strip, 4.2 um above the bottom one and over 20 um
    # from both sides at the middle.
    expected = min(2.8 - 0.0, 0.0 - (-4.2))
    finding = measure(built / "mirror_n_s.gds", kit)["LU.b"]
    print(f"hand {expected:.3f} um, measured {finding.value:.3f} um")
    assert finding.passed
    assert abs(finding.value - expected) <= STEP
