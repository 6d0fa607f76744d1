"""Folding stage balance study"""

from pathlib import Path

import pytest

from shared import run_folder
from wrasse import spice
from wrasse.netlist import buffer, schematic
from wrasse.sizing.corners import read as read_corners
from wrasse.study import balance

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def runs():
    return run_folder("balance_study_tests")


@pytest.fixture(scope="module")
def typical(runs):
    """The balance at tt and 1.0 V on the drawn netlist."""
    cell = runs / "buffer.spice"
    cell.write_text(schematic(buffer.NAME))
    corner = next(corner for corner in read_corners() if corner.name == "tt")
    return balance.measure(runs, corner, 1.0, cell)


def test_deck_prints_every_figure():
    text = balance.deck(1.0)
    for name, _, _ in balance.FIGURES:
        assert f"print {name}" in text
    assert "Vin inp 0 1" in text


def test_folding_nodes_add_up(typical):
    # Each folding node takes its pair drain and its cascode, so the pair covers the sinks less the load
    print(f"tt, 1.0 V: XFO - XFD {typical['sink_na']:.2f} nA, XLO - XLD {typical['load_na']:.2f} nA, "
          f"XA - XB {typical['pair_na']:.2f} nA")
    assert typical["pair_na"] == pytest.approx(typical["sink_na"] - typical["load_na"], abs=2.0)


def test_offset_follows_the_shifted_nodes(typical):
    # In unity gain the output sits below the input where vip sits above vin
    print(f"tt, 1.0 V: offset {typical['offset_mv']:.3f} mV, vip - vin {typical['shift_mv']:.3f} mV")
    assert typical["offset_mv"] * typical["shift_mv"] < 0
    assert abs(typical["offset_mv"]) == pytest.approx(abs(typical["shift_mv"]), rel=0.3)


def test_cell_without_the_folding_stage_fails(runs):
    cell = runs / "empty.spice"
    cell.write_text(".subckt buffer inp inn out ibias vdd vss\nRout inp out 1k\nRbias ibias vss 100k\n"
                    ".ends buffer\n")
    corner = next(corner for corner in read_corners() if corner.name == "tt")
    with pytest.raises((balance.BalanceError, spice.SimulationError)):
        balance.measure(runs / "empty", corner, 1.0, cell)
