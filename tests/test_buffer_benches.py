"""Buffer benches against stand-ins"""

import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from shared import run_folder
from wrasse import spice
from wrasse.netlist import buffer

from cases import buffer_standins as standins
from cases.buffer_standins import CommonLoop, Drive, Line, Loop, Settle, Shift, Slew, Swing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "buffer"
CELL = ROOT / "cells" / "buffer.spice"

# What the decks set: load, levels, jumps, band
LOAD = 5e-12
GRID = [0.05 + 0.1 * index for index in range(12)]
LOOP_LEVELS = [0.05, 0.2, 0.6, 1.0, 1.15]
COMMON_LEVELS = [0.05, 0.2, 1.0, 1.15]
STARTUP_LEVELS = [0.05, 0.6, 1.15]
JUMPS = [(0.1, 0.6), (0.6, 1.1), (1.1, 0.6), (0.6, 0.1)]
JUMP_TIMES_US = [2.0, 4.0, 6.0, 8.0]
HOLD_US = 1.99
BAND = 0.01
IBIAS = 1e-6
# Slew deck's step, its 20% and 80% points, its 50 mV band and its 1 mV of
# movement over the last 200 ns before an edge
SLEW_LOW, SLEW_HIGH = 0.1, 1.1
SLEW_POINTS = (0.3, 0.9)
SLEW_BAND = 0.05
SLEW_STILL = 0.001
SLEW_STILL_SPAN = 200e-9
# Drive deck's rest times and the rows that judge it
DRIVE_RESTS_AT = (1.99e-6, 4.99e-6)
DRIVE_ROWS = {"pair_tail": "tail_keep_pct", "pair_split": "off_share_pct"}
# Offset deck's own input level
OFFSET_LEVEL = 0.6
# Settling deck's edges, hold ends, ramp and band
SETTLE_EDGES = (2e-6, 5e-6)
SETTLE_HOLD = 2.99e-6
SETTLE_EARLY = 2.49e-6
SETTLE_RAMP = 1e-9
SETTLE_BAND = 2 ** -11
# Levels of the supply and noise decks, the swing deck's band
PSRR_LEVELS = [0.2, 0.6, 1.0, 1.1, 1.15]
NOISE_LEVELS = [0.05, 0.6, 1.15]
SWING_BAND = 0.001
BOLTZMANN = 1.380649e-23
ROOM = 300.15

# Stand-in cases
OPENLOOP = {
    "gain_rising": (Line(2000.0, 2000.0), Line(4000.0, -3000.0)),
    "gain_falling": (Line(4400.0, -2000.0), Line(1000.0, 3000.0)),
}
LOOP = {
    "margin_falling": Loop(c2=Line(2e-12, 8e-12)),
    "margin_rising": Loop(c2=Line(11.6e-12, -8e-12)),
}
SUPPLY = {
    "current_rising": Line(20e-6, 30e-6),
    "current_falling": Line(50e-6, -30e-6),
}
COMMON = CommonLoop(c2=Line(0.4e-12, 1.6e-12))
SLEW = {
    "rise_faster": Slew(rise=12e-6, fall=5e-6),
    "fall_faster": Slew(rise=4e-6, fall=11e-6),
}
REST = (12e-6, 13.2e-6)
DRIVE = {
    "off_a_rise_lower": Drive(rests=REST, slopes=(10.2e-6, 12.3e-6), offs=(0.12, 0.05), off_side="a"),
    "off_b_rise_higher": Drive(rests=REST, slopes=(11.4e-6, 11.6e-6), offs=(0.04, 0.15), off_side="b"),
}
DRIVE_LIMITS = {
    "tail_79_6_rising": (Drive(rests=REST, slopes=(0.796 * REST[0], 0.9 * REST[1]), offs=(0.1, 0.1)),
                         {"pair_tail": False, "pair_split": True}),
    "tail_80_4_falling": (Drive(rests=REST, slopes=(0.9 * REST[0], 0.804 * REST[1]), offs=(0.1, 0.1)),
                          {"pair_tail": True, "pair_split": True}),
    "split_20_4_falling": (Drive(rests=REST, slopes=(0.9 * REST[0], 0.9 * REST[1]), offs=(0.1, 0.204)),
                           {"pair_tail": True, "pair_split": False}),
    "split_19_6_rising": (Drive(rests=REST, slopes=(0.9 * REST[0], 0.9 * REST[1]), offs=(0.196, 0.1),
                                off_side="b"),
                          {"pair_tail": True, "pair_split": True}),
}
OFFSET = {
    "series_inp": ("inp", 1),
    "series_inn": ("inn", -1),
}
OFFSET_SHIFT = 0.005
SETTLE = {
    "rise_slower": Settle(rise_gm=5.5e-12 / 40e-9, fall_gm=5.5e-12 / 25e-9),
    "fall_slower": Settle(rise_gm=5.5e-12 / 30e-9, fall_gm=5.5e-12 / 45e-9),
}
CMRR = {
    "least_low": (Line(12000.0, -1000.0), Line(1.0, -0.8)),
    "least_high": (Line(10000.0, 2000.0), Line(-0.1, -0.6)),
}
INBIAS = {
    "largest_negative_low": Line(-1.5e-6, 2e-6),
    "largest_positive_high": Line(-0.5e-6, 1.9e-6),
}
SWING = {
    "smooth": Swing(),
    "bump_low_inside": Swing(bump=0.00095, bump_at=0.3),
    "bump_low_outside": Swing(bump=0.00105, bump_at=0.3),
    "bump_high_outside": Swing(bump=-0.00105, bump_at=0.9),
    "flat": Swing(low=0.0, high=0.0, offset=0.0005),
}


@pytest.fixture(scope="module")
def runs():
    """This session's own run folder under build/."""
    return run_folder("buffer_benches")


def simulate(bench, folder, name, *texts, params=None):
    path = standins.write(folder, name, *texts)
    print(f"ngspice {bench}.sp on stand-in {name}" + (f" with {params}" if params else ""))
    return spice.run(BENCHES / f"{bench}.sp", [path], folder / name, params=params)


# Hand calculations
def crossing(factors):
    """Unity crossing and phase margin of a loop gain given as a product of factors of s."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return np.prod([factor(s) for factor in factors])

    frequency = 10 ** brentq(lambda exponent: math.log(abs(gain(10 ** exponent))), 0, 9)
    s = 2j * math.pi * frequency
    # Sum the factors' angles, so the phase needs no unwrapping
    phase = sum(np.angle(factor(s), deg=True) for factor in factors)
    return frequency, 180 + phase


def loop_factors(values, level):
    """The return ratio of the loop stand-in in the loop deck, with the deck's load."""
    c2 = values.c2.at(level)
    series = values.ro * values.rin * (values.cin + LOAD)
    return [
        lambda s: values.gm1 * values.r1 / (1 + s * values.r1 * values.c1),
        lambda s: 1 / (1 + s * values.r2 * c2),
        lambda s: values.rin / (values.ro + values.rin + s * series),
    ]


