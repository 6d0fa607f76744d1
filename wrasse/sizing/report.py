"""Sizing report and feasibility map"""

import os

# One thread in each process, which OpenBLAS reads when numpy loads
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import hashlib  # noqa: E402
import itertools  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
import tomllib  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from dataclasses import asdict  # noqa: E402
from pathlib import Path  # noqa: E402

from . import budget  # noqa: E402
from .buffer import (  # noqa: E402
    BRANCHES, CM_INPUTS, CM_JUMPS, DESIGN_MARGINS, OFFSET_POINTS, ROWS, RULES, Point, SizingError, Tables,
    binding_score, chosen_design, evaluate, point_of, size, structural, typical)
from .chosen import Bar, Plate, Transistor  # noqa: E402
from .corners import read as read_corners  # noqa: E402
from .devices import ModelError, Models  # noqa: E402
from .gmid import DEFAULT, TableError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make sizing"
WORKERS = 2

# Offset bench figures, measured by the offset study
MEASURED = ROOT / "doc" / "sizing_offset_bench.toml"
MEASURE_COMMAND = "python3 -m wrasse.sizing.report --measure-offset"
BENCH_CORNER = "tt_cold"
BENCH_SAMPLES = 300
FIRST_SAMPLES = 30         # the offset row's count, whose sigma is known to about 13%
AGREEMENT = 0.13           # the plan's bound on the model's sigma against the bench's
STUDY_GROUPS = ("all", "pair", "folding sinks", "load and cascodes", "shift bars", "shift sinks",
                "up sources", "rest")
# The model's parts in each group of the study
MODEL_PARTS = {
    "pair": ("pair",), "folding sinks": ("folding sinks", "folding sink resistors"),
    "load and cascodes": ("load",), "shift bars": ("shift bars",), "shift sinks": ("shift sinks",),
    "up sources": ("up sources", "up resistors"), "rest": (),
}

# Binding rows measured by signoff on the schematic
BENCHES = ROOT / "doc" / "sizing_bench.toml"
TAKE_COMMAND = "python3 -m wrasse.sizing.report --take-bench"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "buffer" / "spec" / "values.csv"

# Sweep of the feasibility map
RESISTANCES = (55e3, 70e3, 85e3, 110e3, 125e3, 140e3)
VREFS = (0.325, 0.35, 0.375, 0.40, 0.425)
CAPACITORS = (0.6e-12, 0.8e-12, 1.0e-12, 1.2e-12)
QUIESCENTS = (12e-6, 16e-6, 20e-6, 24e-6)

# Worker state, loaded once for each process
_STATE = {}


def _start(folder):
    _STATE["tables"] = Tables(folder, read_corners())
    _STATE["models"] = Models()


def _point(values):
    point = Point(*values)
    try:
        design = size(point, _STATE["tables"], _STATE["models"])
        _, margins = evaluate(design, _STATE["tables"], _STATE["models"])
        return point, margins, None
    except (SizingError, TableError) as error:
        return point, None, str(error)


def sweep(folder, workers=WORKERS, out=print):
    """Worst-corner margins of every point of the map; a point that can't be sized keeps its reason."""
    grid = list(itertools.product(RESISTANCES, VREFS, CAPACITORS, QUIESCENTS))
    start = time.monotonic()
    results = []
    with ProcessPoolExecutor(workers, initializer=_start, initargs=(str(folder),)) as pool:
        for number, result in enumerate(pool.map(_point, grid, chunksize=4), start=1):
            results.append(result)
            if number % 60 == 0 or number == len(grid):
                out(f"sizing: map {number} of {len(grid)} points, {time.monotonic() - start:.0f} s")
    return results


def feasible(results):
    """The sized points that keep the sinks, the pair and the up path in range."""
    return [(point, margins) for point, margins, error in results
            if margins is not None and structural(margins)]


def best_point(results):
    """The feasible point whose least binding margin is largest; a tie goes to the lower supply current."""
    found = feasible(results)
    if not found:
        raise SizingError("no point of the map keeps the shift sinks, the pair and the up path in range")
    return max(found, key=lambda item: (binding_score(item[1]), item[1]["supply_current"][1]))


def best_of_each(results):
    """The best worst-corner margin of each binding row over the feasible points, and its point."""
    best = {}
    for point, margins in feasible(results):
        for rule in ROWS:
            margin = margins[rule.name][1]
            if rule.name not in best or margin > best[rule.name][1]:
                best[rule.name] = (point, margin)
    return best


def never_closed(results):
    """Binding rows that no feasible point closes."""
    closed = set().union(*[{rule.name for rule in ROWS if margins[rule.name][1] >= 0}
                           for _, margins in feasible(results)])
    return [rule.name for rule in ROWS if rule.name not in closed]


def conflicts(results):
    """Pairs of binding rows that feasible points close apart but none together."""
    closed = [{rule.name for rule in ROWS if margins[rule.name][1] >= 0}
              for _, margins in feasible(results)]
    missing = never_closed(results)
    found = []
    for first, second in itertools.combinations([rule.name for rule in ROWS if rule.name not in missing], 2):
        if not any(first in rows and second in rows for rows in closed):
            found.append((first, second))
    return found


# Offset against the bench
def netlist_hash():
    """sha256 of the buffer's schematic netlist, as the offset study simulates it."""
    from ..netlist import buffer as netlist, schematic
    return hashlib.sha256(schematic(netlist.NAME).encode()).hexdigest()


def sigma(values):
    """Sample sigma of a list of numbers."""
    if len(values) < 2:
        raise SizingError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def measured_text(found, samples, corner, digest):
    """The measured file: sigma in mV of each study group at each input, over all samples and over the first."""
    lines = [f"# Generated by '{MEASURE_COMMAND} {samples}' (wrasse.study.offset); do not edit",
             f"corner = \"{corner}\"", f"samples = {samples}", f"first = {FIRST_SAMPLES}",
             f"netlist_sha256 = \"{digest}\""]
    for group in STUDY_GROUPS:
        for level in OFFSET_POINTS:
            values = found[group][level]
            if len(values) != samples:
                raise SizingError(f"the study gave {len(values)} samples of {group} at {level:g} V, not {samples}")
            lines += ["", "[[figure]]", f"group = \"{group}\"", f"level = {level!r}",
                      f"sigma_mv = {sigma(values):.4f}", f"first_sigma_mv = {sigma(values[:FIRST_SAMPLES]):.4f}"]
    return "\n".join(lines) + "\n"


def measure_offset(samples=BENCH_SAMPLES, path=MEASURED, folder=ROOT / "build" / "sizing" / "offset_bench",
                   out=print):
    """Run the offset study at the bench corner with mismatch on each group alone, and write the measured file."""
    from ..study import offset as study
    if not (isinstance(samples, int) and samples >= FIRST_SAMPLES):
        raise SizingError(f"the offset bench needs at least {FIRST_SAMPLES} samples, not {samples!r}")
    if tuple(["all", *study.GROUPS, "rest"]) != STUDY_GROUPS:
        raise SizingError(f"the offset study's groups are {', '.join(study.GROUPS)}, not those of this report")
    if tuple(study.LEVELS) != tuple(OFFSET_POINTS):
        raise SizingError(f"the offset study runs at {study.LEVELS}, not at the offset row's {OFFSET_POINTS}")
    corner = next((corner for corner in read_corners() if corner.name == BENCH_CORNER), None)
    if corner is None:
        raise SizingError(f"the specification has no corner {BENCH_CORNER}")
    digest = netlist_hash()
    found = {}
    for group in STUDY_GROUPS:
        where = "every device" if group == "all" else f"the {group} alone"
        out(f"sizing: offset study, {samples} samples at {corner.name} with mismatch on {where}")
        found[group] = study.measure(group, folder, samples=samples, process=corner.process, temp=corner.temp,
                                     section=corner.res)
    Path(path).write_text(measured_text(found, samples, corner.name, digest))
    out(f"sizing: wrote {path}")


