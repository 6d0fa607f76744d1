"""Offset budget study"""

import math
from pathlib import Path

import pytest

from shared import run_folder
from wrasse import spice
from wrasse.netlist import buffer, schematic
from wrasse.study import offset

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "buffer.spice"
BENCH = ROOT / "benches" / "buffer" / "offset.sp"
# The kit models that the buffer's netlist uses
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
GROUPS = list(offset.GROUPS) + ["rest", "all"]


@pytest.fixture(scope="module")
def runs():
    """This session's own run folder under build/."""
    return run_folder("offset_study_tests")


def kit_lines(text):
    """Each kit device line of the parts as (part instance, device) -> fields, read apart from the study."""
    instance_of = {part: instance for instance, _, part in buffer.TOP}
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = instance_of.get(fields[1])
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0].upper().startswith("X"):
            # Take the model as the last field before the parameters
            model = [field for field in fields[1:] if "=" not in field][-1]
            found[(current, fields[0])] = (model, fields)
    return found


# Devices and groups
def test_netlist_devices_are_the_study_devices():
    lines = kit_lines(schematic(buffer.NAME))
    models = {model for model, _ in lines.values()}
    print(f"{len(lines)} kit devices in the netlist, models {sorted(models)}; study lists {len(offset.devices())}")
    assert models == MODELS
    assert len(offset.devices()) == len(set(offset.devices()))
    assert set(offset.devices()) == set(lines)
    assert offset.group_devices("all") == set(lines)


def test_groups_cover_every_device_once():
    everything = offset.group_devices("all")
    counted = {}
    for group in list(offset.GROUPS) + ["rest"]:
        members = offset.group_devices(group)
        print(f"{group}: {len(members)} devices")
        assert members
        for member in members:
            counted[member] = counted.get(member, 0) + 1
    assert set(counted) == everything
    assert [member for member, count in counted.items() if count != 1] == []


def test_unknown_group_fails():
    with pytest.raises(offset.StudyError, match="nogroup"):
        offset.group_devices("nogroup")


# Restricted netlists
@pytest.mark.parametrize("group", GROUPS)
def test_mismatch_off_outside_the_group(group):
    text = schematic(buffer.NAME)
    keep = offset.group_devices(group)
    changed = offset.restricted(text, keep)
    before, after = kit_lines(text), kit_lines(changed)
    switched = {member for member, (_, fields) in after.items() if "mm_ok=0" in fields}
    print(f"{group}: {len(keep)} devices keep mismatch, {len(switched)} have mm_ok=0")
    assert set(after) == set(before)
    assert switched == set(before) - keep
    # Change nothing but the one parameter at each switched line's end
    for member, (_, fields) in after.items():
        assert fields == before[member][1] + (["mm_ok=0"] if member in switched else []), member
    assert [line.removesuffix(" mm_ok=0") for line in changed.splitlines()] == text.splitlines()
    assert changed.count("mm_ok") == len(switched)


@pytest.mark.parametrize("keep", [{("Xfold", "XZZ")}, {("Xamplifier", "XA")}],
                         ids=["unknown_device", "device_of_another_part"])
def test_group_device_outside_the_netlist_fails(keep):
    with pytest.raises(offset.StudyError, match="not in the netlist"):
        offset.restricted(schematic(buffer.NAME), keep | offset.group_devices("pair"))


@pytest.mark.parametrize("damage", ["empty", "part_dropped", "part_renamed"])
def test_garbled_netlist_fails(damage):
    text = schematic(buffer.NAME)
    if damage == "empty":
        text = ""
    elif damage == "part_dropped":
        start = text.index(".subckt input_pair")
        end = text.index(".ends input_pair") + len(".ends input_pair")
        text = text[:start] + text[end:]
    else:
        text = text.replace(".subckt input_pair", ".subckt pair")
    with pytest.raises(offset.StudyError, match="not in the netlist"):
        offset.restricted(text, offset.group_devices("pair"))


# Statistics
def test_statistics_of_positive_mean():
    # Deviations -1.5, -0.5 and 2 from a mean of 2
    mean, sigma, worst = offset.statistics([0.5, 1.5, 4.0])
    expected_sigma = math.sqrt((1.5 ** 2 + 0.5 ** 2 + 2 ** 2) / 2)
    print(f"mean {mean}, sigma {sigma}, worst {worst}")
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(expected_sigma)
    assert worst == pytest.approx(2.0 + 3 * expected_sigma)