def loop_voltage_only(values, level):
    """Tv alone, the margin that a probe without the loading correction would give."""
    c2 = values.c2.at(level)

    def ratio(s):
        amplifier = values.gm1 * values.r1 / (1 + s * values.r1 * values.c1) / (1 + s * values.r2 * c2)
        source = values.ro / (1 + s * values.ro * LOAD)
        load = values.rin / (1 + s * values.rin * values.cin)
        return amplifier / (1 + s * values.ro * LOAD) + source / load
    return crossing([ratio])


def common_factors(values, level):
    """The common-mode return ratio of the adapter deck's loop copies."""
    c2 = values.c2.at(level)
    return [
        lambda s: values.gm1 * values.r1 / (1 + s * values.r1 * values.c1),
        lambda s: values.gm2 / (1 / values.rs + 1 / values.rin + s * (c2 + values.cin)),
    ]


def common_voltage_only(values, level):
    """Tv alone for the common-mode loop."""
    c2 = values.c2.at(level)

    def ratio(s):
        amplifier = values.gm1 * values.r1 / (1 + s * values.r1 * values.c1)
        source = 1 / (1 / values.rs + s * c2)
        load = 1 / (1 / values.rin + s * values.cin)
        return amplifier * values.gm2 * source + source / load
    return crossing([ratio])


# Open loop
@pytest.mark.parametrize("case", list(OPENLOOP))
def test_openloop_figures(runs, case):
    gain, pole = OPENLOOP[case]
    found = simulate("openloop", runs, f"openloop_{case}", standins.openloop(gain, pole))
    # Compute the gain at the deck's 1 Hz and the unity crossing of one pole
    gains = [20 * math.log10(gain.at(level) / math.hypot(1, 1 / pole.at(level))) for level in GRID]
    ugbs = [pole.at(level) * math.sqrt(gain.at(level) ** 2 - 1) for level in GRID]
    spread = (max(ugbs) - min(ugbs)) / 2 / np.mean(ugbs) * 100
    print(f"hand: gain {gains[0]:.3f} to {gains[-1]:.3f} dB, unity gain {ugbs[0] / 1e6:.4f} to "
          f"{ugbs[-1] / 1e6:.4f} MHz, least {min(ugbs) / 1e6:.4f} MHz, spread {spread:.3f}%")
    print(f"deck: gain_min_db {found['gain_min_db']}, ugb_min_mhz {found['ugb_min_mhz']}, "
          f"ugb_var_pct {found['ugb_var_pct']}")
    # Keep the least at opposite ends of the grid in the two cases, and the largest inside
    ends = {"gain_rising": (0, 11), "gain_falling": (11, 0)}[case]
    assert (gains.index(min(gains)), ugbs.index(min(ugbs))) == ends
    assert ugbs.index(max(ugbs)) not in (0, 11)
    assert found["gain_db"] == pytest.approx(gains, abs=0.01)
    assert found["ugb_hz"] == pytest.approx(ugbs, rel=0.005)
    assert found["gain_min_db"] == pytest.approx([min(gains)], abs=0.01)
    assert found["ugb_min_mhz"] == pytest.approx([min(ugbs) / 1e6], rel=0.005)
    assert found["ugb_var_pct"] == pytest.approx([spread], rel=0.005)


def test_openloop_servo_holds_output_at_mid_supply(runs):
    # The stand-in's gain holds only within 20 mV of its window's level
    gain, pole = OPENLOOP["gain_rising"]
    held = simulate("openloop", runs, "openloop_window_0v6", standins.openloop(gain, pole, level=0.6))
    moved = simulate("openloop", runs, "openloop_window_0v9", standins.openloop(gain, pole, level=0.9))
    drop = held["gain_min_db"][0] - moved["gain_min_db"][0]
    print(f"gain with the window at 0.6 V {held['gain_min_db'][0]:.3f} dB, at 0.9 V "
          f"{moved['gain_min_db'][0]:.3f} dB")
    assert held["gain_min_db"][0] == pytest.approx(20 * math.log10(gain.at(0.05)), abs=0.01)
    assert drop > 10


# Loop
@pytest.mark.parametrize("case", list(LOOP))
def test_loop_phase_margin(runs, case):
    values = LOOP[case]
    found = simulate("loop", runs, f"loop_{case}", standins.loop(values))
    exact = [crossing(loop_factors(values, level)) for level in LOOP_LEVELS]
    margins = [margin for _, margin in exact]
    print("hand: margins " + ", ".join(f"{margin:.2f}" for margin in margins) + " deg")
    print(f"deck: pm_min_deg {found['pm_min_deg']}")
    # Keep the least at opposite ends, and the loading correction worth more than the tolerance
    assert margins.index(min(margins)) == {"margin_falling": 4, "margin_rising": 0}[case]
    assert min(abs(first - second) for first, second in zip(margins, margins[1:])) > 2
    least = LOOP_LEVELS[margins.index(min(margins))]
    _, voltage_only = loop_voltage_only(values, least)
    print(f"Tv alone would give {voltage_only:.2f} deg")
    assert abs(voltage_only - min(margins)) > 5
    assert found["crossing_hz"] == pytest.approx([frequency for frequency, _ in exact], rel=0.005)
    assert found["pm_min_deg"] == pytest.approx([min(margins)], abs=0.5)


# Supply
@pytest.mark.parametrize("case", list(SUPPLY))
def test_supply_current_is_the_greatest(runs, case):
    current = SUPPLY[case]
    found = simulate("supply", runs, f"supply_{case}", standins.supply(current))
    # Add ibias, drawn from the same supply
    currents = [(current.at(level) + IBIAS) * 1e6 for level in GRID]
    print(f"hand: {currents[0]:.2f} to {currents[-1]:.2f} uA; deck: idd_max_ua {found['idd_max_ua']}")
    assert currents.index(max(currents)) == {"current_rising": 11, "current_falling": 0}[case]
    assert found["idd_max_ua"] == pytest.approx([max(currents)], abs=0.01)


# Start-up
def test_startup_error_in_input_order(runs):
    gain, offset = 99.0, 0.3
    found = simulate("startup", runs, "startup_offset", standins.startup(gain=gain, offset=offset))
    # Settle the unity-gain loop: out - in = (offset - in) / (1 + gain)
    errors = [(offset - level) / (1 + gain) * 1e3 for level in STARTUP_LEVELS]
    print("hand: errors " + ", ".join(f"{error:+.2f}" for error in errors) + " mV; "
          f"deck: startup_err_mv {found['startup_err_mv']}")
    assert any(error < 0 for error in errors)
    assert found["startup_err_mv"] == pytest.approx([abs(error) for error in errors], abs=0.05)


# Adapter
def settle_times(shift):
    """tau ln(step / band) of each jump, in the deck's order."""
    times = []
    for start, stop in JUMPS:
        step = shift.at(stop) - shift.at(start)
        times.append(shift.tau_ns.at(stop) * math.log(abs(step) / BAND))
    return times


