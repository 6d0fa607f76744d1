"""rppd resistor arrays"""

import math
import os
import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from wrasse import netlist, spice
from wrasse.check import rings
from wrasse.primitives import resistor
from wrasse.primitives.resistor import ArraySize, Resistor

from cases import resistor_skew
from shared import library_file, merged_region, read_top
from shared import schematics as shared_schematics

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "resistors.sp"
CELLS = ["resarray_s", "resarray_m", "resarray_l"]
PORTS = {"a1", "a2", "b1", "b2", "sub"}

# Unit bars of a and b plus two dummies, counted from the arrays' patterns
BARS = {"resarray_s": 2 + 4 + 2, "resarray_m": 2 + 2 + 2, "resarray_l": 8 + 8 + 2}
# Nominal b over a, as the bench's table states
RATIOS = {"resarray_s": 2.0, "resarray_m": 0.25, "resarray_l": 1.0}

# Kit layers
POLYRES = (128, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# rppd model at tt (cornerRES.lib res_typ, resistors_mod.lib): sheet
# resistance, the subcircuit's and the r3_cmc model's width offsets, and the
# end resistance, which loses rqrc on an extracted (postsim=1) device
RSH = 260.0
WIDTH_OFFSET = 0.006e-6 + 0.006e-6
RZSPEC = 35e-6
RQRC = 4.5e-6


def unit_ohms(width, length, postsim):
    """Low-bias resistance of one rppd bar, by the kit model's equations."""
    end = (RZSPEC - (RQRC if postsim else 0.0)) / width
    return RSH * length / (width + WIDTH_OFFSET) + 2 * end


def labels(layout, cell):
    """Every text in the cell with its point."""
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_p())
    return found


# Built cells

@pytest.mark.parametrize("name", CELLS)
def test_cell_has_pins_on_metal(built, name):
    print(f"pins of {name}")
    layout, top = read_top(built, name)
    texts = labels(layout, top)
    assert PORTS <= set(texts)
    metal = merged_region(layout, top, METAL1) + merged_region(layout, top, (10, 0))
    for port in PORTS:
        assert any(metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
                   for point in texts[port]), f"{port} is not on metal"


@pytest.mark.parametrize("name", CELLS)
def test_cell_bar_count(built, name):
    layout, top = read_top(built, name)
    bars = merged_region(layout, top, POLYRES).count()
    print(f"{name}: {bars} bars, {BARS[name]} expected")
    assert bars == BARS[name] == resistor.bar_count(resistor.CELLS[name])


@pytest.mark.parametrize("name", CELLS)
def test_dummies_tied_to_ring(built, name):
    """Both heads of the end bars, and no other head, sit on the ring's Metal1."""
    print(f"dummy ties of {name}")
    report = rings.check(built / f"{name}.gds", "sub")
    layout, top = read_top(built, name)
    metal = merged_region(layout, top, METAL1)
    ring_box = db.Region(report["ring"])
    ring_metal = metal.interacting(ring_box - ring_box.sized(-1000))
    heads = merged_region(layout, top, CONT) & merged_region(layout, top, GATPOLY)
    bars = sorted(merged_region(layout, top, POLYRES).each(), key=lambda bar: bar.bbox().left)
    for index, bar in enumerate(bars):
        box = bar.bbox()
        column = db.Region(db.Box(box.left, box.bottom - 2000, box.right, box.top + 2000))
        own = heads & column
        assert own.count() == 2, f"bar {index} has {own.count()} heads"
        tied = own.interacting(ring_metal).count()
        expected = 2 if index in (0, len(bars) - 1) else 0
        assert tied == expected, f"bar {index} has {tied} heads on the ring"


# Patterns and schematics

