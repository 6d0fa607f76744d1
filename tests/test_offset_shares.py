"""Offset shares study"""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shared import run_folder
from wrasse.netlist import buffer
from wrasse.pdk import Kit
from wrasse.sizing import corners
from wrasse.study import offset, shares

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "buffer.spice"
LEVEL = 1.0


@pytest.fixture(scope="module")
def runs():
    """This session's own run folder under build/."""
    return run_folder("offset_shares_tests")


@pytest.fixture(scope="module")
def patched():
    with shares.patched_kit() as kit:
        yield kit


@pytest.fixture(scope="module")
def text():
    return CELL.read_text()


@pytest.fixture(scope="module")
def devices(text):
    return shares.kit_devices(text)


def corner(name):
    return {entry.name: entry for entry in corners.read()}[name]


def spread(share, half=1.0):
    """Two samples whose variance is share times that of [-half, half]."""
    return [-half * math.sqrt(share), half * math.sqrt(share)]


# Devices and groups
def test_every_device_is_in_exactly_one_group(devices):
    members = shares.assign(devices)
    counted = sum(len(chosen) for chosen in members.values())
    print(f"{len(devices)} kit devices, {counted} group places: "
          + ", ".join(f"{group} {len(chosen)}" for group, chosen in members.items()))
    assert set(devices) == set(offset.devices())
    assert counted == len(devices)
    assert set().union(*members.values()) == set(devices)


def test_device_in_no_group_fails(devices):
    table = dict(shares.GROUPS, **{"input pair": {"Xpair": ("XA",)}})
    with pytest.raises(shares.SharesError, match=r"Xpair\.XB is in no group") as caught:
        shares.assign(devices, table)
    print(caught.value)


def test_device_in_two_groups_fails(devices):
    table = dict(shares.GROUPS, **{"cascode load": {"Xfold": ("XLD", "XLO", "XKD", "XKO"), "Xpair": ("XA",)}})
    with pytest.raises(shares.SharesError, match=r"Xpair\.XA is in 2 groups: input pair, cascode load") as caught:
        shares.assign(devices, table)
    print(caught.value)


def test_device_added_to_the_netlist_fails(text):
    # A source resistor of the load, which the table does not list yet
    grown = text.replace(".ends folded_cascode",
                         "XRLD load_source vdd vss rppd w=2u l=100u\n.ends folded_cascode")
    with pytest.raises(shares.SharesError, match=r"Xfold\.XRLD is in no group") as caught:
        shares.assign(shares.kit_devices(grown))
    print(caught.value)


def test_device_in_the_top_cell_fails(text):
    grown = text.replace(f".ends {shares.TOP}", f"XCX out vss cap_cmim w=5u l=5u\n.ends {shares.TOP}")
    with pytest.raises(shares.SharesError, match=r"buffer\.XCX is in no group") as caught:
        shares.assign(shares.kit_devices(grown))
    print(caught.value)


def test_group_naming_a_missing_device_fails(devices):
    table = dict(shares.GROUPS, **{"input pair": {"Xpair": ("XA", "XB", "XC")}})
    with pytest.raises(shares.SharesError, match=r"Xpair\.XC, which is not in the netlist"):
        shares.assign(devices, table)


def test_device_of_unknown_model_fails(text):
    changed = text.replace("XRL vref vss vss rppd", "XRL vref vss vss rhigh")
    with pytest.raises(shares.SharesError, match=r"Xvref\.XRL uses model rhigh"):
        shares.kit_devices(changed)


def test_netlist_without_top_cell_fails(text):
    with pytest.raises(shares.SharesError, match="no top cell"):
        shares.kit_devices(text.replace(f".subckt {shares.TOP} ", ".subckt top "))


@pytest.mark.parametrize("group", ["input pair", "output stage"])
def test_mismatch_stays_on_the_group_alone(text, devices, group):
    members = shares.assign(devices)
    changed = shares.netlist(text, members[group], devices)
    print(f"{group}: {len(members[group])} devices keep mismatch, {len(shares.switched(changed))} have mm_ok=0")
    assert shares.switched(changed) == set(devices) - members[group]


# Kit models with a steady draw
def test_every_kit_draw_of_mm_ok_is_rewritten():
    kit = Kit()
    counts = {}
    for relative in shares.loaded_files(kit.models):
        changed, counts[relative] = shares.steady((kit.models / relative).read_text(), relative)
        assert "(mm_ok != 1 ? 0 : 1))" not in changed
    print(f"draws rewritten: { {name: count for name, count in counts.items() if count} }")
    assert counts["sg13g2_moslv_mod_mismatch.lib"] > 0
    assert counts["resistors_mod_mismatch.lib"] > 0
    assert counts["capacitors_mod_mismatch.lib"] > 0