def test_adapter_settling_and_common_mode_margin(runs):
    shift = Shift()
    found = simulate("adapter", runs, "adapter_settling", *standins.adapter(COMMON, shift))
    times = settle_times(shift)
    margins = [crossing(common_factors(COMMON, level))[1] for level in COMMON_LEVELS]
    print("hand: settling " + ", ".join(f"{time:.1f}" for time in times) + " ns, margins "
          + ", ".join(f"{margin:.2f}" for margin in margins) + " deg")
    print(f"deck: cm_settle_ns {found['cm_settle_ns']}, cm_pm_deg {found['cm_pm_deg']}")
    # Keep every value apart from its neighbours by more than the tolerance
    assert min(abs(first - second) for first, second in zip(times, times[1:])) > 10
    assert min(abs(first - second) for first, second in zip(margins, margins[1:])) > 2
    voltage_only = [common_voltage_only(COMMON, level)[1] for level in COMMON_LEVELS]
    assert min(abs(first - second) for first, second in zip(voltage_only, margins)) > 2
    # The 1 ns edge takes about half a nanosecond off each time
    assert found["cm_settle_ns"] == pytest.approx(times, abs=2)
    assert found["cm_pm_deg"] == pytest.approx(margins, abs=0.5)


# Slew
def slew_rates(values):
    """Rise and fall slopes in V/us from 0.3 V to 0.9 V of a clamped current into the load, own C and leak."""
    low, high = SLEW_POINTS
    capacitance = LOAD + values.own
    # Integrate C dv/dt = I - v / R across the span
    rise = values.leak * capacitance * math.log((values.rise * values.leak - low)
                                                / (values.rise * values.leak - high))
    fall = values.leak * capacitance * math.log((values.fall * values.leak + high)
                                                / (values.fall * values.leak + low))
    return (high - low) / rise / 1e6, (high - low) / fall / 1e6


@pytest.mark.parametrize("case", list(SLEW))
def test_slew_rates_of_each_edge(runs, case):
    values = SLEW[case]
    found = simulate("slew", runs, f"slew_{case}", standins.slew(values))
    rise, fall = slew_rates(values)
    capacitance = LOAD + values.own
    print(f"hand: rise {rise:.4f} V/us ({values.rise * 1e6:g} uA into {capacitance * 1e12:g} pF), fall "
          f"{fall:.4f} V/us ({values.fall * 1e6:g} uA); deck: sr_rise_vus {found['sr_rise_vus']}, "
          f"sr_fall_vus {found['sr_fall_vus']}")
    # Keep the transconductor saturated from 20% to 80%, and the leak below 0.1% of each slope
    low, high = SLEW_POINTS
    assert max(values.rise, values.fall) / values.gm < min(low - SLEW_LOW, SLEW_HIGH - high) / 10
    assert rise == pytest.approx(values.rise / capacitance / 1e6, rel=1e-3)
    assert fall == pytest.approx(values.fall / capacitance / 1e6, rel=1e-3)
    # Keep the faster edge on opposite sides in the two cases, by more than a factor of 2
    assert (rise > fall) == (case == "rise_faster")
    assert max(rise, fall) / min(rise, fall) > 2.2
    assert found["sr_rise_vus"] == pytest.approx([rise], rel=0.01)
    assert found["sr_fall_vus"] == pytest.approx([fall], rel=0.01)


# Offsets and ceilings just inside and outside 50 mV of a level, drifts
# just inside and outside 1 mV in 200 ns, and the deck's message
INSIDE = {
    "offset_48mv": Slew(rise=12e-6, fall=5e-6, offset=0.048),
    "offset_minus_48mv": Slew(rise=12e-6, fall=5e-6, offset=-0.048),
    "ceiling_1v052": Slew(rise=12e-6, fall=5e-6, ceiling=1.052),
    "drift_4mv_per_us": Slew(rise=12e-6, fall=5e-6, drift=4e3),
}
RISING = "before the rising edge, not within 50 mV of 0.1 V"
FALLING = "before the falling edge, not within 50 mV of 1.1 V"
MOVING = "still moves before the rising edge"
OUTSIDE = {
    "offset_100mv": (Slew(rise=12e-6, fall=5e-6, offset=0.1), RISING),
    "offset_52mv": (Slew(rise=12e-6, fall=5e-6, offset=0.052), RISING),
    "offset_minus_52mv": (Slew(rise=12e-6, fall=5e-6, offset=-0.052), RISING),
    "ceiling_1v048": (Slew(rise=12e-6, fall=5e-6, ceiling=1.048), FALLING),
    "ceiling_0v8": (Slew(rise=12e-6, fall=5e-6, ceiling=0.8), FALLING),
    "drift_6mv_per_us": (Slew(rise=12e-6, fall=5e-6, drift=6e3), MOVING),
    "drift_minus_6mv_per_us": (Slew(rise=12e-6, fall=5e-6, drift=-6e3), MOVING),
}


def settled(values):
    """The stand-in's output before each edge: min(input, ceiling) + offset + drift t."""
    start = min(SLEW_LOW, values.ceiling) + values.offset + values.drift * 1.99e-6
    top = min(SLEW_HIGH, values.ceiling) + values.offset + values.drift * 4.99e-6
    return start, top


def still(values):
    """Whether the stand-in's output moves by less than the deck's 1 mV over the 200 ns before an edge."""
    return abs(values.drift) * SLEW_STILL_SPAN < SLEW_STILL


@pytest.mark.parametrize("case", list(INSIDE))
def test_slew_inside_the_band_passes(runs, case):
    values = INSIDE[case]
    start, top = settled(values)
    assert abs(start - SLEW_LOW) < SLEW_BAND and abs(top - SLEW_HIGH) < SLEW_BAND and still(values)
    found = simulate("slew", runs, f"slew_{case}", standins.slew(values))
    rise, fall = slew_rates(values)
    print(f"hand: {start:.3f} V and {top:.3f} V before the edges, rise {rise:.4f}, fall {fall:.4f} V/us; "
          f"deck: start_v {found['start_v']}, top_v {found['top_v']}, sr_rise_vus {found['sr_rise_vus']}, "
          f"sr_fall_vus {found['sr_fall_vus']}")
    assert found["sr_rise_vus"] == pytest.approx([rise], rel=0.01)
    assert found["sr_fall_vus"] == pytest.approx([fall], rel=0.01)


@pytest.mark.parametrize("case", list(OUTSIDE))
def test_slew_outside_the_band_voids_the_run(runs, case):
    values, message = OUTSIDE[case]
    start, top = settled(values)
    print(f"hand: {start:.3f} V before the rising edge, {top:.3f} V before the falling edge, "
          f"{values.drift * SLEW_STILL_SPAN * 1e3:.2f} mV of movement in 200 ns")
    assert abs(start - SLEW_LOW) > SLEW_BAND or abs(top - SLEW_HIGH) > SLEW_BAND or not still(values)
    with pytest.raises(spice.SimulationError):
        simulate("slew", runs, f"slew_{case}", standins.slew(values))
    # Void it for the expected edge, not for a failed measure
    log = (runs / f"slew_{case}" / "bench.out").read_text()
    print("deck: " + " ".join(line for line in log.splitlines() if line.startswith("slew:")))
    assert message in log


