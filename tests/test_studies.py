"""Buffer studies"""

import math
import re
from pathlib import Path

import pytest

from shared import run_folder
from wrasse import spice
from wrasse.netlist import buffer
from wrasse.study import branches, feedforward

from cases import study_standins as standins

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "buffer.spice"
CASES = ROOT / "tests" / "cases"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The small-step deck's 10 mV step and its band of 2^-11 of the step
STEP = 0.01
BAND = STEP / 2 ** 11
TAU = 100e-9
# spice.run's default supply
VDD = 1.2


@pytest.fixture(scope="module")
def runs():
    """This session's own run folder under build/."""
    return run_folder("study_tests")


def parts(text):
    """Each subcircuit of a netlist by name as (ports, element lines as fields)."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        else:
            found[current][1].append(fields)
    return found


def plates(text, part="adapter"):
    """Width and length in um of each cap_cmim of one subcircuit, by instance."""
    sizes = {}
    for fields in parts(text)[part][1]:
        if "cap_cmim" in fields:
            width, length = (float(re.fullmatch(r"[wl]=([\d.]+)u", field).group(1)) for field in fields[-2:])
            sizes[fields[0]] = (width, length)
    return sizes


# Feedforward variants
def test_shorted_variant_shorts_the_adapter_bars():
    netlist = parts(CELL.read_text())
    adapter = parts(feedforward.variant(None))["adapter"][1]
    print("adapter of the shorted variant: " + "; ".join(" ".join(fields) for fields in adapter[:4]))
    names = [fields[0] for fields in adapter]
    assert "XFP" not in names and "XFN" not in names
    bars = {fields[0]: fields for fields in netlist["adapter"][1] if fields[0] in ("XBP", "XBN")}
    for name, fields in bars.items():
        assert ["R" + name[1:]] + fields[1:3] + ["1m"] in adapter
    # Keep every other adapter line
    kept = [fields for fields in netlist["adapter"][1] if fields[0] not in ("XBP", "XBN", "XFP", "XFN")]
    assert [fields for fields in adapter if fields[0][0] == "X"] == kept


def test_shorted_variant_leaves_the_other_parts():
    netlist = parts(CELL.read_text())
    shorted = parts(feedforward.variant(None))
    changed = [name for name in netlist if name != "adapter" and netlist[name] != shorted[name]]
    print(f"parts changed besides the adapter: {changed}")
    assert changed == []


@pytest.mark.parametrize("capacitance", feedforward.VALUES + (feedforward.chosen_pf(),))
def test_variant_plates_hold_the_capacitance(capacitance):
    text = feedforward.variant(capacitance)
    sizes = plates(text)
    print(f"{capacitance:.4g} pF: " + ", ".join(f"{name} {width} x {length} um"
                                                for name, (width, length) in sizes.items()))
    # Change the feedforward plates and leave the up path's kick plates as drawn
    kicks = {name: size for name, size in plates(CELL.read_text()).items() if name not in ("XFP", "XFN")}
    assert set(sizes) == {"XFP", "XFN"} | set(kicks)
    assert {name: sizes[name] for name in kicks} == kicks
    for width, length in (sizes["XFP"], sizes["XFN"]):
        assert width == length
        assert width * length * feedforward.DENSITY * 1e12 == pytest.approx(capacitance, rel=0.005)
    # Keep the shift bars
    assert sum(fields[0] in ("XBP", "XBN") and "rppd" in fields
               for fields in parts(text)["adapter"][1]) == 2


def test_chosen_variant_reproduces_the_committed_plate():
    chosen = plates(feedforward.variant(feedforward.chosen_pf()))
    committed = plates(CELL.read_text())
    print(f"chosen {feedforward.chosen_pf():.4f} pF: {chosen}, committed {committed}")
    assert set(chosen) == set(committed) == {"XFP", "XFN", "XKUP", "XKUN"}
    # The variant writes two decimals, 14.20u for 14.2u
    for name in committed:
        assert chosen[name] == pytest.approx(committed[name], abs=1e-9)
    netlist = parts(CELL.read_text())
    variant = parts(feedforward.variant(feedforward.chosen_pf()))
    assert {name: lines for name, lines in variant.items() if name != "adapter"} == \
        {name: lines for name, lines in netlist.items() if name != "adapter"}


def test_density_matches_one_plate(runs):
    print("ngspice .ac of one 20 x 20 um cap_cmim at tt, cap_typ")
    found = spice.run(CASES / "cmim_plate.sp", [], runs / "cmim_plate", cap="typ")
    expected = 400 * feedforward.DENSITY * 1e15
    print(f"plate {found['plate_ff'][0]:.2f} fF, 400 um2 x DENSITY {expected:.2f} fF")
    assert found["plate_ff"] == [pytest.approx(expected, rel=0.01)]


# Small-step deck on stand-ins
def settle(runs, name, text):
    path = standins.write(runs, name, text)
    print(f"ngspice {feedforward.DECK.relative_to(ROOT)} on stand-in {name}")
    return spice.run(feedforward.DECK, [path], runs / name)


def test_small_step_settles_in_tau_ln_2048(runs):
    hand = [tau * math.log(STEP / BAND) * 1e9 for tau in (TAU, 2 * TAU)]
    found = [settle(runs, f"follower_{index}", standins.follower(tau))["step_settle_ns"]
             for index, tau in enumerate((TAU, 2 * TAU))]
    print(f"hand: {hand[0]:.1f} and {hand[1]:.1f} ns; deck: {found[0]} and {found[1]} ns")
    # The 1 ns edge takes half a nanosecond off each time
    assert found == [[pytest.approx(time, rel=0.02)] for time in hand]
    assert found[1][0] / found[0][0] == pytest.approx(2, rel=0.02)


def test_output_that_never_steps_voids_the_run(runs):
    with pytest.raises(spice.SimulationError, match="last_out|step_settle_ns"):
        settle(runs, "stuck", standins.stuck())


# Branch currents
def fed_from_vdd(text):
    """Each MOS device whose drain or source is the top cell's vdd, as (part instance, device, model)."""
    netlist = parts(text)
    found = []
    for fields in netlist[buffer.NAME][1]:
        part = fields[-1]
        nets = dict(zip(netlist[part][0], fields[1:-1]))
        for device in netlist[part][1]:
            nodes = [field for field in device[1:] if "=" not in field]
            if nodes[-1] not in MOS:
                continue
            # Follow a port to its top-cell net, and leave inner nodes inside
            drain, source = (nets.get(node, f"{fields[0]}.{node}") for node in (nodes[0], nodes[2]))
            if "vdd" in (drain, source):
                found.append((fields[0], device[0], nodes[-1]))
    return found