def centroid(row, letter):
    places = [index for index, unit in enumerate(row) if unit == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("name", CELLS)
def test_common_centroid(name):
    row = resistor.pattern(resistor.CELLS[name])
    print(f"{name}: {''.join(row)}")
    assert row == list(reversed(row))
    assert centroid(row, "a") == centroid(row, "b")


@pytest.mark.parametrize("name", CELLS)
def test_schematic(name):
    size = resistor.CELLS[name]
    text = netlist.schematic(name)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert f".subckt {name} a1 a2 b1 b2 sub" in text
    assert len(devices) == BARS[name] - 2
    assert all(line.split()[3:5] == ["sub", "rppd"] and " m=" not in line for line in devices)
    assert resistor.nominal_ratio(size) == RATIOS[name]


def test_large_holds_the_shift_resistors():
    """About 1 um x 210 um and 50 to 60 kOhm each, matched 1:1."""
    size = resistor.CELLS["resarray_l"]
    a, b = size.resistors
    assert a == b and a.parallel == 1
    assert a.series * size.length == pytest.approx(210.0)
    ohms = a.series * unit_ohms(size.width * 1e-6, size.length * 1e-6, False)
    print(f"resarray_l: {ohms:.0f} Ohm each")
    assert 50e3 <= ohms <= 60e3


# Garbled sizes

@pytest.mark.parametrize("size, error, message", [
    (ArraySize(-1.0, 4.0, (Resistor(2), Resistor(4))), ValueError, "must be positive"),
    (ArraySize(1.0, 0, (Resistor(2), Resistor(4))), ValueError, "must be positive"),
    (ArraySize(1.0, 4.0025, (Resistor(2), Resistor(4))), ValueError, "off the"),
    (ArraySize("1u", 4.0, (Resistor(2), Resistor(4))), ValueError, "must be a number"),
    (ArraySize(0.45, 4.0, (Resistor(2), Resistor(4))), ValueError, r"Rppd\.a"),
    (ArraySize(1.0, 0.45, (Resistor(2), Resistor(4))), ValueError, r"Rppd\.e"),
    (ArraySize(1.0, 4.0, (Resistor(0), Resistor(4))), ValueError, "at least 1"),
    (ArraySize(1.0, 4.0, (Resistor(2), Resistor(4, -1))), ValueError, "at least 1"),
    (ArraySize(1.0, 4.0, (Resistor(2.0), Resistor(4))), ValueError, "whole number"),
    (ArraySize(1.0, 4.0, (Resistor(1), Resistor(3))), ValueError, "odd number"),
    (ArraySize(1.0, 4.0, (Resistor(2),)), ValueError, "at least two"),
])
def test_garbled_size_fails(kit, size, error, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(error, match=message):
        resistor.cell(layout, kit, "case", size)
    with pytest.raises(error, match=message):
        resistor.subckt("case", size)


def test_non_string_pcell_parameter_fails():
    layout = db.Layout()
    with pytest.raises(TypeError, match="must be a string"):
        resistor.bar_cell(layout, {"w": 1e-6, "l": "4u"})


# Bench on schematics

schematics = partial(shared_schematics, cells=CELLS, write=resistor_skew.write)


@pytest.fixture(scope="module")
def models(tmp_path_factory, kit):
    """The kit's typical resistor models, which wrasse.spice does not load itself."""
    path = tmp_path_factory.mktemp("models") / "resistor_models.spice"
    return library_file(path, kit.models / "cornerRES.lib", "res_typ")


def test_bench_follows_skew(tmp_path, models):
    """A series resistor just past each limit moves only its cell's figure, with its sign."""
    unit = unit_ohms(1e-6, 4e-6, False)
    print(f"resistors bench on schematics, unit bar {unit:.2f} Ohm")
    plain = spice.run(BENCH, [models] + schematics(tmp_path), tmp_path / "plain")["ratio_err_pct"]
    assert len(plain) == 3
    assert all(abs(value) < 0.01 for value in plain)
    # b of resarray_s is 4 units: 0.6 % more is 0.024 units
    skew_b = 0.006 * 4 * unit
    # a of resarray_s is 2 units: b/a falls 0.6 % when a grows by 0.6/99.4 %
    skew_a = (1 / 0.994 - 1) * 2 * unit
    for port, ohms, hand in (("b1", skew_b, 0.6), ("a1", skew_a, -0.6)):
        found = spice.run(BENCH, [models] + schematics(tmp_path, ("resarray_s", port, ohms)),
                          tmp_path / port)["ratio_err_pct"]
        shift = found[0] - plain[0]
        print(f"{ohms:.2f} Ohm on {port}: shift {shift:.4f} %, hand {hand} %")
        assert shift == pytest.approx(hand, abs=0.01)
        assert found[1:] == plain[1:]


def test_bench_missing_cell_fails(tmp_path, models):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, [models] + schematics(tmp_path)[:-1], tmp_path / "run")


def test_bench_without_models_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, schematics(tmp_path), tmp_path / "run")