# Pair drive
def drive_figures(values):
    """Each edge's slope current over the rest before that edge, and the off device's share, in percent."""
    keeps = [100 * slope / rest for slope, rest in zip(values.slopes, values.rests)]
    shares = [100 * off for off in values.offs]
    return keeps, shares


def echoed_net_currents(folder):
    """The net currents in uA that the deck echoes for the rising and the falling slope."""
    log = (folder / "bench.out").read_text()
    return [float(value) for value in
            re.findall(r"^drive: (?:rising|falling) slope, first-stage net current (\S+) uA", log, re.MULTILINE)]


def own_rows():
    """The drive rows of signoff/buffer.toml by name."""
    rows = tomllib.loads((ROOT / "signoff" / "buffer.toml").read_text())["spec"]
    return {row["name"]: row for row in rows if row["name"] in DRIVE_ROWS}


def row_holds(row, values):
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in values)


@pytest.mark.parametrize("case", list(DRIVE))
def test_drive_figures_of_each_edge(runs, case):
    values = DRIVE[case]
    found = simulate("drive", runs, f"drive_{case}", *standins.drive(values))
    keeps, shares = drive_figures(values)
    nets = [slope * (1 - 2 * off) * 1e6 for slope, off in zip(values.slopes, values.offs)]
    echoed = echoed_net_currents(runs / f"drive_{case}")
    print("hand: tail_keep_pct " + ", ".join(f"{keep:.3f}" for keep in keeps) + ", off_share_pct "
          + ", ".join(f"{share:.3f}" for share in shares) + f" (off side {values.off_side} rising), net "
          + ", ".join(f"{net:.3f}" for net in nets) + " uA")
    print(f"deck: tail_keep_pct {found['tail_keep_pct']}, off_share_pct {found['off_share_pct']}, net {echoed} uA")
    # Keep the lower edge on opposite sides in the two cases
    rising_lower = case == "off_a_rise_lower"
    assert (keeps[0] < keeps[1], shares[0] > shares[1]) == (rising_lower, rising_lower)
    # Keep the other edge's rest and the rest in place of the tail at that instant apart from the answer
    crossed = [100 * slope / rest for slope, rest in zip(values.slopes, reversed(values.rests))]
    at_rest = [share * keep / 100 for share, keep in zip(shares, keeps)]
    assert min(abs(first - second) for first, second in zip(crossed, keeps)) > 1
    assert min(abs(first - second) for first, second in zip(at_rest, shares)) > 0.1
    assert found["tail_keep_pct"] == pytest.approx(keeps, abs=0.01)
    assert found["off_share_pct"] == pytest.approx(shares, abs=0.01)
    assert echoed == pytest.approx(nets, rel=1e-3)


@pytest.mark.parametrize("case", list(DRIVE_LIMITS))
def test_drive_just_past_each_limit(runs, case):
    values, holds = DRIVE_LIMITS[case]
    rows = own_rows()
    assert set(rows) == set(DRIVE_ROWS)
    found = simulate("drive", runs, f"drive_{case}", *standins.drive(values))
    keeps, shares = drive_figures(values)
    hand = {"tail_keep_pct": keeps, "off_share_pct": shares}
    for name, figure in DRIVE_ROWS.items():
        row = rows[name]
        print(f"{name}: hand {figure} " + ", ".join(f"{value:.2f}" for value in hand[figure])
              + f", deck {found[figure]}, limit min {row.get('min')} max {row.get('max')}")
        assert found[figure] == pytest.approx(hand[figure], abs=0.01)
        assert row_holds(row, hand[figure]) == holds[name]
        assert row_holds(row, found[figure]) == holds[name]


DRIVE_SETTLED = Drive(rests=REST, slopes=(10.2e-6, 12.3e-6), offs=(0.12, 0.05))
DRIVE_VOID = {
    "offset_52mv": (replace(DRIVE_SETTLED, offset=0.052), RISING),
    "ceiling_1v048": (replace(DRIVE_SETTLED, ceiling=1.048), FALLING),
    "drift_6mv_per_us": (replace(DRIVE_SETTLED, drift=6e3), MOVING),
}


@pytest.mark.parametrize("case", list(DRIVE_VOID))
def test_drive_outside_the_band_voids_the_run(runs, case):
    values, message = DRIVE_VOID[case]
    start, top = settled(values)
    print(f"hand: {start:.3f} V before the rising edge, {top:.3f} V before the falling edge")
    assert abs(start - SLEW_LOW) > SLEW_BAND or abs(top - SLEW_HIGH) > SLEW_BAND or not still(values)
    with pytest.raises(spice.SimulationError):
        simulate("drive", runs, f"drive_{case}", *standins.drive(values))
    log = (runs / f"drive_{case}" / "bench.out").read_text()
    print("deck: " + " ".join(line for line in log.splitlines() if line.startswith("drive:")))
    assert message in log
    assert "tail_keep_pct" not in log


def test_drive_failed_crossing_voids_the_run(runs):
    # Move the falling edge past the end of the run, so its crossings fail
    with pytest.raises(spice.SimulationError):
        simulate("drive", runs, "drive_no_fall", *standins.drive(DRIVE_SETTLED), params={"fall_at": 9e-6})
    log = (runs / "drive_no_fall" / "bench.out").read_text()
    print("deck: " + " ".join(line for line in log.splitlines() if line.startswith("drive:")))
    assert "does not cross 0.3 V and 0.9 V on both edges" in log
    assert "tail_keep_pct" not in log


def test_drive_reversed_tail_probe_voids_the_run(runs):
    folder = runs / "drive_tail_reversed"
    folder.mkdir()
    deck = folder / "drive.sp"
    deck.write_text(swap((BENCHES / "drive.sp").read_text(), "Vtail", "tail", "pair_tail") + "\n")
    cells = standins.write(folder, "standin", *standins.drive(DRIVE_SETTLED))
    print("ngspice drive.sp with its tail probe reversed, on stand-in drive_tail_reversed")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [cells], folder / "run")
    log = (folder / "run" / "bench.out").read_text()
    print("deck: " + " ".join(line for line in log.splitlines() if line.startswith("drive:")))
    assert "tail current at rest is not positive" in log


# Pair drive of the drawn buffer against its device currents
DEVICE_DATA = "currents.txt"
DEVICE_COLUMNS = ("time", "v(out)", "@n.x1.xfold.xt.nsg13_lv_pmos[ids]", "@n.x1.xpair.xa.nsg13_lv_pmos[ids]",
                  "@n.x1.xpair.xb.nsg13_lv_pmos[ids]")
# Points of tail_keep_pct and of off_share_pct
KEEP_TOLERANCE = 3.0
SHARE_TOLERANCE = 0.8