def test_statistics_of_negative_mean():
    mean, sigma, worst = offset.statistics([-0.5, -1.5, -4.0])
    expected_sigma = math.sqrt((1.5 ** 2 + 0.5 ** 2 + 2 ** 2) / 2)
    print(f"mean {mean}, sigma {sigma}, worst {worst}")
    assert mean == pytest.approx(-2.0)
    assert sigma == pytest.approx(expected_sigma)
    assert worst == pytest.approx(abs(-2.0 - 3 * expected_sigma))


@pytest.mark.parametrize("values", [[], [1.5]], ids=["none", "one"])
def test_statistics_of_fewer_than_two_fails(values):
    with pytest.raises(offset.StudyError):
        offset.statistics(values)


# Mismatch samples in ngspice
def vos(folder, name, cell=CELL, **settings):
    print(f"ngspice offset.sp on {cell.name} as {name}: {settings}")
    found = spice.run(BENCH, [cell], folder / name, process="tt", res="typ", cap="typ", **settings)
    assert len(found["vos_mv"]) == 1
    return found["vos_mv"][0]


def test_seed_draws_mismatch(runs):
    first = vos(runs, "seed_1", seed=1)
    again = vos(runs, "seed_1_again", seed=1)
    second = vos(runs, "seed_2", seed=2)
    print(f"vos_mv seed 1 {first}, again {again}, seed 2 {second}")
    assert first == again
    assert abs(first - second) > 0.1


def test_level_parameter_reaches_the_deck(runs):
    low = vos(runs, "seed_1_vcm_0.2", seed=1, params={"vcm": 0.2})
    high = vos(runs, "seed_1_vcm_1", seed=1, params={"vcm": 1.0})
    print(f"vos_mv seed 1 at 0.2 V {low}, at 1.0 V {high}")
    assert abs(low - high) > 0.1


def test_mismatch_off_everywhere_holds_every_seed_at_the_nominal(runs):
    cell = runs / "buffer_without_mismatch.spice"
    cell.write_text(offset.restricted(schematic(buffer.NAME), set()))
    nominal = vos(runs, "nominal")
    first = vos(runs, "off_seed_1", cell, seed=1)
    second = vos(runs, "off_seed_2", cell, seed=2)
    drawn = vos(runs, "seed_2_all", seed=2)
    print(f"vos_mv nominal {nominal}, mm_ok=0 everywhere with seed 1 {first}, seed 2 {second}; "
          f"seed 2 with mismatch on {drawn}")
    assert first == second
    # The kit's rppd mismatch model keeps sw_mman=1 with nsmm = gauss(1, 1, 0) = 1 under mm_ok=0, one
    # sigma off the nominal model, which moved this buffer's offset by about 10 uV
    assert first == pytest.approx(nominal, abs=0.05)
    assert abs(drawn - first) > 0.1


def test_measure_runs_each_seed_at_each_level(runs):
    print("offset.measure of the pair with 2 samples")
    found = offset.measure("pair", runs / "measure", samples=2)
    print(f"vos_mv {found}")
    assert list(found) == list(offset.LEVELS)
    assert all(len(values) == 2 for values in found.values())
    # Match two samples drawn apart from measure, one of each seed and level
    cell = runs / "buffer_pair.spice"
    cell.write_text(offset.restricted(schematic(buffer.NAME), offset.group_devices("pair")))
    low, high = offset.LEVELS
    assert found[low][0] == vos(runs, "pair_seed_1", cell, seed=1, params={"vcm": low})
    assert found[high][1] == vos(runs, "pair_seed_2", cell, seed=2, params={"vcm": high})
    assert abs(found[high][0] - found[high][1]) > 0.1


def test_run_keeps_ngspice_to_one_thread(runs):
    # ngspice takes two threads whatever OMP_NUM_THREADS says, unless num_threads is set
    folder = runs / "one_thread"
    spice.run(BENCH, [CELL], folder, res="typ", cap="typ", params={"vcm": 0.2})
    lines = [line.strip() for line in (folder / ".spiceinit").read_text().splitlines()]
    print(f"{folder / '.spiceinit'} ends with {lines[-1]!r}")
    assert "set num_threads=1" in lines