def read_figures(path, what, command, digest=None):
    """A measured-figures file of the drawn netlist; a missing, garbled or stale one fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no {what} at {path}: run {command}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    expected = netlist_hash() if digest is None else digest
    if data.get("netlist_sha256") != expected:
        raise SizingError(f"{path.name} holds figures of another netlist than the drawn buffer's: run {command}")
    return data


def read_measured(path=MEASURED, digest=None):
    """The measured offset sigmas in V by group and input; a missing, garbled or stale file fails."""
    path = Path(path)
    data = read_figures(path, "measured offset figures", MEASURE_COMMAND, digest)
    where = f"{path.name}"
    if data.get("corner") != BENCH_CORNER:
        raise SizingError(f"{where}: corner is {data.get('corner')!r}, not {BENCH_CORNER}")
    for key in ("samples", "first"):
        if isinstance(data.get(key), bool) or not isinstance(data.get(key), int) or data[key] < 2:
            raise SizingError(f"{where}: '{key}' must be a whole number of at least 2, not {data.get(key)!r}")
    if data["first"] > data["samples"]:
        raise SizingError(f"{where}: the first {data['first']} samples are more than all {data['samples']}")
    figures = {"samples": data["samples"], "first": data["first"], "sigma": {}, "first_sigma": {}}
    entries = data.get("figure")
    if not isinstance(entries, list):
        raise SizingError(f"{where} holds no [[figure]] entries")
    for entry in entries:
        if not isinstance(entry, dict):
            raise SizingError(f"{where}: a figure entry is not a table")
        group, level = entry.get("group"), entry.get("level")
        if group not in STUDY_GROUPS or level not in OFFSET_POINTS or isinstance(level, bool):
            raise SizingError(f"{where}: figure of group {group!r} at {level!r} is not one of the study's")
        if (group, level) in figures["sigma"]:
            raise SizingError(f"{where}: {group} at {level:g} V is given twice")
        for key, into in (("sigma_mv", "sigma"), ("first_sigma_mv", "first_sigma")):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise SizingError(f"{where}: {group} at {level:g} V has {key} {value!r}, not a number of at "
                                  f"least 0")
            figures[into][(group, level)] = value * 1e-3
    missing = [f"{group} at {level:g} V" for group in STUDY_GROUPS for level in OFFSET_POINTS
               if (group, level) not in figures["sigma"]]
    if missing:
        raise SizingError(f"{where} has no figure of {', '.join(missing)}")
    return figures


def take_bench(values=SIGNOFF_VALUES, path=BENCHES, out=print):
    """Write each binding row's worst schematic figure from signoff's values.csv."""
    import csv
    values = Path(values)
    if not values.is_file():
        raise SizingError(f"no signoff figures at {values}: run signoff run signoff/buffer.toml")
    try:
        with values.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except (csv.Error, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read {values}: {error}") from None
    lines = [f"# Generated by '{TAKE_COMMAND}' from signoff's spec/values.csv; do not edit",
             f"netlist_sha256 = \"{netlist_hash()}\""]
    for rule in ROWS:
        found = []
        for record in records:
            if record.get("row") != rule.name or record.get("netlist") != "schematic":
                continue
            if record.get("unit") != rule.unit:
                raise SizingError(f"{values.name}: row {rule.name} is in {record.get('unit')!r}, not {rule.unit}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SizingError(f"{values.name}: row {rule.name} has value {record.get('value')!r}") from None
            if not math.isfinite(value):
                raise SizingError(f"{values.name}: row {rule.name} has value {value}")
            where = (record.get("where") or "").split(",")[0].strip()
            if not where:
                raise SizingError(f"{values.name}: row {rule.name} has a value without its corner")
            found.append((value, where))
        if not found:
            raise SizingError(f"{values.name} has no schematic figure of {rule.name}")
        # The offset row is judged on either side of zero, the others on one
        measure = (lambda item: abs(item[0])) if rule.name == "offset" else (lambda item: item[0])
        value, where = (max if rule.sense == "max" else min)(found, key=lambda item: (measure(item), item[1]))
        if rule.name == "offset":
            value = abs(value)
        lines += ["", "[[row]]", f"name = \"{rule.name}\"", f"value = {value:.6g}", f"where = \"{where}\""]
    Path(path).write_text("\n".join(lines) + "\n")
    out(f"sizing: wrote {path}")


def read_bench(path=BENCHES, digest=None):
    """Each binding row's worst bench figure in its unit and its corner; a missing, garbled or stale file fails."""
    path = Path(path)
    data = read_figures(path, "bench figures", TAKE_COMMAND, digest)
    found = {}
    for entry in data.get("row", []) if isinstance(data.get("row"), list) else []:
        name, value, where = entry.get("name"), entry.get("value"), entry.get("where")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not isinstance(where, str) or not where:
            raise SizingError(f"{path.name}: row {name!r} has value {value!r} at {where!r}")
        if name in found:
            raise SizingError(f"{path.name}: row {name} is given twice")
        found[name] = (value, where)
    missing = [rule.name for rule in ROWS if rule.name not in found]
    if missing:
        raise SizingError(f"{path.name} has no figure of {', '.join(missing)}")
    return found


def bench_section(margins, by_corner, benches):
    """The model's worst figure of each binding row beside the bench's."""
    out = ["## Model against the benches", "", TEXT["benches"], "",
           "| Row | Limit | Model, worst | Bench, worst | Model over bench |", "|---|---|---|---|---|"]
    for rule in ROWS:
        corner, _ = margins[rule.name]
        model = by_corner[corner][rule.figure] / rule.scale
        bench, where = benches[rule.name]
        sense = "at least" if rule.sense == "min" else "at most"
        out.append(f"| `{rule.name}` | {sense} {number(rule.limit / rule.scale)} {rule.unit} | "
                   f"{number(model)} {rule.unit} at {corner} | {number(bench)} {rule.unit} at {where} | "
                   f"{model / bench:.2f} |")
    return out


def model_group(parts, group):
    """The model's 1-sigma offset of one study group, from its parts at one input."""
    if group == "all":
        return parts["whole"]
    return math.sqrt(sum(parts[name] ** 2 for name in MODEL_PARTS[group]))


# The comparison's rows: label, input, and the study groups that add to the figure
COMPARED = (
    ("Whole offset", 1.0, ("all",)),
    ("Adapter, shift sinks and bars", 1.0, ("shift sinks", "shift bars")),
    ("Whole offset", 0.2, ("all",)),
    ("Adapter, up sources", 0.2, ("up sources",)),
)


def offset_comparison(figures, measured):
    """Rows of label, input, model sigma, bench sigma over all samples and over the first, in V."""
    rows = []
    for label, level, groups in COMPARED:
        parts = figures["offset_sigma_by_part"][str(level)]
        model = math.sqrt(sum(model_group(parts, group) ** 2 for group in groups))
        bench = math.sqrt(sum(measured["sigma"][(group, level)] ** 2 for group in groups))
        first = math.sqrt(sum(measured["first_sigma"][(group, level)] ** 2 for group in groups))
        rows.append((label, level, model, bench, first))
    return rows


def offset_misses(rows, tolerance=AGREEMENT):
    """The rows whose model sigma lies further than tolerance from the bench's, as a share of the bench's."""
    missed = []
    for label, level, model, bench, _ in rows:
        if not bench > 0:
            raise SizingError(f"the bench's sigma of '{label}' at {level:g} V is {bench!r}, so no ratio")
        if abs(model / bench - 1) > tolerance:
            missed.append((label, level, model / bench))
    return missed


def nearest(values, value):
    """The grid value nearest to value; a tie goes to the lower one."""
    return min(values, key=lambda item: (abs(item - value), item))


# Views
def design_json(design, by_corner, margins):
    """The design and its predictions as a JSON-ready dictionary in SI units, sizes in um."""
    return {
        "generated": f"by '{COMMAND}' (python3 -m wrasse.sizing.report); do not edit",
        "source": design.source,
        "point": asdict(point_of(by_corner["tt"])),
        "up_units": design.up_units,
        "devices": {name: dict(asdict(device), type=type(device).__name__)
                    for name, device in design.devices.items()},
        "corners": by_corner,
        "margins": {name: {"corner": corner, "margin": margin} for name, (corner, margin) in margins.items()},
    }


