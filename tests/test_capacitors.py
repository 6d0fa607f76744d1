"""cap_cmim capacitor arrays"""

import os
import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

from wrasse import netlist, spice
from wrasse.primitives import capacitor
from wrasse.primitives.capacitor import ArraySize

from cases import capacitor_skew
from shared import library_file, merged_region, read_top
from shared import schematics as shared_schematics

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "capacitors.sp"
CELLS = ["caparray_s", "caparray_m", "caparray_l"]
PINS = {"a": "TopMetal2", "b": "TopMetal2", "bot": "Metal4", "sub": "Metal1"}

# Active units (ABBA x 2 rows, BABAB x 4, BABBAB x 6), counted from the row patterns
ACTIVE = {"caparray_s": 4 * 2, "caparray_m": 5 * 4, "caparray_l": 6 * 6}
# Active units plus the dummy ring, 2 (columns + 2) + 2 rows
UNITS = {"caparray_s": 8 + 16, "caparray_m": 20 + 22, "caparray_l": 36 + 28}
# Nominal b over a, as the bench's table states
RATIOS = {"caparray_s": 4 / 4, "caparray_m": 12 / 8, "caparray_l": 24 / 12}

# In cap_typ of cornerCAP.lib, cap_carea is the CJ of the model cmim_core
# in capacitors_mod.lib, whose CJSW is 40e-18. The subcircuit passes w and l
# in um (l/sf), so CJ is per um2 and CJSW per um. Its series R1 of 55 mOhm is
# left out, some 1e-8 of the reactance at 1 MHz.
CJ = 1.5e-15
CJSW = 40e-18


def unit_farads(width_um, length_um):
    """One cap_cmim by ngspice's capacitor model, no narrowing."""
    return CJ * width_um * length_um + 2 * CJSW * (width_um + length_um)


# Built cells

@pytest.mark.parametrize("name", CELLS)
def test_cell_pins_and_units(built, kit, name):
    layout, top = read_top(built, name)
    for port, metal in PINS.items():
        index = layout.find_layer(*kit.layer(metal, "text"))
        points = [shape.text.trans.disp.to_p() for shape in top.shapes(index).each()
                  if shape.is_text() and shape.text.string == port]
        drawn = merged_region(layout, top, kit.layer(metal))
        assert any(drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
                   for point in points), f"{port} is not on {metal}"
    units = merged_region(layout, top, kit.layer("MIM")).count()
    print(f"{name}: pins on metal, {units} MIM units, {UNITS[name]} expected")
    assert units == UNITS[name]


@pytest.mark.parametrize("name", CELLS)
def test_schematic(name):
    text = netlist.schematic(name)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    side = capacitor.side_text(capacitor.CELLS[name].side * 1000)
    print(f"{name}: {len(devices)} active units of {side}")
    assert f".subckt {name} a b bot sub" in text
    assert len(devices) == ACTIVE[name] == sum(capacitor.units(capacitor.CELLS[name]).values())
    for fields in devices:
        assert fields[1] in ("a", "b") and fields[2:] == ["bot", "cap_cmim", f"w={side}", f"l={side}"]


# Patterns

def centroid(columns, letter):
    places = [index for index, unit in enumerate(columns) if unit == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("name", CELLS)
def test_common_centroid_and_ratio(name):
    size = capacitor.CELLS[name]
    print(f"{name}: {size.columns}, ratio {capacitor.ratio(size):g}")
    assert size.columns == size.columns[::-1]
    assert centroid(size.columns, "A") == centroid(size.columns, "B")
    assert capacitor.ratio(size) == RATIOS[name]


# Garbled sizes

@pytest.mark.parametrize("size, message", [
    (ArraySize(-5.0, 2, "ABBA"), "must be positive"),
    (ArraySize(0, 2, "ABBA"), "must be positive"),
    (ArraySize(5.0025, 2, "ABBA"), "off the"),
    (ArraySize("5u", 2, "ABBA"), "must be a number"),
    (ArraySize(3.995, 2, "ABBA"), "below 4 um"),
    (ArraySize(75.005, 2, "ABBA"), "above 75 um"),
    (ArraySize(5.0, 0, "ABBA"), "at least 1"),
    (ArraySize(5.0, 2, "ABB"), "not symmetric"),
    (ArraySize(5.0, 2, "ACCA"), "only A and B"),
    (ArraySize(5.0, 2, "AAAA"), "both A and B"),
])
def test_garbled_size_fails(kit, size, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match=message):
        capacitor.cell(layout, kit, "case", size)
    with pytest.raises(ValueError, match=message):
        capacitor.subckt("case", size)


def test_non_string_pcell_parameter_fails():
    with pytest.raises(TypeError, match="must be a string"):
        capacitor.unit_parameters(5e-6)


# Bench on schematics

schematics = partial(shared_schematics, cells=CELLS, write=capacitor_skew.write)


@pytest.fixture(scope="module")
def models(tmp_path_factory, kit):
    """The kit's typical cap models, since cap_cmim is not in the MOS library that wrasse.spice loads."""
    path = tmp_path_factory.mktemp("models") / "capacitor_models.spice"
    return library_file(path, kit.models / "cornerCAP.lib", "cap_typ")


def test_bench_follows_skew(tmp_path, models):
    """A capacitor just past the 1 % limit moves only its cell's figure, with its sign."""
    unit = unit_farads(5.0, 5.0)
    print(f"capacitors bench on schematics, unit {unit * 1e15:.3f} fF")
    plain = spice.run(BENCH, [models] + schematics(tmp_path), tmp_path / "plain")["ratio_err_pct"]
    print(f"plain: {plain}")
    assert len(plain) == 3
    assert all(abs(value) < 1e-4 for value in plain)
    # b of caparray_s is 4 units: 1.1 % more
    skew_b = 0.011 * 4 * unit
    # a of caparray_s is 4 units: b/a falls 1.1 % when a grows by 1.1/98.9 %
    skew_a = (1 / 0.989 - 1) * 4 * unit
    for port, farads, hand in (("b", skew_b, 1.1), ("a", skew_a, -1.1)):
        found = spice.run(BENCH, [models] + schematics(tmp_path, ("caparray_s", port, farads)),
                          tmp_path / port)["ratio_err_pct"]
        shift = found[0] - plain[0]
        print(f"{farads * 1e15:.4f} fF on {port}: shift {shift:.5f} %, hand {hand} %")
        assert shift == pytest.approx(hand, abs=1e-4)
        assert found[1:] == plain[1:]


def test_bench_missing_cell_fails(tmp_path, models):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, [models] + schematics(tmp_path)[:-1], tmp_path / "run")
    assert "unknown subckt: x3 " in (tmp_path / "run" / "bench.out").read_text()