# Extracted netlist against a hand calculation

def parse(path, name):
    """Resistive parts of an extracted subcircuit: rppd bars and wiring resistors."""
    ports, bars, wires = None, [], []
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].upper().startswith("X"):
            if fields[4] != "rppd":
                raise ValueError(f"unexpected device: {line}")
            values = dict(field.split("=") for field in fields[5:])
            bars.append((fields[1], fields[2], values))
        elif inside and fields[0].upper().startswith("R"):
            wires.append((fields[1], fields[2], float(fields[3])))
        elif inside and not fields[0].upper().startswith("C"):
            raise ValueError(f"unparsed line: {line}")
    if ports is None or not bars:
        raise ValueError(f"{path} holds no subcircuit {name} with rppd bars")
    return ports, bars, wires


def um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise ValueError(f"unparsed size {value}")
    return float(match.group(1)) * 1e-6


def resistance(edges, start, end):
    """Resistance between two nodes of a resistor network, by nodal analysis."""
    # Keep the part of the network that holds start
    reach, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for one, other, _ in edges:
            for here, there in ((one, other), (other, one)):
                if here == node and there not in reach:
                    reach.add(there)
                    frontier.append(there)
    if end not in reach:
        raise ValueError(f"{start} and {end} are not joined")
    nodes = sorted(reach - {end})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for one, other, ohms in edges:
        if one not in reach or one == other:
            continue
        for here, there in ((one, other), (other, one)):
            if here in index:
                conductance[index[here], index[here]] += 1 / ohms
                if there in index:
                    conductance[index[here], index[there]] -= 1 / ohms
    current = numpy.zeros(len(nodes))
    current[index[start]] = 1.0
    return numpy.linalg.solve(conductance, current)[index[start]]


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    """Magic's rc extraction of every array, by signoff extract on an own configuration."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extract")
    for name in CELLS:
        (folder / f"{name}.spice").write_text(netlist.schematic(name))
    config = folder / "resistor_case.toml"
    cells = ", ".join(f'"{name}"' for name in CELLS)
    entries = "".join(f'\n[[cell]]\nname = "{name}"\nports = "a1 a2 b1 b2 sub"\nparasitics = "rc"\n'
                      for name in CELLS)
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "{built}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\n'
                      + entries)
    print("extracting the arrays with signoff extract")
    result = subprocess.run(["signoff", "extract", str(config)] + CELLS, cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in CELLS}


def test_extracted_ratio_against_hand_calculation(extracted, models, tmp_path):
    """resarray_s: bars from the model's equations, wiring from Magic's resistors."""
    ports, bars, wires = parse(extracted["resarray_s"], "resarray_s")
    assert ports == ["a1", "a2", "b1", "b2", "sub"]
    edges = [(one, other, ohms) for one, other, ohms in wires]
    for one, other, values in bars:
        edges.append((one, other, unit_ohms(um(values["w"]), um(values["l"]),
                                            values.get("postsim") == "1")))
    ohms_a = resistance(edges, "a1", "a2")
    ohms_b = resistance(edges, "b1", "b2")
    # Wiring alone: bars shorted
    wiring = [(one, other, ohms) for one, other, ohms in wires]
    wiring += [(one, other, 1e-9) for one, other, _ in bars]
    wiring_a = resistance(wiring, "a1", "a2")
    wiring_b = resistance(wiring, "b1", "b2")
    hand = (ohms_b / ohms_a / RATIOS["resarray_s"] - 1) * 100
    print(f"hand: a {ohms_a:.2f} Ohm ({wiring_a:.2f} wiring), "
          f"b {ohms_b:.2f} Ohm ({wiring_b:.2f} wiring), ratio error {hand:.5f} %")
    assert wiring_a > 10 and wiring_b > 10, "the extraction holds no wiring resistance"

    found = spice.run(BENCH, [models] + [extracted[name] for name in CELLS],
                      tmp_path / "bench")["ratio_err_pct"]
    print(f"bench on the extraction: {found[0]:.5f} %")
    assert math.isfinite(found[0])
    # The bench runs at vdd, where the bars' field and depletion terms add
    # about 0.002 % that the low-bias equations leave out
    assert found[0] == pytest.approx(hand, rel=0.15)