def test_supplied_lists_every_device_fed_from_vdd():
    own = fed_from_vdd(CELL.read_text())
    listed = branches.supplied()
    print(f"branches.supplied(): {len(listed)} devices, own parse of cells/buffer.spice: {len(own)}")
    assert len(set(listed)) == len(listed)
    assert sorted(listed) == sorted(own)


def test_supplied_follows_a_moved_supply():
    # Take vdd off the output source, so it must drop out of the parse
    text = CELL.read_text().replace("XOP out gp vdd vdd", "XOP out gp vss vdd")
    print("own parse with XOP's source moved to vss")
    assert len(fed_from_vdd(text)) == len(fed_from_vdd(CELL.read_text())) - 1


@pytest.fixture(scope="module")
def ff_hot(runs):
    """The branches deck at ff_hot on cells/buffer.spice, printing v(x1.vref) as well."""
    process, temp = branches.CORNERS["ff_hot"]
    text = branches.deck(branches.supplied())
    bench = runs / "branches.sp"
    bench.write_text(text.replace(".endc", "let vref_volts = v(x1.vref)\nprint vref_volts\n.endc"))
    print(f"ngspice branches deck at ff_hot ({process}, {temp} C), bcs resistors and capacitors")
    return text, spice.run(bench, [CELL], runs / "branches", process=process, temp=temp,
                           res="bcs", cap="bcs")


def test_deck_prints_every_branch(ff_hot):
    text, found = ff_hot
    devices = branches.supplied()
    names = [f"branch_{number}" for number in range(len(devices))]
    print(f"deck printed {', '.join(sorted(found))}")
    assert sorted(found) == sorted(names + ["supply_ua", "input_ua", "vref_volts"])
    assert all(len(values) == 1 for values in found.values())
    # Each branch_N probes the Nth device
    probes = re.findall(r"let (branch_\d+) = abs\(@n\.x1\.(\w+)\.(\w+)\.n(\w+)\[ids\]\)", text)
    assert probes == [(name, instance.lower(), device.lower(), model)
                      for name, (instance, device, model) in zip(names, devices)]


def test_branches_and_divider_add_up_to_supply(runs, ff_hot):
    """The real netlist at ff_hot, not a stand-in.

    The supply current is the listed devices, ibias and the Vref divider's
    current. The divider's current comes from v(x1.vref) and its two bars,
    each run alone at its terminal voltages in an own small deck.
    """
    _, found = ff_hot
    process, temp = branches.CORNERS["ff_hot"]
    vref = runs / "vref.spice"
    vref.write_text(f".param vref={found['vref_volts'][0]:.9g}\n")
    print(f"ngspice tests/cases/vref_bars.sp at v(x1.vref) = {found['vref_volts'][0]:.6f} V")
    bars = spice.run(CASES / "vref_bars.sp", [CELL, vref], runs / "vref_bars", process=process,
                     temp=temp, res="bcs", cap="bcs")
    divider = (VDD - found["vref_volts"][0]) / (bars["upper_kohm"][0] * 1e3) * 1e6
    named = sum(found[f"branch_{number}"][0] for number in range(len(branches.supplied())))
    total = named + branches.IBIAS * 1e6 + divider
    print(f"bars {bars['upper_kohm'][0]:.1f} and {bars['lower_kohm'][0]:.1f} kOhm, divider "
          f"{divider:.3f} uA; devices {named:.3f} + ibias {branches.IBIAS * 1e6:.0f} + divider = "
          f"{total:.3f} uA against supply_ua {found['supply_ua'][0]:.3f}")
    # The two bars carry one current, so nothing else loads vref
    assert bars["lower_ua"][0] == pytest.approx(bars["upper_ua"][0], rel=0.01)
    assert found["vref_volts"][0] / (bars["lower_kohm"][0] * 1e3) * 1e6 == pytest.approx(divider, rel=0.01)
    assert total == pytest.approx(found["supply_ua"][0], rel=0.01)


def test_missing_device_voids_the_deck(runs):
    bench = runs / "branches_missing.sp"
    bench.write_text(branches.deck([("Xbias", "XNONE", "sg13_lv_pmos")]))
    print("ngspice branches deck probing a device that does not exist")
    process, temp = branches.CORNERS["ff_hot"]
    with pytest.raises(spice.SimulationError, match="xnone"):
        spice.run(bench, [CELL], runs / "branches_missing", process=process, temp=temp,
                  res="bcs", cap="bcs")