def test_bench_without_models_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, schematics(tmp_path), tmp_path / "run")
    assert "cap_cmim" in (tmp_path / "run" / "bench.out").read_text()


# Extracted netlist against a hand calculation

def parse(path, name):
    """An extracted subcircuit: its ports, cap_cmim units and wiring capacitors."""
    ports, units, wires = None, [], []
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].upper().startswith("X") and fields[3] == "cap_cmim":
            values = dict(field.split("=") for field in fields[4:])
            units.append((fields[1], fields[2], um(values["w"]), um(values["l"])))
        elif inside and fields[0].upper().startswith("C"):
            wires.append((fields[1], fields[2], float(fields[3])))
        elif inside:
            raise ValueError(f"unparsed line: {line}")
    if ports is None or not units:
        raise ValueError(f"{path} holds no subcircuit {name} with cap_cmim units")
    for one, other, *_ in units + wires:
        if one not in ports or other not in ports:
            raise ValueError(f"{path} has a node other than its ports: {one} {other}")
    return ports, units, wires


def um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise ValueError(f"unparsed size {value}")
    return float(match.group(1))


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    """Magic's c extraction of caparray_s, by signoff extract on an own configuration."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extract")
    (folder / "caparray_s.spice").write_text(netlist.schematic("caparray_s"))
    config = folder / "capacitor_case.toml"
    config.write_text('include = "signoff/primitives.limits.toml"\n\n[library]\ncells = ["caparray_s"]\n'
                      f'layout = "{built}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\n\n'
                      '[[cell]]\nname = "caparray_s"\nports = "a b bot sub"\nparasitics = "c"\n')
    print("extracting caparray_s with signoff extract")
    result = subprocess.run(["signoff", "extract", str(config), "caparray_s"], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / "caparray_s.spice"


def test_extracted_ratio_against_hand_calculation(extracted, models, tmp_path):
    """caparray_s: units from the model's equations, wiring from Magic's capacitors."""
    ports, units, wires = parse(extracted, "caparray_s")
    assert ports == ["a", "b", "bot", "sub"]
    # Check that every other unit is a dummy shorted to sub
    assert all(unit[:2] in {("a", "bot"), ("b", "bot"), ("sub", "sub")} for unit in units)
    assert len(units) == UNITS["caparray_s"]
    # The bench drives bot and holds a, b and sub at 0 V. A top plate's current
    # is then the charge of its capacitance to bot alone. A capacitor from a to
    # b or from a top plate to sub has 0 V across it and carries nothing.
    total, wiring = {}, {}
    for top in ("a", "b"):
        own = [unit for unit in units if unit[:2] == (top, "bot")]
        assert len(own) == capacitor.units(capacitor.CELLS["caparray_s"])[top]
        wiring[top] = sum(farads for one, other, farads in wires if {one, other} == {top, "bot"})
        total[top] = sum(unit_farads(width, length) for _, _, width, length in own) + wiring[top]
    hand = (total["b"] / total["a"] / RATIOS["caparray_s"] - 1) * 100
    print(f"hand: a {total['a'] * 1e15:.3f} fF ({wiring['a'] * 1e15:.3f} wiring), "
          f"b {total['b'] * 1e15:.3f} fF ({wiring['b'] * 1e15:.3f} wiring), ratio error {hand:.5f} %")
    assert wiring["a"] > 0.1e-15 and wiring["b"] > 0.1e-15, "the extraction holds no wiring capacitance"

    cells = [extracted] + schematics(tmp_path)[1:]
    found = spice.run(BENCH, [models] + cells, tmp_path / "bench")["ratio_err_pct"]
    print(f"bench on the extraction: {found[0]:.5f} %")
    assert found[0] == pytest.approx(hand, rel=0.01)
