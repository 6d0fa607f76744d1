"""Output noise study deck"""

import math
from pathlib import Path

import pytest

from wrasse import spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "buffer" / "study" / "noise.sp"
BOLTZMANN = 1.380649e-23
# The deck's own load on out
LOAD = 5e-12

# A follower of one RC in place of the buffer: the output noise is the
# resistor's, shaped by the capacitor
FOLLOWER = """* RC follower stand-in
.subckt buffer inp inn out ibias vdd vss
R1 inp out {resistance}
C1 out vss {capacitance}
.ends buffer
"""


def expected_uv(resistance, capacitance, temperature=300.15):
    """Integrated noise of an RC from 1 kHz to 100 MHz, in uV rms."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * temperature * resistance * pole * (
        math.atan(100e6 / pole) - math.atan(1e3 / pole))
    return math.sqrt(power) * 1e6


@pytest.mark.parametrize("capacitance", [1e-12, 4e-12])
def test_rc_follower_against_hand(tmp_path, capacitance):
    cell = tmp_path / "buffer.spice"
    cell.write_text(FOLLOWER.format(resistance=110e3, capacitance=capacitance))
    print(f"noise deck on a 110 kOhm, {capacitance * 1e12:g} pF follower")
    found = spice.run(DECK, [cell], tmp_path / "run")
    hand = expected_uv(110e3, capacitance + LOAD)
    print(f"deck {found['out_rms_uv']} uV, hand {hand:.2f} uV at each input")
    # The same RC at every input, within 1%
    assert len(found["out_rms_uv"]) == 3
    for value in found["out_rms_uv"]:
        assert value == pytest.approx(hand, rel=0.01)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, [tmp_path / "absent.spice"], tmp_path / "run")