def svg_map(results, drawn):
    """A small SVG of the least binding margin over R and Cc, in the slice nearest the drawn design."""
    vref, quiescent = nearest(VREFS, drawn.vref), nearest(QUIESCENTS, drawn.quiescent)
    frame = (nearest(RESISTANCES, drawn.resistance), nearest(CAPACITORS, drawn.cc))
    cell, left, top = 64, 90, 40
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{left + cell * len(RESISTANCES) + 20}" '
             f'height="{top + cell * len(CAPACITORS) + 60}" font-family="sans-serif" font-size="12">',
             f'<text x="{left}" y="20">Least binding margin, % of its limit, at Vref = '
             f'{vref:g} V and {quiescent * 1e6:g} uA of output current</text>']
    table = {(point.resistance, point.cc): margins for point, margins, _ in results
             if point.vref == vref and point.quiescent == quiescent}
    for column, resistance in enumerate(RESISTANCES):
        x = left + column * cell
        lines.append(f'<text x="{x + cell / 2}" y="{top + cell * len(CAPACITORS) + 18}" '
                     f'text-anchor="middle">{resistance / 1e3:g}k</text>')
        for row, capacitor in enumerate(CAPACITORS):
            y = top + (len(CAPACITORS) - 1 - row) * cell
            margins = table.get((resistance, capacitor))
            if margins is None:
                colour, label = "#cccccc", "n/a"
            else:
                score = binding_score(margins)
                colour = "#cccccc" if not structural(margins) else "#7fc97f" if score >= 0 else "#f0a0a0"
                label = f"{score * 100:.0f}"
            edge = ' stroke="black" stroke-width="3"' if (resistance, capacitor) == frame else ' stroke="white"'
            lines.append(f'<rect x="{x}" y="{y}" width="{cell}" height="{cell}" fill="{colour}"{edge}/>')
            lines.append(f'<text x="{x + cell / 2}" y="{y + cell / 2 + 4}" text-anchor="middle">{label}</text>')
    for row, capacitor in enumerate(CAPACITORS):
        y = top + (len(CAPACITORS) - 1 - row) * cell
        lines.append(f'<text x="{left - 8}" y="{y + cell / 2 + 4}" text-anchor="end">'
                     f'{capacitor * 1e12:g} pF</text>')
    lines.append(f'<text x="{left + cell * len(RESISTANCES) / 2}" y="{top + cell * len(CAPACITORS) + 40}" '
                 f'text-anchor="middle">shift resistor R; rows are Cc; the framed cell is nearest the drawn '
                 f'design</text>')
    lines.append("</svg>")
    return f"<!-- Generated by '{COMMAND}' (python3 -m wrasse.sizing.report); do not edit. -->\n" \
        + "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def listing(names):
    """Code names joined as an English list."""
    quoted = [f"`{name}`" for name in names]
    if len(quoted) < 3:
        return " and ".join(quoted)
    return ", ".join(quoted[:-1]) + " and " + quoted[-1]


def device_rows(design, models):
    """One table row for each device of the design."""
    rows = []
    for name, device in design.devices.items():
        if isinstance(device, Transistor):
            rows.append(f"| `{name}` | {device.kind} | {device.finger:g} | {device.length:g} | "
                        f"{device.fingers} | {device.width:g} | | {device.role} |")
        elif isinstance(device, Bar):
            value = models.bar(device.width, device.length).resistance
            shown = f"{number(value / 1e6)} MOhm" if value >= 1e6 else f"{number(value / 1e3)} kOhm"
            rows.append(f"| `{name}` | rppd | {device.width:g} | {device.length:g} | | | "
                        f"{shown} | {device.role} |")
        elif isinstance(device, Plate):
            value = models.plate(device.width, device.length).capacitance
            rows.append(f"| `{name}` | cap_cmim | {device.width:g} | {device.length:g} | | | "
                        f"{number(value * 1e12)} pF | {device.role} |")
    return rows


def quantity_rows(figures):
    """The design's main quantities at tt."""
    sink, up = figures["sink_current"], figures["up_current"]
    return [
        f"| Shift resistor R | {number(figures['resistance'] / 1e3)} kOhm |",
        f"| Feedforward capacitor Cf | {number(figures['cf'] * 1e12)} pF |",
        f"| Sink degeneration Rs | {number(figures['degeneration'] / 1e3)} kOhm |",
        f"| Vref from the divider | {number(figures['vref'])} V |",
        f"| Shift sink current at 1.15 V, up current at 0.05 V | {number(sink['1.15'] * 1e6)} and "
        f"{number(up['0.05'] * 1e6)} uA |",
        f"| Error amplifier tail | {number(figures['amplifier'] * 1e6)} uA |",
        f"| Common-mode loop zero resistor and integrator | {number(figures['amplifier_zero'] / 1e3)} kOhm "
        f"and {number(figures['amplifier_integrator'] * 1e12)} pF |",
        f"| Kick plates from the integrator to each input, their share of a jump | "
        f"{number(figures['amplifier_kick'] * 1e12)} pF, {number(figures['kick_share'])} |",
        f"| Up kick plates from the up gate to each input | {number(figures['up_kick'] * 1e12)} pF |",
        f"| Follower, its pull-down and the detector's load at 0.6 V | "
        f"{number(figures['follower_by_input']['0.6'] * 1e6)}, {number(figures['pull_down_by_input']['0.6'] * 1e6)} "
        f"and {number(figures['detector_load_by_input']['0.6'] * 1e6)} uA |",
        f"| Input pair tail | {number(figures['tail'] * 1e6)} uA |",
        f"| Folding sink, output side and diode side | {number(figures['fold'] * 1e6)} and "
        f"{number(figures['fold_diode_side'] * 1e6)} uA |",
        f"| Folding sinks' source resistors, output side and diode side | "
        f"{number(figures['fold_degeneration'] / 1e3, 4)} and {number(figures['fold_degeneration_diode'] / 1e3, 4)} "
        f"kOhm |",
        f"| Output side's drop on its source resistor | {number(figures['fold_source_v'] * 1e3)} mV |",
        f"| fold_out and fold_diode, with gn | {number(figures['fold_node'])} and "
        f"{number(figures['fold_diode_side_node'])} V, {number(figures['gn'])} V |",
        f"| Folding sinks' Vds less vdsat | {number(figures['fold_headroom_v'] * 1e3)} mV |",
        f"| NMOS cascode gate vcn | {number(figures['vcn'])} V |",
        f"| Up sources' source resistor and its drop at 0.05 V | {number(figures['up_degeneration'] / 1e3)} "
        f"kOhm and {number(figures['up_source_v'] * 1e3)} mV |",
        f"| Miller capacitance Cc, both halves | {number(figures['cc'] * 1e12)} pF |",
        f"| Nulling resistance, both halves in parallel | {number(figures['rz'] / 1e3)} kOhm |",
        f"| Output quiescent current | {number(figures['quiescent'] * 1e6)} uA |",
    ]


def rule_table(rules, by_corner, margins, names):
    out = ["| Name | Limit | " + " | ".join(names) + " | Worst margin |",
           "|---|---|" + "---|" * len(names) + "---|"]
    for rule in rules:
        sense = "at least" if rule.sense == "min" else "at most"
        values = [number(by_corner[name][rule.figure] / rule.scale) for name in names]
        worst_corner, margin = margins[rule.name]
        out.append(f"| `{rule.name}` | {sense} {number(rule.limit / rule.scale)} {rule.unit} | "
                   + " | ".join(values) + f" | {number(margin)} {rule.unit} at {worst_corner} |")
    return out


def margin_table(rules, by_corner, margins, names):
    """Each rule's margin at every corner, in the rule's unit."""
    out = ["| Target | Value | " + " | ".join(names) + " | Worst margin |",
           "|---|---|" + "---|" * len(names) + "---|"]
    for rule in rules:
        sense = "at least" if rule.sense == "min" else "at most"
        cells = [number(rule.margin(by_corner[name][rule.figure])) for name in names]
        worst_corner, margin = margins[rule.name]
        out.append(f"| `{rule.name}` | {sense} {number(rule.limit / rule.scale)} {rule.unit} | "
                   + " | ".join(cells) + f" | {number(margin)} {rule.unit} at {worst_corner} |")
    return out