def device_deck():
    """The top cell under the slew steps, with operating points at both levels and the device currents over the run."""
    saved = " ".join(DEVICE_COLUMNS[1:])
    return "\n".join([
        "Buffer tail and pair device currents during the slew steps",
        "Vdd vdd 0 {vdd}",
        "Ib vdd ibias 1u",
        "Vin inp 0 pwl(0 0.1 2u 0.1 2.001u 1.1 5u 1.1 5.001u 0.1)",
        "X1 inp out out ibias vdd 0 buffer",
        "Cl out 0 5p",
        "Ibh vdd ibias_high 1u",
        "Vhigh high 0 1.1",
        "X2 high out_high out_high ibias_high vdd 0 buffer",
        "Clh out_high 0 5p",
        ".control",
        "op",
        "let low_tail = @n.x1.xfold.xt.nsg13_lv_pmos[ids]",
        "let high_tail = @n.x2.xfold.xt.nsg13_lv_pmos[ids]",
        "print low_tail high_tail",
        f"save {saved}",
        "tran 0.5n 8u",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DEVICE_DATA} {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def read_currents(path):
    lines = Path(path).read_text().splitlines()
    names = tuple(lines[0].split())
    assert names == DEVICE_COLUMNS, f"{path}: header {names}"
    return np.array([[float(field) for field in line.split()] for line in lines[1:]]).T


def first_crossing(time, values, level, start, stop):
    """The first time within start to stop at which values pass level, by linear interpolation."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    for this, following in zip(inside, inside[1:]):
        if (values[this] - level) * (values[following] - level) <= 0 and values[this] != values[following]:
            share = (level - values[this]) / (values[following] - values[this])
            return time[this] + share * (time[following] - time[this])
    raise AssertionError(f"no crossing of {level} V between {start} and {stop} s")


def device_figures(time, out, tail, side_a, side_b):
    """tail_keep_pct and off_share_pct of each edge from the devices' channel currents."""
    keeps, shares = [], []
    edges = (((0.3, 0.9), 2e-6, 5e-6), ((0.9, 0.3), 5e-6, 8e-6))
    for rest_at, (levels, start, stop) in zip(DRIVE_RESTS_AT, edges):
        first, last = (first_crossing(time, out, level, start, stop) for level in levels)
        inside = (time >= first) & (time <= last)
        rest = np.interp(rest_at, time, tail)
        keeps.append(100 * tail[inside].min() / rest)
        shares.append(100 * (np.minimum(side_a, side_b) / tail)[inside].max())
    return keeps, shares


def test_drive_against_device_currents_at_tt(runs):
    folder = runs / "drive_devices_tt"
    print("ngspice drive.sp on the drawn buffer at tt")
    found = spice.run(BENCHES / "drive.sp", [CELL], folder / "deck", res="typ", cap="typ")
    deck = folder / "devices.sp"
    deck.write_text(device_deck())
    print("ngspice own deck of the top cell at tt: tail ids at 0.1 and 1.1 V, device currents over the steps")
    points = spice.run(deck, [CELL], folder / "devices", res="typ", cap="typ")
    keeps, shares = device_figures(*read_currents(folder / "devices" / DEVICE_DATA))
    print(f"devices: tail at rest {points['low_tail'][0] * 1e6:.4f} and {points['high_tail'][0] * 1e6:.4f} uA, "
          "tail_keep_pct " + ", ".join(f"{keep:.2f}" for keep in keeps) + ", off_share_pct "
          + ", ".join(f"{share:.2f}" for share in shares))
    print(f"deck: tail at rest {found['rise_rest'][0] * 1e6:.4f} and {found['fall_rest'][0] * 1e6:.4f} uA, "
          f"tail_keep_pct {found['tail_keep_pct']}, off_share_pct {found['off_share_pct']}")
    assert found["rise_rest"][0] == pytest.approx(points["low_tail"][0], rel=1e-3)
    assert found["fall_rest"][0] == pytest.approx(points["high_tail"][0], rel=0.01)
    # Keep the edges apart by more than twice the tolerance, so a swapped edge shows
    assert abs(keeps[0] - keeps[1]) > 2 * KEEP_TOLERANCE
    assert abs(shares[0] - shares[1]) > 2 * SHARE_TOLERANCE
    assert shares[1] / 2 > SHARE_TOLERANCE
    # The probes also carry the displacement currents of the tail's drain and of the pair's gates and
    # wells, which ids leaves out, so the slope figures agree only to about 2 points of keep and 0.5 of share
    assert found["tail_keep_pct"] == pytest.approx(keeps, abs=KEEP_TOLERANCE)
    assert found["off_share_pct"] == pytest.approx(shares, abs=SHARE_TOLERANCE)


# Offset
@pytest.mark.parametrize("case", list(OFFSET))
def test_offset_sign(runs, case):
    side, sign = OFFSET[case]
    gain = 1e6
    found = simulate("offset", runs, f"offset_{case}", standins.offset(Line(OFFSET_SHIFT, 0.0), side, gain))
    # Settle the follower: out = gain / (1 + gain) (in +- shift)
    hand = (gain / (1 + gain) * (OFFSET_LEVEL + sign * OFFSET_SHIFT) - OFFSET_LEVEL) * 1e3
    print(f"hand: {hand:+.4f} mV; deck: vos_mv {found['vos_mv']}")
    assert found["vos_mv"] == pytest.approx([hand], abs=0.05)
    assert found["vos_mv"][0] * sign > 0


def test_offset_follows_the_level_parameter(runs):
    gain, shift = 1e6, Line(0.002, 0.01)
    # Leave the bench's own level in the first run, set the others through params
    settings = {"bench": None, "0.2": {"vcm": 0.2}, "1": {"vcm": 1.0}}
    found, hands = [], []
    for name, params in settings.items():
        found += simulate("offset", runs, f"offset_level_{name}", standins.offset(shift, "inp", gain),
                          params=params)["vos_mv"]
        level = params["vcm"] if params else OFFSET_LEVEL
        hands.append((gain / (1 + gain) * (level + shift.at(level)) - level) * 1e3)
    print("hand: " + ", ".join(f"{hand:+.3f}" for hand in hands) + " mV; deck: vos_mv "
          + ", ".join(f"{value:+.4f}" for value in found))
    # Keep each level's offset apart from the others by more than the tolerance
    assert min(abs(first - second) for first in hands for second in hands if first != second) > 1
    assert found == pytest.approx(hands, abs=0.05)


# Settling
def ramp_error(tau):
    """Error of one pole at the end of the deck's 1 V, 1 ns input ramp."""
    return 1.0 * tau / SETTLE_RAMP * (1 - math.exp(-SETTLE_RAMP / tau))


def after_ramp(tau, time):
    """Error of one pole at a time after its input edge began, once the ramp is over."""
    return ramp_error(tau) * math.exp(-(time - SETTLE_RAMP) / tau)


def settle_time(tau):
    """Time in ns after the edge at which the output last leaves the band around its value at the end of the hold."""
    held = after_ramp(tau, SETTLE_HOLD)
    return (SETTLE_RAMP + tau * math.log(ramp_error(tau) / (SETTLE_BAND + held))) * 1e9


def late_movement(tau):
    """How far the output moves over the last 500 ns of a hold."""
    return after_ramp(tau, SETTLE_EARLY) - after_ramp(tau, SETTLE_HOLD)


def time_constants(values):
    capacitance = LOAD + values.own
    return capacitance / values.rise_gm, capacitance / values.fall_gm


@pytest.mark.parametrize("case", list(SETTLE))
def test_settling_takes_the_slower_edge(runs, case):
    values = SETTLE[case]
    found = simulate("settle", runs, f"settle_{case}", standins.settle(values))
    rise_tau, fall_tau = time_constants(values)
    rise, fall = settle_time(rise_tau), settle_time(fall_tau)
    print(f"hand: rise {rise:.2f} ns (tau {rise_tau * 1e9:.1f} ns), fall {fall:.2f} ns (tau {fall_tau * 1e9:.1f} ns); "
          f"deck: settle_rise_ns {found['settle_rise_ns']}, settle_fall_ns {found['settle_fall_ns']}, "
          f"t_settle_ns {found['t_settle_ns']}")
    # Keep the slower edge on opposite sides in the two cases, apart by more than the tolerance
    assert (rise > fall) == (case == "rise_slower")
    assert abs(rise - fall) > 50
    # Settle to 2^-11 in about 7.6 time constants, not 3.8 or 15
    assert rise == pytest.approx(rise_tau * 1e9 * math.log(2 ** 11), rel=0.01)
    assert found["settle_rise_ns"] == pytest.approx([rise], rel=0.005)
    assert found["settle_fall_ns"] == pytest.approx([fall], rel=0.005)
    assert found["t_settle_ns"] == pytest.approx([max(rise, fall)], rel=0.005)


def slow_time_constant(share):
    """The time constant whose output moves by share of a quarter band over the last 500 ns of a hold."""
    return brentq(lambda tau: late_movement(tau) - share * SETTLE_BAND / 4, 100e-9, 1e-6)


def slow_settle(share, edge):
    """A stand-in whose edge settles with slow_time_constant(share) and whose other edge takes 20 ns."""
    slow = (LOAD + 0.5e-12) / slow_time_constant(share)
    fast = (LOAD + 0.5e-12) / 20e-9
    return Settle(rise_gm=slow, fall_gm=fast) if edge == "rise" else Settle(rise_gm=fast, fall_gm=slow)


def test_settling_just_inside_the_hold_measures(runs):
    values = slow_settle(0.8, "rise")
    rise_tau, _ = time_constants(values)
    rise = settle_time(rise_tau)
    print(f"hand: tau {rise_tau * 1e9:.1f} ns, the output moves by {late_movement(rise_tau) * 1e6:.1f} uV "
          f"over the last 500 ns, rise {rise:.1f} ns")
    found = simulate("settle", runs, "settle_just_inside", standins.settle(values))
    print(f"deck: settle_rise_ns {found['settle_rise_ns']}, t_settle_ns {found['t_settle_ns']}")
    assert found["t_settle_ns"] == pytest.approx([rise], rel=0.005)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settling_still_moving_at_end_of_hold_voids_the_run(runs, edge):
    values = slow_settle(1.25, edge)
    tau = time_constants(values)[0 if edge == "rise" else 1]
    print(f"hand: {edge} tau {tau * 1e9:.1f} ns, the output moves by {late_movement(tau) * 1e6:.1f} uV "
          f"over the last 500 ns, against {SETTLE_BAND / 4 * 1e6:.1f} uV")
    with pytest.raises(spice.SimulationError):
        simulate("settle", runs, f"settle_moving_{edge}", standins.settle(values))
    log = (runs / f"settle_moving_{edge}" / "bench.out").read_text()
    message = {"rise": "before the falling edge", "fall": "of the run"}[edge]
    print("deck: " + " ".join(line for line in log.splitlines() if line.startswith("settle:")))
    assert message in log


# Common-mode rejection
@pytest.mark.parametrize("case", list(CMRR))
def test_cmrr_is_the_least(runs, case):
    differential, common = CMRR[case]
    found = simulate("cmrr", runs, f"cmrr_{case}", standins.cmrr(differential, common))
    # Drive inp alone for the differential gain, so it carries half the common-mode gain too
    rejections = [20 * math.log10(abs(differential.at(level) + common.at(level) / 2) / abs(common.at(level)))
                  for level in GRID]
    print(f"hand: rejection {rejections[0]:.3f} to {rejections[-1]:.3f} dB, least {min(rejections):.3f} dB; "
          f"deck: cmrr_min_db {found['cmrr_min_db']}")
    assert rejections.index(min(rejections)) == {"least_low": 0, "least_high": 11}[case]
    assert max(rejections) - min(rejections) > 6
    assert found["cmrr_min_db"] == pytest.approx([min(rejections)], abs=0.01)


# Supply rejection
def test_psrr_at_each_level(runs):
    # The coupling changes sign between 1.0 and 1.1 V, or between 0.6 and 1.0 V
    couplings = {"zero_near_top": Line(-0.0214, 0.02), "zero_below_top": Line(-0.019, 0.02)}
    for name, coupling in couplings.items():
        found = simulate("psrr", runs, f"psrr_{name}", standins.psrr(coupling))
        rejections = [-20 * math.log10(abs(coupling.at(level))) for level in PSRR_LEVELS]
        print(f"hand: {name} " + ", ".join(f"{value:.3f}" for value in rejections)
              + f" dB; deck: psrr_dc_db {found['psrr_dc_db']}")
        # Keep every level apart from the others, so that a swapped order shows
        assert min(abs(first - second) for first, second in zip(rejections, rejections[1:])) > 2
        assert found["psrr_dc_db"] == pytest.approx(rejections, abs=0.01)


# Swing
def crossing_output(values, low, high):
    """The output where the tracking error leaves the 1 mV band around mid-scale, between low and high."""
    middle = values.error(0.6)
    level = brentq(lambda level: abs(values.error(level) - middle) - SWING_BAND, low, high, xtol=1e-9)
    return level + values.error(level)


def swing_figures(values):
    """vol_mv and voh_headroom_mv of the stand-in, found from the band's crossings nearest mid-scale."""
    middle = values.error(0.6)
    below = [level / 1000 for level in range(0, 600)]
    above = [level / 1000 for level in range(601, 1201)]
    # Bracket the crossings nearest mid-scale from the first level outside the band on each side
    outside_below = [level for level in below if abs(values.error(level) - middle) > SWING_BAND]
    outside_above = [level for level in above if abs(values.error(level) - middle) > SWING_BAND]
    lowest = crossing_output(values, max(outside_below), 0.6) if outside_below else values.error(0.0)
    highest = crossing_output(values, 0.6, min(outside_above)) if outside_above else 1.2 + values.error(1.2)
    return lowest * 1e3, (1.2 - highest) * 1e3


@pytest.mark.parametrize("case", list(SWING))
def test_swing_ends_where_the_tracking_leaves_the_band(runs, case):
    values = SWING[case]
    found = simulate("swing", runs, f"swing_{case}", standins.swing(values))
    low, headroom = swing_figures(values)
    print(f"hand: vol {low:.3f} mV, headroom {headroom:.3f} mV; deck: vol_mv {found['vol_mv']}, "
          f"voh_headroom_mv {found['voh_headroom_mv']}")
    expected = {
        "smooth": (60, 60),
        "bump_low_inside": (60, 60),
        "bump_low_outside": (300, 60),
        "bump_high_outside": (60, 300),
        "flat": (0.5, -0.5),
    }[case]
    # Stop at the first departure from mid-scale, not the last, and only past 1 mV
    assert low == pytest.approx(expected[0], abs=25)
    assert headroom == pytest.approx(expected[1], abs=25)
    # Allow one 1 mV step near a bump's flat top, where the deck's interpolation is coarse
    tolerance = 1.0 if values.bump else 0.05
    assert found["vol_mv"] == pytest.approx([low], abs=tolerance)
    assert found["voh_headroom_mv"] == pytest.approx([headroom], abs=tolerance)


# Input current
@pytest.mark.parametrize("case", list(INBIAS))
def test_input_current_is_the_largest_magnitude(runs, case):
    current = INBIAS[case]
    found = simulate("inbias", runs, f"inbias_{case}", standins.inbias(current))
    currents = [current.at(level) * 1e9 for level in GRID]
    largest = max(currents, key=abs)
    print(f"hand: {currents[0]:.1f} to {currents[-1]:.1f} nA, largest magnitude {largest:.1f} nA; "
          f"deck: iin_max_na {found['iin_max_na']}")
    assert (currents.index(largest), largest < 0) == {"largest_negative_low": (0, True),
                                                       "largest_positive_high": (11, False)}[case]
    assert found["iin_max_na"] == pytest.approx([abs(largest)], abs=0.01)


# Noise
def rc_noise_uv(resistance, capacitance):
    """4kTR through the RC's pole, integrated from 1 kHz to 100 MHz, in uV rms."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * ROOM * resistance * pole * (math.atan(100e6 / pole) - math.atan(1e3 / pole))
    return math.sqrt(power) * 1e6


def test_noise_at_each_input(runs):
    resistance, capacitance, gain = 110e3, 1e-12, Line(1.0, 1.0)
    found = simulate("noise", runs, "noise_rc", standins.noise(resistance, capacitance, gain))
    hands = [abs(gain.at(level)) * rc_noise_uv(resistance, capacitance) for level in NOISE_LEVELS]
    print("hand: " + ", ".join(f"{value:.2f}" for value in hands) + f" uV; deck: out_rms_uv {found['out_rms_uv']}")
    # Keep the levels apart, so that a swapped order shows
    assert min(abs(first - second) for first, second in zip(hands, hands[1:])) > 20
    assert found["out_rms_uv"] == pytest.approx(hands, rel=0.01)


# Failed measures
def test_openloop_without_unity_crossing_fails(runs):
    # Put the pole far above the sweep's 1 GHz
    text = standins.openloop(Line(2000.0, 0.0), Line(1e12, 0.0))
    with pytest.raises(spice.SimulationError, match="ugb_hz"):
        simulate("openloop", runs, "openloop_no_crossing", text)


def test_loop_without_crossing_fails(runs):
    # Hold the loop gain below 1 at every frequency
    text = standins.loop(Loop(c2=Line(2e-12, 0.0), gm1=1e-8))
    with pytest.raises(spice.SimulationError, match="crossing_hz"):
        simulate("loop", runs, "loop_no_crossing", text)


def test_common_mode_loop_without_crossing_fails(runs):
    texts = standins.adapter(CommonLoop(c2=Line(0.4e-12, 0.0), gm2=1e-9))
    with pytest.raises(spice.SimulationError, match="crossing_hz"):
        simulate("adapter", runs, "adapter_no_crossing", *texts)


def test_jump_inside_the_band_fails(runs):
    # Flatten the shift above 0.6 V, so the second and third jumps stay inside 10 mV
    shift = Shift(linear=0.34, square=0.0, knee=0.6)
    assert abs(shift.at(1.1) - shift.at(0.6)) < BAND
    with pytest.raises(spice.SimulationError, match="last_out"):
        simulate("adapter", runs, "adapter_inside_band", *standins.adapter(COMMON, shift))


def test_common_mode_still_moving_at_end_of_hold_fails(runs):
    shift = Shift(drift=0.06)
    # Sum the slow tails left at the end of each hold
    left = []
    for index, end in enumerate(JUMP_TIMES_US):
        tail = 0.0
        for (start, stop), time in zip(JUMPS[:index + 1], JUMP_TIMES_US):
            tail += shift.drift * (stop - start) * math.exp(-(end + HOLD_US - time) / (shift.slow_ns / 1e3))
        left.append(tail)
    print("hand: common mode still " + ", ".join(f"{tail * 1e3:+.1f}" for tail in left)
          + " mV from its settled value at the end of each hold")
    assert min(abs(tail) for tail in left) > BAND
    with pytest.raises(spice.SimulationError):
        simulate("adapter", runs, "adapter_still_moving", *standins.adapter(COMMON, shift))


# Missing and garbled stand-ins
STANDINS = {
    "openloop": lambda: [standins.openloop(*OPENLOOP["gain_rising"])],
    "loop": lambda: [standins.loop(LOOP["margin_falling"])],
    "supply": lambda: [standins.supply(SUPPLY["current_rising"])],
    "adapter": lambda: standins.adapter(COMMON),
    "startup": lambda: [standins.startup()],
    "slew": lambda: [standins.slew(SLEW["rise_faster"])],
    "offset": lambda: [standins.offset()],
    "settle": lambda: [standins.settle(SETTLE["rise_slower"])],
    "cmrr": lambda: [standins.cmrr(*CMRR["least_low"])],
    "psrr": lambda: [standins.psrr(Line(0.01, 0.02))],
    "swing": lambda: [standins.swing(SWING["smooth"])],
    "inbias": lambda: [standins.inbias(INBIAS["largest_negative_low"])],
    "noise": lambda: [standins.noise(110e3, 1e-12, Line(1.0, 1.0))],
    "drive": lambda: standins.drive(DRIVE_SETTLED),
}
# The subcircuit that loses a port, where the deck does not instantiate the buffer
DROPPED_PORT = {"drive": "input_pair"}


@pytest.mark.parametrize("bench", list(STANDINS))
def test_missing_standin_fails(runs, bench):
    print(f"ngspice {bench}.sp on a stand-in file that does not exist")
    with pytest.raises(spice.SimulationError):
        spice.run(BENCHES / f"{bench}.sp", [runs / "missing" / "buffer.spice"], runs / f"missing_{bench}")


@pytest.mark.parametrize("bench", list(STANDINS))
@pytest.mark.parametrize("damage", ["truncated", "port_dropped"])
def test_garbled_standin_fails(runs, bench, damage):
    text = "\n".join(STANDINS[bench]())
    if damage == "truncated":
        # Cut the file inside its last subcircuit
        text = text[:len(text) - 40]
    else:
        name = DROPPED_PORT.get(bench, "buffer")
        ports = standins.PART_PORTS.get(name, standins.PORTS).split()
        header = f".subckt {name} {' '.join(ports)}"
        assert header in text
        text = text.replace(header, f".subckt {name} {' '.join(ports[:-1])}")
    with pytest.raises(spice.SimulationError):
        simulate(bench, runs, f"{bench}_{damage}", text)


# Wiring of the decks' copies of the top cell
@dataclass(frozen=True)
class Copies:
    """How a deck wires its copies of the top cell.

    Each copy's instances and nets carry its suffix, except the shared nets.
    renamed maps a top-cell net, or (part, port net) for one part's port, to
    the deck's net. Each probe is a voltage source from its first node to
    its second; zero ones must hold 0 V and nothing else.
    """
    suffixes: tuple
    renamed: dict
    shared: tuple
    probes: tuple
    zero: bool


COPY_DECKS = {
    "adapter": Copies(
        suffixes=("_a", "_b"),
        renamed={"inp": "in_c", "inn": "in_c", ("error_amplifier", "vip"): "ea_p",
                 ("error_amplifier", "vin"): "ea_n"},
        shared=("vdd", "0", "in_c"),
        probes=(("ea_p", "vip"), ("ea_n", "vin")),
        zero=False,
    ),
    "drive": Copies(
        suffixes=("",),
        renamed={"inn": "out", ("input_pair", "tail"): "pair_tail", ("input_pair", "fold_out"): "pair_out",
                 ("input_pair", "fold_diode"): "pair_diode"},
        shared=("vdd", "0"),
        probes=(("tail", "pair_tail"), ("pair_out", "fold_out"), ("pair_diode", "fold_diode")),
        zero=True,
    ),
}


def elements(text, suffixes):
    """Each copy's instances by suffix as (instance, nets, part) in deck order, and every voltage source's fields.

    Instances of the cell itself belong to no copy.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    copies, sources = {}, []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0].upper() == "V" and len(fields) > 2:
            sources.append(fields[1:])
        # Leave out the cell itself
        if fields[0][0].upper() != "X" or fields[-1] == buffer.NAME:
            continue
        for suffix in suffixes:
            if fields[0].lower().endswith(suffix.lower()):
                instance = fields[0][:len(fields[0]) - len(suffix)]
                copies.setdefault(suffix, []).append((instance, fields[1:-1], fields[-1]))
                break
    return copies, sources


def expected_copy(top, suffix, copies):
    """The top cell's instances as the deck must wire them in one copy."""
    lines = []
    for instance, nets, part in top:
        mapped = []
        for net in nets.split():
            deck_net = copies.renamed.get((part, net), copies.renamed.get(net, "0" if net == "vss" else net))
            mapped.append(deck_net if deck_net in copies.shared else deck_net + suffix)
        lines.append((instance, mapped, part))
    return lines


def wiring_differences(text, top, copies):
    """Where the deck's copies leave the top cell's wiring."""
    found_copies, sources = elements(text, copies.suffixes)
    differences = []
    for suffix in copies.suffixes:
        found = found_copies.get(suffix, [])
        expected = expected_copy(top, suffix, copies)
        if [line[0] for line in found] != [line[0] for line in expected]:
            differences.append(f"copy '{suffix}': instances {[line[0] for line in found]}, "
                               f"top cell {[line[0] for line in expected]}")
            continue
        for (instance, nets, part), (_, want_nets, want_part) in zip(found, expected):
            if (nets, part) != (want_nets, want_part):
                differences.append(f"{instance}{suffix}: deck {' '.join(nets)} {part}, "
                                   f"top cell {' '.join(want_nets)} {want_part}")
        # Each probe runs from its first node to its second
        for plus, minus in copies.probes:
            nodes = [plus + suffix, minus + suffix]
            matching = [fields[2:] for fields in sources if fields[:2] == nodes]
            if not matching:
                differences.append(f"copy '{suffix}': no probe from {nodes[0]} to {nodes[1]}")
            elif copies.zero and [value.lower() for value in matching[0]] not in (["0"], ["dc", "0"]):
                differences.append(f"copy '{suffix}': probe from {nodes[0]} to {nodes[1]} holds "
                                   f"{' '.join(matching[0])}, not 0 V")
    return differences


@pytest.mark.parametrize("deck", list(COPY_DECKS))
def test_copies_follow_the_top_cell(deck):
    print(f"comparing the copies of {deck}.sp with the top cell {buffer.NAME}")
    differences = wiring_differences((BENCHES / f"{deck}.sp").read_text(), buffer.TOP, COPY_DECKS[deck])
    assert differences == []


def swap(text, line_start, first, second):
    lines = []
    for line in text.splitlines():
        if line.startswith(line_start):
            fields = line.split()
            fields = [second if field == first else first if field == second else field for field in fields]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines)


