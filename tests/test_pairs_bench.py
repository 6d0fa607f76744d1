"""Pair offset bench against a hand calculation"""

from pathlib import Path

import pytest

from wrasse import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "pairs.sp"
CASES = ROOT / "tests" / "cases"
PAIRS = ["pair_id_s", "pair_id_m", "pair_id_l", "pair_cc_s", "pair_cc_m", "pair_cc_l"]

# Hand calculation: 100 Ohm in device A's source at 3 uA a side
SIDE_CURRENT = 3e-6
SKEW = 100.0


def schematics(replace=None):
    cells = []
    for name in PAIRS:
        if name == replace:
            cells.append(CASES / f"{name}_skewed.spice")
        else:
            cells.append(ROOT / "cells" / f"{name}.spice")
    return cells


def test_offset_follows_source_resistance(tmp_path):
    print("pairs bench on the schematics and on a skewed pair_id_s, tt")
    plain = spice.run(BENCH, schematics(), tmp_path / "plain")
    skewed = spice.run(BENCH, schematics("pair_id_s"), tmp_path / "skewed")
    assert len(plain["vos_sys_uv"]) == 6 and len(plain["vos_mc_mv"]) == 1
    # Equal devices balance at equal gates
    assert all(abs(value) < 1.0 for value in plain["vos_sys_uv"])
    shift = skewed["vos_sys_uv"][0] - plain["vos_sys_uv"][0]
    hand = -SIDE_CURRENT * SKEW * 1e6
    print(f"offset shift {shift:.1f} uV, hand calculation {hand:.1f} uV")
    # The body effect adds (n - 1) of the drop, with n between 1 and 1.3
    assert 1.0 <= shift / hand <= 1.3
    # The other pairs do not move
    assert skewed["vos_sys_uv"][1:] == plain["vos_sys_uv"][1:]


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.figures("vos_sys_uv = 1.2.3\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("vos_sys_uv = nan\n")


def test_figures_keep_every_value_in_order():
    found = spice.figures("a = 2\nnoise line\na = -1e-3\nb = 4\n")
    assert found == {"a": [2.0, -1e-3], "b": [4.0]}


def test_silent_bench_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="printed no figure"):
        spice.run(CASES / "silent.sp", [], tmp_path)


def test_unknown_corner_fails(tmp_path, kit):
    with pytest.raises(spice.SimulationError, match="unknown process corner 'nokit'"):
        spice.run(BENCH, schematics(), tmp_path, kit=kit, process="nokit")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, schematics()[:-1], tmp_path)
