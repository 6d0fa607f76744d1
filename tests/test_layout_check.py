"""Layout check: rings, dummies and centroids"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from wrasse.check import layout
from wrasse.primitives import catalog

from cases import layout_cases

ROOT = Path(__file__).resolve().parent.parent
FAMILIES = [name for module in catalog.MODULES for name in module.CELLS]


@pytest.fixture(scope="module")
def cases(tmp_path_factory, kit):
    print("writing the layout check's cases")
    return layout_cases.write(tmp_path_factory.mktemp("layout"), kit)


def check(path, kit):
    """Run the check on one file; return its printed lines, findings by rule and failure."""
    lines = []
    failures = layout.run([path], kit, out=lines.append)
    print("\n".join(lines))
    findings = {}
    for line in lines:
        fields = line.split()
        if not line.startswith(" ") and len(fields) >= 3:
            findings[fields[1]] = (fields[2], " ".join(fields[3:]))
    return lines, findings, failures


# Cases that pass
def test_pair_passes(cases, kit):
    _, findings, failures = check(cases["pair"], kit)
    assert failures == 0
    assert findings["ring"][0] == "pass"
    assert findings["dummies"][0] == "pass"
    assert findings["centroids"] == ("pass", findings["centroids"][1])
    assert findings["centroids"][1].startswith("0.0 nm between g1(d1,s) and g2(d2,s)")


def test_one_grid_step_passes(cases, kit):
    # One of four A fingers moved 20 nm moves A's centroid by 5 nm
    _, findings, failures = check(cases["one_step"], kit)
    assert failures == 0
    assert findings["centroids"][1].startswith("5.0 nm between g1(d1,s) and g2(d2,s)")


def test_resistor_array_passes(cases, kit):
    _, findings, failures = check(cases["resistors"], kit)
    assert failures == 0
    assert "6 rppd bars" in findings["devices"][1]
    assert findings["centroids"][1].startswith("0.0 nm between r(a,b) and r(b,c)")


def test_resistor_chain_joins_through_unlabelled_net(cases, kit):
    lines, findings, failures = check(cases["resistor_chain"], kit)
    assert failures == 0
    assert findings["centroids"][1].startswith("0.0 nm between r(a,b) and r(b,c)")


def test_capacitor_array_passes(cases, kit):
    _, findings, failures = check(cases["capacitors"], kit)
    assert failures == 0
    assert "6 MIM units" in findings["devices"][1]
    assert findings["centroids"][1].startswith("0.0 nm between c(bot,t1) and c(bot,t2)")


def test_pmos_in_ntap_ring_passes(cases, kit):
    lines, findings, failures = check(cases["pmos_in_ntap"], kit)
    assert failures == 0
    assert any("group 1 (10 pmos in ntap ring w): pass, closed ntap ring" in line
               for line in lines)


def test_one_member_is_not_a_matched_group(cases, kit):
    lines, findings, failures = check(cases["one_member"], kit)
    assert failures == 0
    assert findings["centroids"][0] == "n/a"
    assert any("not a matched group, 1 member (g1(d1,s))" in line for line in lines)


# Cases that fail
def test_ring_with_one_grid_gap_fails(cases, kit):
    lines, findings, failures = check(cases["ring_gap"], kit)
    assert failures == 1
    assert findings["ring"][0] == "fail"
    assert any("not inside a closed ring" in line for line in lines)


def test_ring_metal_with_one_grid_gap_fails(cases, kit):
    lines, findings, failures = check(cases["ring_metal_gap"], kit)
    assert failures == 1
    assert findings["ring"][0] == "fail"
    assert any("no Metal1 over it" in line for line in lines)


@pytest.mark.parametrize("name, group, needed", [
    ("pmos_in_ptap", "group 1 (10 pmos in ptap ring sub)", "ntap"),
    ("nmos_in_ntap", "group 1 (10 nmos in ntap ring w)", "ptap"),
])
def test_ring_of_wrong_kind_fails(cases, kit, name, group, needed):
    lines, findings, failures = check(cases[name], kit)
    assert failures == 1
    assert findings["ring"] == ("fail", "0 of 1 groups inside a closed ring of the kind "
                                        "they need")
    assert any(f"{group}: fail" in line and f"needs a closed {needed} ring of its own" in line
               for line in lines)


def test_route_demo_with_open_pair_ring_fails(built, tmp_path, kit):
    # The pair's PMOS fall to the outer ptap ring, which must not pass them
    from cases import broken_rings
    print("cutting 1 um out of the pair's n-well ring in route_demo")
    path = broken_rings.pair_ring_gap(built, tmp_path, kit)
    lines, findings, failures = check(path, kit)
    assert failures == 1
    assert findings["ring"][0] == "fail"
    assert any("(12 pmos in ptap ring gnd+s+sub): fail" in line and
               "needs a closed ntap ring of its own" in line for line in lines)


def test_missing_end_dummy_fails(cases, kit):
    lines, findings, failures = check(cases["no_left_dummy"], kit)
    assert failures == 1
    assert findings["dummies"][0] == "fail"
    assert any("no dummy at the first end" in line for line in lines)


def test_two_grid_steps_fail(cases, kit):
    _, findings, failures = check(cases["two_steps"], kit)
    assert failures == 1
    assert findings["centroids"][0] == "fail"
    assert findings["centroids"][1].startswith("10.0 nm between g1(d1,s) and g2(d2,s)")


def test_capacitor_unit_moved_fails(cases, kit):
    # One of two t1 units moved 20 nm moves t1's centroid by 10 nm
    _, findings, failures = check(cases["capacitors_shifted"], kit)
    assert failures == 1
    assert findings["centroids"][1].startswith("10.0 nm between c(bot,t1) and c(bot,t2)")


@pytest.mark.parametrize("name", ["three_forward", "three_reverse"])
def test_largest_distance_in_both_orders(cases, kit, name):
    # Hand value: g2 and g3 lie 5 finger pitches of 1100 nm apart, g1 between them
    _, findings, failures = check(cases[name], kit)
    assert failures == 1
    assert findings["centroids"][1].startswith("5500.0 nm between g2(d2,s) and g3(d3,s)")


@pytest.mark.parametrize("name, group", [("two_groups", "group 2"),
                                         ("two_groups_swapped", "group 1")])
def test_worst_group_in_both_orders(cases, kit, name, group):
    # Groups off by 5 nm and 10 nm; the 10 nm one is reported wherever it lies
    _, findings, failures = check(cases[name], kit)
    assert failures == 1
    assert findings["centroids"][0] == "fail"
    assert findings["centroids"][1].startswith("10.0 nm")
    assert f"in {group} " in findings["centroids"][1]


def test_cell_without_devices_fails(cases, kit):
    _, findings, failures = check(cases["no_devices"], kit)
    assert failures == 1
    assert findings["devices"] == ("fail", "no devices")


def test_garbled_layout_fails(cases, kit):
    _, findings, failures = check(cases["garbled"], kit)
    assert failures == 1
    assert findings["read"][0] == "fail"
    assert "cannot read" in findings["read"][1]


def test_missing_layout_fails(tmp_path, kit):
    _, findings, failures = check(tmp_path / "none.gds", kit)
    assert failures == 1
    assert findings["read"][0] == "fail"
    assert "no layout" in findings["read"][1]


def test_missing_kit_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    lines = []
    assert layout.run([cases["pair"]], out=lines.append) == 1
    assert "cannot load the kit" in lines[0]


def test_command_exit_status(cases):
    environment = dict(os.environ)
    command = [sys.executable, "-m", "wrasse.check.layout"]
    print("running the layout check as a command")
    good = subprocess.run(command + [str(cases["pair"])], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run(command + [str(cases["pair"]), str(cases["two_steps"])], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "1 of 2 files pass" in bad.stdout
    empty = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert empty.returncode == 2


# The drawn primitives
@pytest.mark.parametrize("name", list(catalog.PAIRS))
def test_pair_cells_pass(built, kit, name):
    _, findings, failures = check(built / f"{name}.gds", kit)
    assert failures == 0
    assert findings["centroids"][0] == "pass"


@pytest.mark.skipif(not FAMILIES, reason="no family module lists a cell yet")
@pytest.mark.parametrize("name", FAMILIES or ["none"])
def test_family_cells_pass(built, kit, name):
    _, findings, failures = check(built / f"{name}.gds", kit)
    assert failures == 0


# Ring cells and the primitives mode
@pytest.fixture(scope="module")
def ring_cases(tmp_path_factory, kit):
    from cases import broken_rings
    return broken_rings.write(tmp_path_factory.mktemp("ring_cells"), kit)


def test_ring_cell_passes_on_its_ring(ring_cases, kit):
    path = str(ring_cases["whole"])
    lines = []
    assert layout.run([path], kit, out=lines.append, rings={path: "sub"}) == 0
    print("\n".join(lines))
    assert any(" ring       pass  closed ring" in line for line in lines)


def test_ring_cell_with_gap_fails(ring_cases, kit):
    path = str(ring_cases["gap"])
    lines = []
    assert layout.run([path], kit, out=lines.append, rings={path: "sub"}) == 1
    print("\n".join(lines))
    assert any(" ring       fail" in line for line in lines)


def test_ring_cell_with_wrong_label_fails(ring_cases, kit):
    path = str(ring_cases["whole"])
    assert layout.run([path], kit, out=print, rings={path: "w"}) == 1


def test_primitives_mode_passes_on_built_cells(built):
    print("layout check on every built primitive")
    result = subprocess.run([sys.executable, "-m", "wrasse.check.layout", "--primitives",
                             str(built)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-400:])
    assert result.returncode == 0, result.stdout + result.stderr
    # Every primitive and route_demo
    count = len(catalog.CELLS) + 1
    assert f"{count} of {count} files pass" in result.stdout


def test_primitives_mode_with_missing_files_fails(tmp_path, built):
    import shutil
    shutil.copy(built / "pair_cc_m.gds", tmp_path / "pair_cc_m.gds")
    result = subprocess.run([sys.executable, "-m", "wrasse.check.layout", "--primitives",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-400:])
    assert result.returncode == 1
    assert f"1 of {len(catalog.CELLS) + 1} files pass" in result.stdout
    assert "no layout at" in result.stdout