def test_draw_with_nested_sigma_is_rewritten():
    line = "+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    changed, count = shares.steady(line, "case")
    print(changed)
    assert count == 1
    assert changed == ("+ delvto='((0) + (mm_ok != 1 ? 0 : 1) * "
                       "(agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1) - (0)))'")


@pytest.mark.parametrize("line", [
    "+ delvto='agauss(0, sigma, mm_ok)'",
    "+ delvto='aunif(0, sigma, (mm_ok != 1 ? 0 : 1))'",
    "+ factor='gauss(1, 1, (mm_ok == 1 ? 1 : 0))'",
], ids=["bare_flag", "uniform", "other_switch"])
def test_unrecognised_draw_of_mm_ok_fails(line):
    with pytest.raises(shares.SharesError, match="case line 2") as caught:
        shares.steady(f".param mm_ok=1\n{line}\n", "case")
    print(caught.value)


def test_missing_model_file_fails(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.include absent.lib\n.ENDL mos_tt\n")
    (tmp_path / "cornerRES.lib").write_text("* empty\n")
    (tmp_path / "cornerCAP.lib").write_text("* empty\n")
    with pytest.raises(shares.SharesError, match="absent.lib is missing"):
        shares.loaded_files(tmp_path)


def test_patched_models_reproduce_the_kits_sample(runs, text, devices, patched):
    cell = runs / "whole.spice"
    cell.write_text(shares.netlist(text, devices, devices))
    point = corner("ff_hot")
    kit = shares.sample(cell, runs / "kit_ff_hot_seed_2", point, LEVEL, 2, Kit())
    copy = shares.sample(cell, runs / "copy_ff_hot_seed_2", point, LEVEL, 2, patched)
    print(f"ff_hot {LEVEL} V seed 2: kit's models {kit} mV, patched copy {copy} mV")
    assert copy == kit


def test_plate_without_mismatch_leaves_every_sample(runs, text, devices, patched):
    # The first plate of the netlist, so every later device would draw other values
    plate = ("Xvref", "XCF")
    assert plate in devices
    whole = runs / "whole_for_plate.spice"
    whole.write_text(shares.netlist(text, devices, devices))
    cell = runs / "plate_off.spice"
    cell.write_text(shares.netlist(text, set(devices) - {plate}, devices))
    point = corner("tt")
    for seed in (1, 2):
        total = shares.sample(whole, runs / f"whole_seed_{seed}", point, LEVEL, seed, patched)
        changed = shares.sample(cell, runs / f"plate_off_seed_{seed}", point, LEVEL, seed, patched)
        print(f"tt {LEVEL} V seed {seed}: whole {total} mV, {'.'.join(plate)} mm_ok=0 {changed} mV")
        assert changed == total

    # Show that the kit's own models would move it
    kit = shares.sample(cell, runs / "kit_plate_off_seed_1", point, LEVEL, 1, Kit())
    print(f"kit's models, {'.'.join(plate)} mm_ok=0, seed 1: {kit} mV")
    assert kit != shares.sample(whole, runs / "kit_whole_seed_1", point, LEVEL, 1, Kit())


def test_group_of_plates_has_no_share(runs, text, devices, patched):
    plates = {(instance, fields[0]) for instance, fields in buffer.device_lines() if "cap_cmim" in fields}
    print(f"plates: {sorted('.'.join(member) for member in plates)}")
    assert plates and plates <= set(devices)
    netlists = {shares.WHOLE: runs / "whole_for_plates.spice", "plates": runs / "plates.spice",
                shares.NO_MISMATCH: runs / "none.spice"}
    netlists[shares.WHOLE].write_text(shares.netlist(text, devices, devices))
    netlists["plates"].write_text(shares.netlist(text, plates, devices))
    netlists[shares.NO_MISMATCH].write_text(shares.netlist(text, set(), devices))
    with ThreadPoolExecutor(3) as pool:
        values, nominal = shares.measure_point(netlists, runs / "plates_point", corner("tt"), LEVEL, 3, patched, pool)
    figures = shares.point_figures(values[shares.WHOLE], {"plates": values["plates"]}, nominal, judged=False)
    print(f"plates {values['plates']}, nominal {nominal}, share {figures['groups']['plates']['share']}")
    assert values["plates"] == [nominal] * 3
    assert figures["groups"]["plates"]["share"] == 0.0
    assert (runs / "plates_point" / "samples.csv").read_text().startswith("# Generated by")


# Runs
@pytest.mark.parametrize("log", [None, "vos = 1.0\n", "vos_mv = 1.0\nvos_mv = 2.0\n", "vos_mv = abc\n",
                                 "vos_mv = nan\n"],
                         ids=["missing", "absent", "twice", "not_a_number", "nan"])
def test_missing_or_garbled_run_fails(runs, request, log):
    folder = runs / f"log_{request.node.callspec.id}"
    folder.mkdir()
    if log is not None:
        (folder / "bench.out").write_text(log)
    with pytest.raises(shares.SharesError, match=str(folder)) as caught:
        shares.read_vos(folder)
    print(caught.value)


def test_good_log_reads(runs):
    folder = runs / "log_good"
    folder.mkdir()
    (folder / "bench.out").write_text("Circuit: offset\nvos_mv = -1.25\n")
    assert shares.read_vos(folder) == -1.25


def test_garbled_bench_fails_and_keeps_its_folder(runs, text, devices, patched):
    bench = runs / "garbled.sp"
    bench.write_text("Offset bench that prints another figure\nVdd vdd 0 {vdd}\nIb vdd ibias 1u\n"
                     "Vin inp 0 {vcm}\nX1 inp out out ibias vdd 0 buffer\n.param vcm=0.6\n"
                     ".control\nop\nlet other = v(out)\nprint other\n.endc\n.end\n")
    cell = runs / "whole_for_garbled.spice"
    cell.write_text(shares.netlist(text, devices, devices))
    folder = runs / "garbled_seed_1"
    with pytest.raises(shares.SharesError, match=f"{folder} printed 0 vos_mv") as caught:
        shares.sample(cell, folder, corner("tt"), LEVEL, 1, patched, bench)
    print(caught.value)
    assert (folder / "bench.out").is_file()


def test_missing_netlist_fails_and_keeps_its_folder(runs, patched):
    folder = runs / "missing_seed_1"
    with pytest.raises(shares.SharesError, match=f"run {folder} failed") as caught:
        shares.sample(runs / "absent.spice", folder, corner("tt"), LEVEL, 1, patched)
    print(caught.value)
    assert (folder / "bench.out").is_file()


# Figures
@pytest.mark.parametrize("first, second, passes", [
    (0.6, 0.551, False), (0.6, 0.549, True), (0.5, 0.349, False), (0.5, 0.351, True)],
    ids=["above_just_past", "above_just_inside", "below_just_past", "below_just_inside"])
def test_share_sum_tolerance(first, second, passes):
    figures = shares.point_figures([-1.0, 1.0], {"a": spread(first), "b": spread(second)}, 0.0)
    print(f"shares {first} and {second}: sum {figures['share_sum']:.4f}, tellable {figures['tellable']}")
    assert figures["share_sum"] == pytest.approx(first + second)
    assert figures["tellable"] is passes


def test_share_sum_not_judged_on_part_of_the_groups():
    figures = shares.point_figures([-1.0, 1.0], {"a": spread(0.3)}, 0.0, judged=False)
    assert figures["tellable"]
    assert not shares.point_lines(dict(figures, corner="tt", input=1.0))[-1].endswith("cannot be told")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("larger", ["a", "b"])
def test_largest_group_in_both_orders(order, larger):
    shares_of = {"a": 0.6 if larger == "a" else 0.4, "b": 0.6 if larger == "b" else 0.4}
    figures = shares.point_figures([-1.0, 1.0], {label: spread(shares_of[label]) for label in order}, 0.0)
    print(f"order {order}, shares {shares_of}: largest {figures['largest']}")
    assert figures["largest"] == larger


def test_group_without_spread_has_no_share():
    figures = shares.point_figures([-1.0, 1.0, 0.5], {"plates": [0.2, 0.2, 0.2], "rest": [-1.0, 1.0, 0.5]}, 0.2)
    assert figures["groups"]["plates"] == {"sigma": 0.0, "share": 0.0}
    assert figures["groups"]["rest"]["share"] == pytest.approx(1.0)


def test_linearity_of_added_groups():
    first, second, nominal = [0.1, -0.3, 0.4, 0.0], [0.2, 0.1, -0.5, 0.3], 0.25
    whole = [nominal + a + b for a, b in zip(first, second)]
    groups = {"first": [nominal + value for value in first], "second": [nominal + value for value in second]}
    figures = shares.point_figures(whole, groups, nominal)
    print(f"linearity {figures['linearity']}, share sum {figures['share_sum']}")
    assert figures["linearity"] == pytest.approx(1.0)


def test_unequal_sample_counts_fail():
    with pytest.raises(shares.SharesError, match="2 samples against"):
        shares.point_figures([-1.0, 1.0, 0.0], {"a": [1.0, 2.0]}, 0.0)


def test_whole_run_without_spread_fails():
    with pytest.raises(shares.SharesError, match="no spread"):
        shares.point_figures([0.3, 0.3], {"a": [0.3, 0.3]}, 0.3)


@pytest.mark.parametrize("mean, sigma, met", [
    (0.5, 1.4, True), (0.501, 1.0, False), (-0.501, 1.0, False), (-0.499, 1.0, True), (0.0, 1.401, False),
    (0.0, 1.399, True)])
def test_rule_limits(mean, sigma, met):
    assert shares.meets(mean, sigma) is met


# Options and pages
def options(*arguments):
    return shares.chosen(shares.options(list(arguments)), corners.read())


def test_default_run_is_whole():
    chosen_corners, inputs, groups, whole = options()
    print(f"{len(chosen_corners)} corners, inputs {inputs}, {len(groups)} groups")
    assert len(chosen_corners) == 7 and inputs == [0.2, 1.0] and groups == list(shares.GROUPS) and whole


@pytest.mark.parametrize("arguments", [("--samples", "299"), ("--corners", "tt,ff_hot"), ("--inputs", "1.0"),
                                       ("--groups", "input pair")],
                         ids=["samples", "corners", "inputs", "groups"])
def test_reduced_run_is_not_whole(arguments):
    assert not options(*arguments)[3]


@pytest.mark.parametrize("arguments, message", [
    (("--samples", "1"), "no sigma"), (("--workers", "0"), "use at least 1"),
    (("--corners", "tt,warm"), "unknown corner warm"), (("--groups", "input pair,rest"), "unknown group rest"),
    (("--inputs", "0.2,high"), "not a list of numbers")],
    ids=["one_sample", "no_worker", "corner", "group", "input"])
def test_bad_option_fails(arguments, message):
    with pytest.raises(shares.SharesError, match=message):
        options(*arguments)


def points():
    made = []
    for name, level, mean in (("tt", 0.2, 0.1), ("tt", 1.0, -0.7), ("ff_hot", 0.2, 0.6), ("ff_hot", 1.0, -0.55)):
        figures = shares.point_figures([mean - 0.9, mean + 0.9], {"a": spread(0.7, 0.9), "b": spread(0.35, 0.9)},
                                       mean)
        figures.update(corner=name, input=level)
        made.append(figures)
    return made


def test_pages_carry_every_figure(tmp_path):
    made = points()
    shares.write_docs(made, [0.2, 1.0], 300, "0" * 64, tmp_path)
    report = (tmp_path / shares.REPORT).read_text()
    figures_text = (tmp_path / shares.FIGURES).read_text()
    print(report)
    assert report.startswith("*Generated by `make offset-shares`")
    assert "do not edit" in report.splitlines()[0]
    assert figures_text.startswith("# Generated by 'make offset-shares")
    assert "| tt | 0.100 | 1.273 | 3.918 | -0.700 | 1.273 | 4.518 | missed at 1.0 V |" in report
    assert "| ff_hot | 0.600 | 1.273 | 4.418 | -0.550 | 1.273 | 4.368 | missed at 0.2 and 1.0 V |" in report
    assert "1 of 4 points meets the rule. It misses at tt 1.0 V, ff_hot 0.2 V and ff_hot 1.0 V." in report
    assert "| Sum | 105.0% | 105.0% | 105.0% | 105.0% |" in report
    figures = tomllib.loads(figures_text)
    assert [point["corner"] for point in figures["point"]] == ["tt", "tt", "ff_hot", "ff_hot"]
    for written, point in zip(figures["point"], made):
        assert written["mean_mv"] == point["mean"] and written["sigma_mv"] == point["sigma"]
        assert written["share_sum"] == point["share_sum"] and written["linearity"] == point["linearity"]
        assert [group["share"] for group in written["group"]] == [point["groups"][label]["share"]
                                                                  for label in ("a", "b")]


def test_reduced_run_writes_no_page(runs, tmp_path, capsys):
    folder = runs / "reduced"
    status = shares.main([str(folder), "--corners", "tt", "--inputs", "1.0", "--samples", "2", "--workers", "3",
                          "--groups", "input pair"], docs=tmp_path)
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert status in (0, 1)
    assert "a reduced run, so no page is written" in output
    assert list(tmp_path.iterdir()) == []
    assert (folder / "tt_1.0V" / "samples.csv").is_file()
    assert not (folder / "tt_1.0V" / "whole").exists()


def test_unknown_corner_run_fails(runs, tmp_path, capsys):
    status = shares.main([str(runs / "unknown"), "--corners", "warm"], docs=tmp_path)
    assert status == 1
    assert "unknown corner warm" in capsys.readouterr().out


def test_missing_netlist_run_fails(runs, tmp_path, capsys):
    status = shares.main([str(runs / "no_netlist"), "--corners", "tt", "--inputs", "1.0", "--samples", "2"],
                         docs=tmp_path, cell=runs / "absent.spice")
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "absent.spice" in output