def offset_section(by_corner, measured):
    """The offset section: the model's sigma against the offset study's at the bench corner."""
    figures = by_corner[BENCH_CORNER]
    rows = offset_comparison(figures, measured)
    samples, first = measured["samples"], measured["first"]
    out = ["## Offset against the bench", "", TEXT["offset"].format(samples=samples, first=first), "",
           f"| Figure at {BENCH_CORNER} | Input (V) | Model sigma (mV) | Bench sigma, {samples} samples (mV) | "
           f"Model over bench | Bench sigma, first {first} samples (mV) |", "|---|---|---|---|---|---|"]
    for label, level, model, bench, early in rows:
        out.append(f"| {label} | {level:.1f} | {number(model * 1e3)} | {number(bench * 1e3)} | "
                   f"{model / bench:.2f} | {number(early * 1e3)} |")
    missed = offset_misses(rows)
    if missed:
        out += ["", f"The model lies further than {AGREEMENT:.0%} from the bench's {samples}-sample sigma on "
                + ", ".join(f"{label.lower()} at {level:.1f} V ({ratio:.2f} times)" for label, level, ratio in missed)
                + f", and within {AGREEMENT:.0%} on the other rows."]
    else:
        out += ["", f"The model lies within {AGREEMENT:.0%} of the bench's {samples}-sample sigma on every row."]
    wholes = [(level, model / early) for label, level, model, _, early in rows if label == "Whole offset"]
    out[-1] += (f" Against the first {first} seeds, whose sigma the offset row judges, the model's whole offset "
                f"is {' and '.join(f'{ratio:.2f}' for _, ratio in wholes)} times the bench's at "
                f"{' and '.join(f'{level:.1f}' for level, _ in wholes)} V.")
    out += ["", TEXT["offset_parts"], "",
            "| Part | " + " | ".join(f"Model at {level:.1f} V | Bench at {level:.1f} V | Model over bench"
                                   for level in OFFSET_POINTS) + " |",
            "|---|" + "---|---|---|" * len(OFFSET_POINTS)]
    apart = []
    for group in STUDY_GROUPS:
        cells = []
        for level in OFFSET_POINTS:
            model = model_group(figures["offset_sigma_by_part"][str(level)], group)
            bench = measured["sigma"][(group, level)]
            if bench > 0 and model > 0:
                ratio = f"{model / bench:.2f}"
                if abs(model / bench - 1) > AGREEMENT:
                    apart.append(f"{group} at {level:.1f} V ({ratio} times)")
            elif not MODEL_PARTS.get(group, True):
                ratio = "not modelled"
            else:
                ratio = "off"
            cells.append(f"{number(model * 1e3)} | {number(bench * 1e3)} | {ratio}")
        out.append(f"| {group} | " + " | ".join(cells) + " |")
    joined = ", ".join(apart[:-1]) + " and " + apart[-1] if len(apart) > 1 else "".join(apart)
    out += ["", (f"Of the groups, {joined} lie further than {AGREEMENT:.0%} from the bench, and the others "
                 f"within it." if apart else f"Every group lies within {AGREEMENT:.0%} of the bench.")
            + " A part marked off carries no current at that input."]
    return out