WIRING_CHANGES = {
    "top_output_swapped": "adapter",
    "deck_pair_swapped": "adapter",
    "deck_line_dropped": "adapter",
    "deck_probe_moved": "adapter",
    "drive_drains_crossed": "drive",
    "drive_tail_probe_reversed": "drive",
    "drive_probe_holds_a_volt": "drive",
}


@pytest.mark.parametrize("change", list(WIRING_CHANGES))
def test_wiring_change_is_found(change):
    deck = WIRING_CHANGES[change]
    text = (BENCHES / f"{deck}.sp").read_text()
    top = buffer.TOP
    if change == "top_output_swapped":
        top = tuple((instance, "gn gp out vbp ibias vdd vss" if part == "class_ab_output" else nets, part)
                    for instance, nets, part in top)
    elif change == "deck_pair_swapped":
        text = swap(text, "Xpair_b", "vip_b", "vin_b")
    elif change == "deck_line_dropped":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("Xcompensation_a"))
    elif change == "deck_probe_moved":
        text = swap(text, "Vna", "vin_a", "vip_a")
    elif change == "drive_drains_crossed":
        text = swap(text, "Xpair", "pair_out", "pair_diode")
    elif change == "drive_tail_probe_reversed":
        text = swap(text, "Vtail", "tail", "pair_tail")
    else:
        text = text.replace("Vdrain_out pair_out fold_out 0", "Vdrain_out pair_out fold_out 1")
    assert text != (BENCHES / f"{deck}.sp").read_text() or top != buffer.TOP
    differences = wiring_differences(text, top, COPY_DECKS[deck])
    print(f"{change} in {deck}.sp: " + "; ".join(differences))
    assert differences