def markdown(design, by_corner, margins, results, corners, models, measured, benches):
    """doc/sizing.md for the drawn design and the map."""
    names = [corner.name for corner in corners]
    tt = by_corner[typical(corners).name]
    met = [rule.name for rule in ROWS if margins[rule.name][1] >= 0]
    missed = [rule.name for rule in ROWS if margins[rule.name][1] < 0]
    out = [f"*Generated by `{COMMAND}` (python3 -m wrasse.sizing.report) from wrasse.sizing; do not edit.*",
           "", "# Buffer sizing", ""]
    out += TEXT["design"]
    out += ["", "## Design", "", TEXT["quantities"], "", "| Quantity | Value |", "|---|---|"]
    out += quantity_rows(tt)
    out += ["", "## Devices", "", TEXT["devices"], "",
            "| Device | Kind | W or finger W (um) | L (um) | Fingers | Total W (um) | Value at tt | Role |",
            "|---|---|---|---|---|---|---|---|"]
    out += device_rows(design, models)
    out += ["", "## Binding rows", "", TEXT["rows"], ""]
    out += rule_table(ROWS, by_corner, margins, names)
    out += [""]
    if missed:
        out += [f"The model predicts that the design meets {listing(met)} and misses {listing(missed)} "
                "at their worst corners. The row `miss:sizing_closure` of `signoff/pending` stands for "
                "the rows that the model predicts missed."]
    else:
        out += [f"The model predicts that the design meets every binding row ({listing(met)})."]
    out += ["", "## Budget rules", "", TEXT["rules"], ""]
    out += rule_table(RULES, by_corner, margins, names)
    out += ["", TEXT["diagnostics"], "", "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
            "| Tail over Cc (V/us) | " + " | ".join(number(by_corner[name]["internal_slew"] / 1e6)
                                                   for name in names) + " |",
            "| Offset mean (mV) | " + " | ".join(number(by_corner[name]["offset_mean_v"] * 1e3)
                                                 for name in names) + " |",
            "| Folding sinks, output side less diode side (nA) | "
            + " | ".join(number(by_corner[name]["fold_balance"] * 1e9) for name in names) + " |",
            "| Load mirror, output side less diode side (nA) | "
            + " | ".join(number(by_corner[name]["load_balance"] * 1e9) for name in names) + " |"]
    out += ["", "## Design margin", "", TEXT["margins"], ""]
    out += margin_table(DESIGN_MARGINS, by_corner, margins, names)
    short = [rule for rule in DESIGN_MARGINS if margins[rule.name][1] < 0]
    out += ["", (f"The model predicts that {listing(rule.name for rule in short)} "
                 f"{'falls' if len(short) == 1 else 'fall'} short of {'its' if len(short) == 1 else 'their'} "
                 f"design target at the worst corner." if short else
                 "The model predicts that every binding row keeps its design target at every corner.")]
    out += [""] + bench_section(margins, by_corner, benches)
    out += [""] + offset_section(by_corner, measured)
    out += ["", "## Supply current", "", TEXT["supply"], "",
            "| Branch | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for branch in BRANCHES:
        out.append(f"| {branch} | " + " | ".join(number(by_corner[name]['branches'][branch] * 1e6)
                                                  for name in names) + " |")
    out.append("| Total | " + " | ".join(number(sum(by_corner[name]['branches'].values()) * 1e6)
                                          for name in names) + " |")
    loop = tt["loop_terms"]
    out += ["", "## Loop details at tt", "", TEXT["details"], "",
            "| Figure | Value |", "|---|---|",
            f"| Loop crossing at {tt['loop_worst_input']:g} V | {number(loop['crossing_hz'] / 1e6)} MHz |",
            f"| Output pole, phase at the crossing | {number(tt['p2_hz'] / 1e6)} MHz, "
            f"{number(loop['output_deg'])} deg |",
            f"| Pole of Rz into the first stage | {number(tt['p3_hz'] / 1e6)} MHz, "
            f"{number(loop['rz_pole_deg'])} deg |",
            f"| Folding pole | {number(tt['fold_pole_hz'] / 1e6)} MHz, {number(loop['fold_deg'])} deg |",
            f"| Bar's zero and pole, net lag at the crossing | {number(loop['adapter_zero_hz'] / 1e6)} and "
            f"{number(loop['adapter_pole_hz'] / 1e6)} MHz, {number(loop['adapter_deg'])} deg |",
            f"| Nulling zero | {number(tt['zero_hz'] / 1e6)} MHz, {number(loop['zero_deg'])} deg |",
            f"| Small-step settling to 2^-11, with the bars and with them shorted | "
            f"{number(tt['settle_bars_s'] * 1e9)} and {number(tt['settle_shorted_s'] * 1e9)} ns |"]
    out += [f"| Common-mode loop crossing and phase margin at {value:g} V | "
            f"{number(tt['cm_crossing_hz'][str(value)] / 1e6)} MHz, "
            f"{number(tt['cm_phase_by_input'][str(value)])} deg |" for value in CM_INPUTS]
    out += [f"| Common-mode jump {before:g} to {after:g} V | "
            f"{number(tt['cm_settle_by_jump'][f'{before}-{after}'] * 1e9)} ns |" for before, after in CM_JUMPS]
    out += [f"| Adapter 3-sigma offset at 1.0 V and at 0.2 V | {number(tt['adapter_offset_v'] * 1e3)} and "
            f"{number(tt['adapter_offset_up_v'] * 1e3)} mV |",
            f"| Pair and folding stage 3-sigma offset | {number(tt['pair_offset_v'] * 1e3)} and "
            f"{number(tt['stage_offset_v'] * 1e3)} mV |"]

    possible = feasible(results)
    closing = [item for item in possible if all(item[1][rule.name][1] >= 0 for rule in ROWS)]
    unsized = [item for item in results if item[1] is None]
    out += ["", "## Feasibility map", "", TEXT["map"], "",
            f"The map holds {len(results)} points. {len(unsized)} could not be sized, "
            f"{len(possible)} keep the shift sinks, the pair and the up path in range at every corner, and "
            f"{len(closing)} of those close every binding row."]
    if unsized:
        levels = sorted({point.vref for point, _, _ in unsized})
        out[-1] += (f" The points that could not be sized have Vref of "
                    f"{', '.join(f'{level:g}' for level in levels)} V, and the first of them reports that "
                    f"{unsized[0][2]}.")
    out += [""]
    if possible:
        point, best = best_point(results)
        out += [f"The feasible point with the largest least margin has R = {number(point.resistance / 1e3)} kOhm, "
                f"Vref = {point.vref:g} V, Cc = {point.cc * 1e12:g} pF and {point.quiescent * 1e6:g} uA of "
                f"output current. Its least binding margin is {number(binding_score(best) * 100)}% of its limit.",
                "", "| Row | Best worst-corner margin | At R, Vref, Cc, output current |", "|---|---|---|"]
        for name, (where, margin) in best_of_each(results).items():
            rule = next(item for item in ROWS if item.name == name)
            out.append(f"| `{name}` | {number(margin)} {rule.unit} | {number(where.resistance / 1e3)} kOhm, "
                       f"{where.vref:g} V, {where.cc * 1e12:g} pF, {where.quiescent * 1e6:g} uA |")
        missing, pairs = never_closed(results), conflicts(results)
        closing_text = f"No feasible point closes {listing(missing)}. " if missing else ""
        out += ["", closing_text + ("No two of the other binding rows exclude each other over the map."
                                    if not pairs else
                                    "These pairs of binding rows close at no feasible point of the map together: "
                                    + ", ".join(f"`{first}` and `{second}`" for first, second in pairs) + ".")]
    out += ["", "![Least binding margin over R and Cc](sizing_map.svg)", ""]
    out += ["## Closure", ""] + TEXT["closure"] + [""]
    out += ["## Model", ""] + TEXT["model"] + [""]
    return "\n".join(out)


TEXT = {
    "design": [
        "This page describes the rail-to-rail buffer that `cells/buffer.spice` draws, with every size "
        "taken from `wrasse/sizing/chosen.py`. The adapter shifts each input through a 2 um rppd bar with "
        "a cap_cmim feedforward capacitor across it, into shift sinks degenerated by rppd and, below "
        "Vref, up sources on rppd source resistors fed from the bias unit less a quarter of the sink "
        "current. Kick plates from the up sources' gate to both inputs move that gate with the inputs' "
        "common mode. An error amplifier with a series RC at its output drives the sinks' gates through a "
        "follower, and two more kick plates tie its integrator to the inputs. A starvation detector "
        "beside the follower turns on a pull-down of the gates once the follower runs out of current. A "
        "PMOS folded cascode, whose folding sinks sit on rppd source resistors and copy a degenerated "
        "diode of their own, and a class-AB output stage with split Miller compensation follow. The "
        "diode side's folding bar is longer than the output side's, to centre the offset that the "
        "output-side cascode's low headroom gives at the hot corners.",
        "",
        "Every figure on this page is a prediction of a hand model. `wrasse.sizing.gmid` builds gm/ID "
        "tables of `sg13_lv_nmos` and `sg13_lv_pmos` from ngspice operating-point sweeps at the seven "
        "corners of the specification, and `wrasse.sizing.buffer` predicts each binding row and budget "
        "rule from them and from the kit's rppd, cap_cmim and mismatch models. The buffer's benches in "
        "`benches/buffer/` measure the design, and where they differ from this page the benches hold.",
        "",
        "## Budget",
        "",
        "The thesis's budget (section 3.3.2) for N = 10 at 1 MS/s in unity gain, with 1 V steps "
        "and Cc = 0.8 pF for the tail current.",
        "",
        "| Figure | Value | Equation |",
        "|---|---|---|",
    ] + [f"| {figure.name} | {number(figure.value / figure.scale)} {figure.unit} | `{figure.equation}` |"
         for figure in budget.figures()],
    "quantities": "Values at tt and 27 C. Resistors and capacitors come from the kit's models at the drawn "
                  "sizes, and currents from the gm/ID tables, with the adapter's inputs at the values named.",
    "devices": "Every device of `wrasse/sizing/chosen.py`. MOS devices give the finger width, rppd bars and "
               "cap_cmim plates their drawn width and length.",
    "rows": "Each binding row of `signoff/buffer.limits.toml`, predicted at every corner in the row's unit. "
            "The margin is the distance inside the limit at the worst corner.",
    "rules": "The budget rules of the plan (wrasse architecture, section Sizing, Budget rules), predicted at "
             "every corner. The plan's phase margin rule is the `phase_margin` row above. "
             "`adapter_offset` is the adapter's 3-sigma offset at 1.0 V and `adapter_offset_up` the same "
             "through the up sources at 0.2 V. `sink_saturation` is Vref less I x Rs less vdsat at a 1.2 V "
             "input. `adapter_settling` is the slowest of the four common-mode jumps and `adapter_phase` "
             "the least common-mode loop margin at 0.05, 0.2, 1.0 and 1.15 V. `adapter_step` is the "
             "unity-gain small-step settling to 2^-11 with the bars over that with the bars shorted. "
             "`internal_slew` judges the slower edge of the slew prediction against the design target. "
             "`offset_mean` and `offset_sigma` are the rule on 300 samples, the mean from the folding "
             "sinks' and the load's differences and the larger sigma of the two inputs. `pair_range` (the "
             "pair's highest input less Vref) and `up_range` (the up current's reserve at 0.05 V) keep the "
             "model's operating point valid. The pair drive rule is not predicted, and the `drive` bench "
             "(`benches/buffer/drive.sp`) judges it at every corner.",
    "diagnostics": "The figures below carry no limit. The tail over Cc is the first stage's slew with the "
                   "whole tail steered and the Miller plates' far nodes at rest. It understates each edge, "
                   "because the node between each plate and its nulling bar moves during the slope (wrasse "
                   "architecture, Budget rules, Internal slew). The offset mean is the folding sinks' "
                   "difference less the load mirror's, over gm1, which the pair must cover.",
    "margins": "The plan's design margin asks every binding row to keep a margin on the schematic at every "
               "corner, because extraction adds capacitance on the output, the Miller and the shifted nodes. "
               "The table gives each target and the model's margin against it at every corner, in the "
               "target's unit. The specification's limits stay as they are.",
    "supply": "Each branch's supply current in uA with both inputs at 1.15 V, the top of the grid, at every "
              "corner. The `supply_current` row takes the highest total over the grid.",
    "details": "The terms behind the phase margin, the adapter's transfer and the common-mode loop, at tt.",
    "offset": "The offset bench (`benches/buffer/offset.sp`) measures the output less the input in unity "
              "gain. The offset study (`wrasse.study.offset`) runs it at tt_cold with mismatch on every "
              "device (the whole offset) and on one group of devices alone, {samples} samples each. Its "
              "figures are in `doc/sizing_offset_bench.toml`, which `python3 -m wrasse.sizing.report "
              "--measure-offset` writes. A sigma of {first} samples, the offset row's count, is known to "
              "about 13%, and the plan asks the model to fall within that of the bench. The last column "
              "gives the sigma of the first {first} seeds, which are the seeds of the offset row.",
    "offset_parts": "Each group of the study against the model's parts at tt_cold, sigma in mV. The study's "
                    "folding sinks and up sources hold their source resistors too, and its rest holds every "
                    "device that the other groups leave out, which the model does not count. The model's "
                    "load counts the load mirror without the cascodes, whose thresholds reach the output "
                    "through the load's and the folding sinks' output conductance.",
    "benches": "Each binding row's worst figure as the model predicts it and as the `signoff run "
               "signoff/buffer.toml` of this release measured it on the schematic, from "
               "`doc/sizing_bench.toml`, which `python3 -m wrasse.sizing.report --take-bench` writes from "
               "signoff's `spec/values.csv`. The model's offset is the magnitude of its mean plus 3 sigma, "
               "and the bench's the larger magnitude of the mean less and plus 3 sigma of the row's 30 samples.",
    "closure": [
        "The binding rows closed in three recorded attempts. A row that three recorded attempts and their "
        "analysis show out of reach may stand unmet at a release, and the project's own `cm_settling` "
        "row is such a row after attempt 3.",
        "",
        "Attempt 1 was the first sizing map. No point of it closed every binding row, and the drawn "
        "buffer of the previous release came from it. On that netlist (commit 0d27a57) the benches met "
        "gain, UGB, phase margin and supply current at all seven corners. The offset bench, written in "
        "attempt 2, gave -12.6 mV at tt, -13.6 mV at ss_cold and -11.9 mV at ff_hot at 0.2 V, and the "
        "slew bench 5.18 to 8.76 V/us rising and 5.26 to 6.25 V/us falling (`signoff sim "
        "signoff/buffer.toml offset --schematic` and `slew`, on that netlist).",
        "",
        "Attempt 2 measured every binding row on the schematic and redrew the parts that the offset "
        "bench's split by part pointed at (`doc/buffer.md` of that release, Offset budget).",
        "",
        "| Change | Row it serves |",
        "|---|---|",
        "| Up sources 2/4 um x 4 on 55 kOhm rppd source resistors, their diode and replica on four times "
        "that | `offset` at 0.2 V, where the undegenerated up sources gave 8.6 mV of 3 sigma |",
        "| Folding sinks on 5.6 kOhm rppd source resistors, fed by a degenerated diode of their own, and "
        "vcn raised by the same 50 mV | `offset`, where the folding sinks gave 6.6 mV of 3 sigma |",
        "| Input pair 5/2 um x 4 instead of x 2 | `offset`, through the pair's area and the gain that refers "
        "the folding stage to the input |",
        "| Miller capacitors 21.5 x 21.5 um instead of 18 x 18, nulling resistors 270 squares instead of "
        "300 | `phase_margin`, which the wider pair's higher UGB took down to 46 deg at ff_hot |",
        "",
        "With these changes the `signoff run signoff/buffer.toml` of that release met `dc_gain`, `ugb`, "
        "`phase_margin`, `supply_current` and `offset` at all seven corners. `slew_rise` missed with "
        "4.78 V/us at ss_hot and `slew_fall` with 5.26 V/us at ss_hot, against 8 V/us, because the first "
        "stage's 9 uA into both Miller capacitors gave about 6.5 V/us and the pair's gates left its "
        "window on every edge while the common-mode loop settled.",
        "",
        "Within attempt 2 these levers were tried on copies of `wrasse/sizing/chosen.py` with `signoff "
        "sim ... --schematic` at the seven corners, and none was kept. They are not committed.",
        "",
        "| Lever | Result |",
        "|---|---|",
        "| Folding sinks of 11 units, above the 10 uA tail, on attempt 1's design | `slew_fall` at least "
        "5.86 V/us and `slew_rise` at least 5.10 V/us, `phase_margin` 54.8 deg at ff_hot |",
        "| Attempt 2 with 111 kOhm up source resistors and 18 x 18 um Miller capacitors | `phase_margin` "
        "46.0 deg at ff_hot, `slew_rise` at least 5.47 V/us |",
        "| A first attempt 2 variant with folding sinks of 11 units on 100 mV of degeneration, and a longer "
        "output sink and load mirror | `phase_margin` 33.6 deg at ff_hot and a systematic offset that took "
        "the row to 16.5 mV |",
        "| Attempt 2 with up source resistors of 111 kOhm | the common-mode loop's settling run void at "
        "four corners, since the up path's slow tail outlasts the hold |",
        "",
        "Attempt 3 took the three changes of the slew studies and the common-mode loop's levers of the two "
        "studies that followed them, then redrew the parts that the offset and the design margins pointed "
        "at. Every figure of this attempt comes from `signoff run signoff/buffer.toml` or `signoff sim` on "
        "the schematic at the seven corners, on the committed netlist or on a copy of it with one lever "
        "changed, except where an operating point at zero mismatch or a deck outside the project is "
        "named. The copies and those decks are not committed.",
        "",
        "| Change | Row it serves |",
        "|---|---|",
        "| Kick plates 5.4 x 5.4 um from the integrator `zero` to `inp` and `inn`, the integrator 23.1 x "
        "23.1 um and its resistor 300 squares, which keeps the zero | `slew_rise`, `slew_fall`, "
        "`cm_settling` |",
        "| Output devices and their replicas at L = 0.5 um, the output sink 1.75/0.5 um | `phase_margin`, "
        "and the offset's mean through the output sink's gate voltage |",
        "| Miller plates 20 x 20 um instead of 21.5 x 21.5 um | `slew_rise`, `slew_fall` |",
        "| A class-AB follower: a starvation detector 2/1 um with a 2/2 um load from `vbp` and a 0.6/1 um "
        "pull-down, the follower 4.5/1 um over one 1/4 um finger of mirrored pull-down | `cm_phase_margin`, "
        "`cm_settling` |",
        "| Kick plates 10 x 10 um from the up sources' gate to `inp` and `inn` | `cm_settling` |",
        "| The Vref divider three times as long at the same ratio | `supply_current`, which pays for the "
        "pull-down |",
        "| Shift sinks 5.6/4.5 um fingers instead of 5/4 um, their bars 4 um wide at the same squares | "
        "`offset` |",
        "| Folding sinks 10/2.5 um fingers on 5 um bars, the diode side's bar 0.5% longer | `offset`, its "
        "sigma and its mean |",
        "",
        "The `signoff run signoff/buffer.toml` of attempt 3 (commit 3c6fef0) met every binding row at the "
        "seven corners, and each kept the plan's design margin: supply current 78.5 uA at most against 79, "
        "phase margin 58.0 deg at least against 57, slew 9.49 and 9.10 V/us at least against 8.5, DC gain "
        "70.4 dB at least against 67 and UGB 6.02 MHz at least against 5.5. The offset's 30 samples give "
        "-5.81 mV at worst (ff_hot, 1.0 V), and 300 samples give -4.86 mV, with every mean within 0.5 mV "
        "but a sigma of 1.45 to 1.50 mV at 1.0 V against the plan's 1.4 mV (`doc/buffer.md`, Offset).",
        "",
        "These levers were tried on the way, on copies of the netlist as it stood then, and each figure is "
        "the worst of the seven corners unless a corner is named.",
        "",
        "| Lever | Result | Kept |",
        "|---|---|---|",
        "| Output sink 1.25/0.5 um, the replica in proportion | offset mean at ff_hot and 1.0 V from -1.58 "
        "to -0.89 mV at an operating point, but the output's quiescent current fell by 5 uA and "
        "`phase_margin` to 50.0 deg at ff_hot | no |",
        "| Output source 15/0.5 um with its replica | `phase_margin` at ss_cold down to 55.5 to 58.2 deg, "
        "since the cold corners' UGB rose to 13.9 to 15.1 MHz | no |",
        "| Output sink 1.75/0.5 um with 20 x 20 um Miller plates | `phase_margin` 58.95 deg, slew 9.06 "
        "V/us, supply 77.7 uA | yes |",
        "| Input pair of twice the area at the same W/L | 300-sample offset -5.46 mV against -5.63 mV, "
        "`ugb` 4.69 MHz at tt_hot and `phase_margin` 51.7 deg at ff_hot, since the gates load the shifted "
        "nodes | no |",
        "| Load mirror of twice the area | 300-sample offset -5.55 mV, `phase_margin` 50.7 deg at ff_hot | "
        "no |",
        "| Folding sinks of twice the area again | 300-sample offset -5.38 mV, `phase_margin` 56.6 deg at "
        "ff_hot | no |",
        "| Shift sinks of 1.3 times the area | 300-sample offset -5.32 mV, rows kept | yes |",
        "| Shift sinks of 1.56 times the area | 300-sample offset -5.08 mV, `cm_phase_margin` 55.2 deg and "
        "`slew_fall` 8.80 V/us, from the gates' load on `gx` | no |",
        "| Vref 0.40 V from the divider's ratio | 300-sample offset -5.59 mV, no gain alone | no |",
        "| The diode side's fold bar 0.5% longer | mean within -0.48 to +0.44 mV at every corner and input, "
        "300-sample offset -4.83 mV | yes |",
        "| Pull-down 0.6/1 um without the follower's changes | supply 79.75 uA at ff_hot, over the 79 uA "
        "margin | no |",
        "",
        "The common-mode loop's levers were run on copies of attempt 3's netlist, each with one change.",
        "",
        "| Lever | Change | Worst jump (ns) | Jumps over 150 ns | Least `cm_phase_margin` (deg) | Other rows |",
        "|---|---|---|---|---|---|",
        "| none, attempt 3's netlist | | 287 | 8 of 28 | 71.4 | every design margin kept |",
        "| Kick plates matched to the integrator's move per volt of common mode | a kick share of 0.35, plates "
        "10.18 um and the integrator 19.62 um, the area on `zero` kept | 431 | 28 of 28 | 71.5 | margins "
        "kept |",
        "| No class-AB output | detector, its load and the pull-down removed, the follower 4/1 um over two "
        "1/4 um fingers | 403 | 27 of 28 | 50.0 at ff_cold | `slew_fall` 8.72 V/us at ss_hot |",
        "| Faster shifted node | bars 1 x 425 um, half the capacitance at the same squares | 274 | 10 of 28 "
        "| 73.8 | `phase_margin` 57.0 deg at ss_cold, and the bars' offset share doubles with their area |",
        "| Smaller integrator, zero kept | area on `zero` divided by 1.3, its resistor 390 squares | 310 | "
        "8 of 28 | 61.5 | margins kept |",
        "| Stronger source path | the up diode 1/4 um on a bar twice as long, so the sources reach twice the "
        "current | 492 | 18 of 28 | 68.0 | margins kept, supply unchanged |",
        "",
        "The class-AB output is the lever that the loop's margin needs. Without it the margin falls to "
        "50.0 deg, and with it every jump but one settles faster. A deck outside the project, the "
        "`adapter` bench's four jumps with the follower's device currents saved, gave peaks of 10.4 uA or "
        "more into and out of `gx` at every corner, the plan's 10 uA. The kick matched to the integrator's "
        "move overdrives the integrator on the rising jumps, as the common-mode loop study found. The "
        "faster shifted node and the smaller integrator each trade one jump against another.",
        "",
        "`cm_settling` misses on 8 of 28 jumps, 6 of them the 0.6 V to 0.1 V jump at 210 to 287 ns. On "
        "that jump the sinks turn off within the edge, and the up sources alone must lift the shifted "
        "common mode by about 0.3 V through the shifted node's capacitance. The up kick plates turn them "
        "on within the edge, but their current rises only to a few times the 1 uA unit that sets them. "
        "Doubling their reach costs no supply, since the supply peaks at high inputs where the sources "
        "are off, but it makes the 0.6 V to 0.1 V jump slower at the hot corners (329 to 387 ns) and the "
        "other jumps slower too, because the sources overshoot and only their diode brings `up_gate` "
        "back, as the class-AB study outside the project found. A source path with a class-AB return "
        "was not drawn. The row stands unmet after this third attempt, as `miss:cm_settling` with this "
        "analysis and its best figure, 287 ns.",
        "",
        "The offset row then took its third attempt, on 300 samples. The plan's rule asks for a mean within "
        "0.5 mV and a sigma of at most 1.4 mV at every corner and input, and attempt 3's netlist gave "
        "sigmas of 1.45 to 1.50 mV at 1.0 V. The shift sinks carried 55% of the variance at tt and 1.0 V "
        "in a reduced run of `make offset-shares` (100 samples), "
        "and their degeneration already takes the headroom that Vref leaves at the top of the input "
        "range, so their area is the lever. These levers were run on copies of attempt 3's netlist with "
        "`signoff sim ... --schematic` at the seven corners, the offset on 300 samples, and each figure is "
        "the worst of the seven corners unless a corner is named.",
        "",
        "| Lever | Offset sigma at worst (mV) | Other rows | Kept |",
        "|---|---|---|---|",
        "| Shift sinks 7/4.5 um fingers, 1.25 times the area, the replica in proportion | 1.421 at ff_cold "
        "and 1.0 V | design margins kept, `cm_phase_margin` 68.5 deg, worst jump 367 ns | no |",
        "| The same with Vref 0.40 V from the divider's ratio and the sinks' bars 12% longer | 1.346 | "
        "`pair_tail` 75.4% at ss_hot, `slew_rise` 8.96 V/us at ss_hot, worst jump 418 ns | no |",
        "| The same 1.25 times with folding sinks of 1.5 times the area | not run, the model gives 1.344 at "
        "1.0 V | `phase_margin` 57.1 deg and `pair_tail` 80.6% at ss_hot | no |",
        "| Shift sinks 8.4/4.5 um fingers, 1.5 times the area, the replica in proportion | 1.364 at ff_hot "
        "and 1.0 V | design margins kept, `cm_phase_margin` 65.3 deg, `pair_tail` 80.4%, worst jump 378 ns "
        "(1.1 V to 0.6 V at ss_hot) | yes |",
        "| 1.5 times, with the pull-down 0.8/1 um | not run, the change lies in the error amplifier | supply "
        "78.5 uA, worst jump 368 ns | no |",
        "| 1.5 times, with the detector's load 2/2.5 um | not run, the change lies in the error amplifier | "
        "`pair_tail` 79.7% at ss_hot | no |",
        "| 1.5 times, with kick plates 4.8 or 6 um, the `adapter` bench alone at tt, ss_hot and ff_cold | not run, the "
        "change lies in the error amplifier | 1.1 V to 0.6 V jump at ss_hot 368 and 388 ns | no |",
        "| 1.5 times, with the loop's zero resistor 270 squares, the `adapter` bench alone at tt, ss_hot and "
        "ff_cold | not run, the change lies in the error amplifier | 1.1 V to 0.6 V jump at ss_hot 407 ns | no |",
        "| 1.5 times, with the loop's zero resistor 330 squares | this release, see "
        "`doc/buffer_offset_shares.md` | worst jump 298 ns, "
        "`cm_phase_margin` 63.4 deg, `pair_tail` 80.5% | yes |",
        "| 1.5 times, zero resistor 330 squares and kick plates 4.8 um | not run, the change lies in the "
        "error amplifier | `pair_tail` 79.9% at "
        "ss_hot | no |",
        "",
        "The larger sinks load `gx` with half as much gate again. The 1.1 V to 0.6 V jump at ss_hot then "
        "overshot by 10.8 mV after its fast recovery, just past the 10 mV band, and the integrator's slow "
        "tail added 250 ns. The zero resistor of 330 squares keeps that overshoot inside the band. The "
        "`signoff run signoff/buffer.toml` of this release meets every binding row at the seven corners "
        "with the plan's design margins: supply current 78.0 uA at most, phase margin 57.8 deg, slew 9.41 "
        "and 9.06 V/us, DC gain 70.4 dB and UGB 5.91 MHz at least. Its 30 offset samples give -5.46 mV at "
        "worst (ff_hot, 1.0 V), and `make offset-shares` gives the 300-sample figures and each group's "
        "share (`doc/buffer_offset_shares.md`).",
    ],
    "map": "The map is a study of the same circuit. It sweeps R over 55 to 140 kOhm, Vref over 0.325 "
           "to 0.425 V, Cc over 0.6 to 1.2 pF and the output quiescent current over 12 to 24 uA, scales "
           "the drawn design to each point and predicts it at every corner. Each point keeps 2 um bars "
           "with R Cf of the drawn design, sinks at the drawn current density that take as much "
           "degeneration as the sink saturation rule allows at 125 C on bars of the drawn width, enough "
           "up-path units for 1.3 times the bar current at 0.05 V with up source resistors of the drawn "
           "I x R, Miller plates of Cc with the drawn Rz Cc, a tail of the drawn I_tail / Cc with the "
           "drawn folding branch current on folding source resistors of the drawn I x R, the diode "
           "side's bar as much longer as drawn, and output devices scaled with the quiescent current. "
           "The pair, the folding diode, the load mirror, the up sources, the error amplifier with its "
           "kick plates, the follower with its starvation detector, the up kick plates and the Vref "
           "divider's total resistance keep their drawn sizes at every point.",
    "model": [
        "- Bias currents are copies of the ibias diode and its PMOS copy at each device's own Vds, from "
        "the tables. Vds and Vsb are clipped to the tables' 0.1 to 0.6 V and 0 to 0.4 V, except for the "
        "devices named below that run below 0.1 V, whose current there is scaled by "
        "1 - exp(-3 Vds / vdsat).",
        "- The output quiescent current solves both translinear loops of the class-AB stage, with the "
        "floating devices splitting the output side's folding branch current between them.",
        "- The folding stage and its load are solved side by side. Each cascode's source is the voltage "
        "at which it carries its branch current with its own drain: the diode side's on the load "
        "mirror's gate, the output side's on gn (the output sink's Vgs from the class-AB loop) for the "
        "NMOS cascode and on gp for the PMOS one. "
        "fold_out therefore sits below fold_diode, most at the hot corners. Each folding sink carries its "
        "own bar's current, and the output side's sink gains its degenerated output conductance times "
        "the difference of the two nodes. The load runs close to triode, so the output side's cascode "
        "shift moves its current too. The pair covers the folding sinks' difference less the load's, "
        "and this over gm1 is the offset's mean. `tests/test_sizing.py` holds both differences at ff_hot "
        "and 0.6 V within 30% of an ngspice operating point. The tables' Vds grid is 0.1 V apart where "
        "the folding sinks sit, so at the other corners the mean is a coarser estimate.",
        "- The adapter's sink current at each input solves the node's balance with the up path, whose "
        "current is four times the ibias unit less a quarter of the sink current. A degenerated sink has "
        "Gm = gm / (1 + (gm + gmb) Rs) and its output conductance falls by the same factor.",
        "- The follower's current solves its starvation detector's balance. The detector shares the "
        "follower's gate and source, and its drain (starve) rises until the pull-down takes enough from "
        "gx that the follower's Vgs lets the detector carry its PMOS load's current. The follower then "
        "carries its sink and the pull-down, less the detector's current. The tables are per um of a "
        "10 um wide device, so the 2 um detector and the 0.6 um pull-down keep the tables' thresholds. "
        "`tests/test_sizing.py` holds the follower, the pull-down and the detector at tt and 1.0 V within "
        "10% of an ngspice operating point. At 0.2 V the model's pull-down carries about half of what "
        "ngspice gives, a listed miss (`miss:sizing_detector`).",
        "- The bar with its feedforward capacitor passes (1 + s R Cf) / (1 + R g + s R (Cf + Cn)), a zero "
        "at 1 / (2 pi R Cf) and a pole at 1 / (2 pi R (Cf + Cn)). Above both it attenuates by "
        "Cf / (Cf + Cn), which the UGB carries. Cn counts half the pair's gate, since its source follows "
        "half of a differential signal, half the bar's own capacitance, the error amplifier's gate, the "
        "sink's and up source's drains at 0.8 fF per um, and 30 fF of wiring.",
        "- The two Miller halves act as 2 Cc in series with Rz / 2. The open-loop gain has the dominant "
        "pole, the output pole, the pole of Rz into the first stage's output, the folding pole and the "
        "nulling zero. The output carries the load, its drains and one kick plate of each pair, whose "
        "other ends sit on zero and on the up gate. The UGB is where this gain with the bar falls "
        "through 1, and the phase margin is 90 deg less the output, Rz and folding poles and the bar's "
        "net lag, plus the nulling zero.",
        "- The common-mode loop is the error amplifier's gm into its output conductance and series RC, "
        "the follower into the sinks' gates, the sinks' Gm and the node R against Cf + Cn, not Cn alone. "
        "The integrator is the plate with both kick plates, whose far ends sit on the inputs at AC "
        "ground. gx follows e through (gm_F + B A gm_D) / (G_x + s C_x + B A (gm_D + gmb_D + gds_D)), "
        "with A = 1 / (g_L + gds_D + s C_s) at starve and B = gm_P + g_L + s C_s, where F is the "
        "follower, D the detector, L its load and P the pull-down, so at low frequency gx follows through "
        "the detector's own source-follower gain. Below Vref the up path adds the same current through "
        "two mirror gates, each a pole, and the up gate carries both up kick plates. Each jump's settling "
        "adds the time for the error amplifier's tail current to move the integrator by the change of "
        "the sinks' gate voltage less the kick plates' share of the jump, 2 Ck / (Cz + 2 Ck), and on "
        "the way down at least the time for the follower's sink and the fully driven pull-down to move "
        "the gates, to the linear settling from the share of the jump that Cf couples onto vip. This is "
        "an estimate, and the `adapter` bench is the measurement.",
        "- The adapter's offset is 3 sqrt(2) R times the spread of the bar current: the sink current with "
        "its threshold term sigma(VT) / (I Rs + I / gm), its beta term over 1 + gm Rs and its resistor's "
        "term, the up source's current below Vref with the same three terms on its own source resistor, "
        "and the bar's own sigma. A resistor's term is its relative sigma times gm Rs / (1 + gm Rs). The "
        "binding offset adds the pair and the folding stage referred to the input, the folding sinks "
        "with the same three terms on their source resistors, their diode's gate shared, and takes the "
        "magnitude of the mean plus 3 sigma at the worse input.",
        "- The folding sinks, the up sources, their diodes and the NMOS cascode diode sit on source "
        "resistors. Each diode's gate is its Vgs at a Vsb of I Rs plus I Rs, and each copy solves "
        "Vgs + I Rs for that gate, so vcn rises by its diode's drop and the folding sinks' Vds is the "
        "folding node less their drop. The up path's ibias unit works into the up gate, which the up "
        "diode's resistor pulls down. A degenerated device's output conductance falls by "
        "1 + (gm + gmb) Rs, and its noise current is the shift sinks' form.",
        "- The noise counts both bars, the sinks and the up sources, all through R and shaped by the pole "
        "of R (Cf + Cn), and the pair with its folding stage over pi/2 times the UGB, at inputs of 0.05, "
        "0.6 and 1.15 V. Each device adds 4kT x 2/3 x gm and flicker noise is left out. A sink's source "
        "resistor moves its source against the gate and the body, so its noise reaches the drain through "
        "gm + gmb.",
        "- Slew on each edge is the smaller of the tail over Cc and the output device's current at a gate "
        "drive of 1 V with 0.3 V across it, over the load, Cc, the output's drains and the kick plates "
        "on out.",
        "- The supply current adds ibias and its copies, the Vref divider, the error amplifier and its "
        "follower with the pull-down's current, the starvation detector's load, the sink replica, the "
        "input-node sources at the sinks' current, the up path with its replica, both folding sinks, the "
        "output's quiescent current and both class-AB bias stacks, at every input of the grid. The "
        "input-node sources at the top input are taken at 0.1 V across them, which overstates their "
        "current there.",
    ],
}


USAGE = "usage: python3 -m wrasse.sizing.report [FOLDER] | --measure-offset [SAMPLES] | --take-bench [VALUES]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--measure-offset"]:
        if len(argv) > 2 or (len(argv) == 2 and not argv[1].isdigit()):
            print(USAGE, file=sys.stderr)
            return 2
        try:
            measure_offset(int(argv[1]) if len(argv) == 2 else BENCH_SAMPLES)
        except (SizingError, RuntimeError) as error:
            print(f"sizing: FAIL {error}")
            return 1
        return 0
    if argv[:1] == ["--take-bench"]:
        if len(argv) > 2:
            print(USAGE, file=sys.stderr)
            return 2
        try:
            take_bench(argv[1] if len(argv) == 2 else SIGNOFF_VALUES)
        except SizingError as error:
            print(f"sizing: FAIL {error}")
            return 1
        return 0
    if len(argv) > 1 or any(argument.startswith("-") for argument in argv):
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(argv[0]) if argv else DEFAULT
    start = time.monotonic()
    corners = read_corners()
    tables, models = Tables(folder, corners), Models()
    print("sizing: budget")
    for figure in budget.figures():
        print(f"  {figure.line()}")
    try:
        print(f"sizing: measured offset figures from {MEASURED.relative_to(ROOT)}")
        measured = read_measured()
        print(f"sizing: bench figures from {BENCHES.relative_to(ROOT)}")
        benches = read_bench()
        design = chosen_design()
        print("sizing: the drawn design at every corner")
        by_corner, margins = evaluate(design, tables, models)
        drawn = point_of(by_corner[typical(corners).name])
        for rule in ROWS + RULES + DESIGN_MARGINS:
            corner, margin = margins[rule.name]
            print(f"  {rule.name:<18} worst margin {margin:8.3g} {rule.unit} at {corner}")
        for label, level, model, bench, _ in offset_comparison(by_corner[BENCH_CORNER], measured):
            print(f"  offset sigma, {label.lower()} at {level:g} V: model {model * 1e3:.3g} mV, "
                  f"bench {bench * 1e3:.3g} mV ({model / bench:.2f} times)")
        print(f"sizing: map over {len(RESISTANCES) * len(VREFS) * len(CAPACITORS) * len(QUIESCENTS)} points "
              f"on {WORKERS} workers")
        results = sweep(folder)
    except (SizingError, TableError, ModelError) as error:
        print(f"sizing: FAIL {error}")
        return 1
    (folder / "buffer.json").write_text(json.dumps(design_json(design, by_corner, margins), indent=1) + "\n")
    (ROOT / "doc" / "sizing.md").write_text(markdown(design, by_corner, margins, results, corners, models,
                                                      measured, benches))
    (ROOT / "doc" / "sizing_map.svg").write_text(svg_map(results, drawn))
    print(f"sizing: wrote {folder / 'buffer.json'}, doc/sizing.md and doc/sizing_map.svg "
          f"in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
