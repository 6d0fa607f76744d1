"""Feasibility map and sizing report"""

import itertools
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import budget
from .buffer import (COMPARED, ROWS, RULES, Point, SizingError, Tables, binding_score, evaluate,
                     rule_margins, size, structural)
from .corners import read as read_corners
from .devices import Models
from .gmid import DEFAULT, TableError

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make sizing"
WORKERS = 4

# Sweep of the feasibility map
RESISTANCES = (35e3, 40e3, 45e3, 50e3, 55e3, 60e3, 65e3, 70e3, 75e3)
VREFS = (0.25, 0.30, 0.35, 0.40, 0.45)
CAPACITORS = (0.8e-12, 1.0e-12, 1.2e-12, 1.5e-12, 2.0e-12)
QUIESCENTS = (10e-6, 13e-6, 16e-6, 20e-6, 24e-6)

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
    """The sized points that keep the sinks and the pair in saturation."""
    return [(point, margins) for point, margins, error in results
            if margins is not None and structural(margins)]


def choose(results):
    """The feasible point whose least binding margin is largest; a tie goes to the lower supply current."""
    found = feasible(results)
    if not found:
        raise SizingError("no point of the map keeps the shift sinks and the pair in saturation")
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


def conflicts(results):
    """Pairs of binding rows that no feasible point closes together."""
    closed = [{rule.name for rule in ROWS if margins[rule.name][1] >= 0}
              for _, margins in feasible(results)]
    found = []
    for first, second in itertools.combinations([rule.name for rule in ROWS], 2):
        if not any(first in rows and second in rows for rows in closed):
            found.append((first, second))
    return found


# Views
def design_json(design, by_corner, margins):
    """The chosen design as a JSON-ready dictionary in SI units, sizes in um."""
    return {
        "generated": f"by '{COMMAND}' (python3 -m wrasse.sizing.report); do not edit",
        "point": asdict(design.point),
        "rz": design.rz,
        "tail": design.tail,
        "branch": design.branch,
        "shift_high": design.shift_high,
        "shift_low": design.shift_low,
        "degeneration": design.degeneration,
        "devices": {name: asdict(device) for name, device in design.devices.items()},
        "corners": by_corner,
        "margins": {name: {"corner": corner, "margin": margin} for name, (corner, margin) in margins.items()},
    }


def svg_map(results, chosen):
    """A small SVG of the least binding margin over R and Cc at the chosen Vref and quiescent current."""
    cell, left, top = 64, 90, 40
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{left + cell * len(RESISTANCES) + 20}" '
             f'height="{top + cell * len(CAPACITORS) + 60}" font-family="sans-serif" font-size="12">',
             f'<text x="{left}" y="20">Least binding margin, % of its limit, at Vref = '
             f'{chosen.vref:g} V and {chosen.quiescent * 1e6:g} uA of output current</text>']
    table = {(point.resistance, point.cc): margins for point, margins, _ in results
             if point.vref == chosen.vref and point.quiescent == chosen.quiescent}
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
            edge = ' stroke="black" stroke-width="3"' if (resistance, capacitor) == (chosen.resistance, chosen.cc) \
                else ' stroke="white"'
            lines.append(f'<rect x="{x}" y="{y}" width="{cell}" height="{cell}" fill="{colour}"{edge}/>')
            lines.append(f'<text x="{x + cell / 2}" y="{y + cell / 2 + 4}" text-anchor="middle">{label}</text>')
    for row, capacitor in enumerate(CAPACITORS):
        y = top + (len(CAPACITORS) - 1 - row) * cell
        lines.append(f'<text x="{left - 8}" y="{y + cell / 2 + 4}" text-anchor="end">'
                     f'{capacitor * 1e12:g} pF</text>')
    lines.append(f'<text x="{left + cell * len(RESISTANCES) / 2}" y="{top + cell * len(CAPACITORS) + 40}" '
                 f'text-anchor="middle">shift resistor R; rows are Cc; the framed cell is the chosen point</text>')
    lines.append("</svg>")
    return f"<!-- Generated by '{COMMAND}' (python3 -m wrasse.sizing.report); do not edit. -->\n" \
        + "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def markdown(design, by_corner, margins, results, corners):
    """doc/sizing.md for the chosen design and the map."""
    point = design.point
    names = [corner.name for corner in corners]
    out = [f"*Generated by `{COMMAND}` (python3 -m wrasse.sizing.report) from wrasse.sizing; do not edit.*",
           "", "# Buffer sizing", ""]
    out += TEXT["design"]
    out += ["", "## Budget", "", TEXT["budget"], "", "| Figure | Value | Equation |", "|---|---|---|"]
    for figure in budget.figures():
        out.append(f"| {figure.name} | {number(figure.value / figure.scale)} {figure.unit} | "
                   f"`{figure.equation}` |")
    out += ["", "## Chosen point", "", TEXT["chosen"], "",
            "| Quantity | Value |", "|---|---|",
            f"| Shift resistor R | {number(point.resistance / 1e3)} kOhm |",
            f"| Vref | {number(point.vref)} V |",
            f"| Cc | {number(point.cc * 1e12)} pF |",
            f"| Nulling resistor Rz | {number(design.rz / 1e3)} kOhm |",
            f"| Output quiescent current | {number(point.quiescent * 1e6)} uA |",
            f"| Tail current | {number(design.tail * 1e6)} uA |",
            f"| Folding branch current | {number(design.branch * 1e6)} uA |",
            f"| Shift current at 1.15 V and at 0.05 V | {number(design.shift_high * 1e6)} and "
            f"{number(design.shift_low * 1e6)} uA |",
            f"| Sink degeneration | {number(design.degeneration * 1e3)} mV |",
            "", "## Device sizes", "", TEXT["sizes"], "",
            "| Device | Kind | W (um) | L (um) | Fingers | Copies | Current at tt (uA) | Role |",
            "|---|---|---|---|---|---|---|---|"]
    for device in design.devices.values():
        out.append(f"| `{device.name}` | {device.kind} | {device.width:g} | {device.length:g} | "
                   f"{device.fingers} | {device.count} | {number(device.current * 1e6)} | {device.note} |")
    for heading, first, text, rules in (("Binding rows", "Row", TEXT["rows"], ROWS),
                                        ("Budget rules", "Rule", TEXT["rules"], RULES)):
        out += ["", f"## {heading}", "", text, "",
                f"| {first} | Limit | " + " | ".join(names) + " | Worst margin |",
                "|---|---|" + "---|" * len(names) + "---|"]
        for rule in rules:
            sense = "at least" if rule.sense == "min" else "at most"
            values = [number(by_corner[name][rule.figure] / rule.scale) for name in names]
            worst_corner, margin = margins[rule.name]
            out.append(f"| `{rule.name}` | {sense} {number(rule.limit / rule.scale)} {rule.unit} | "
                       + " | ".join(values) + f" | {number(margin)} {rule.unit} at {worst_corner} |")
    for name, unit, about, hot_only in COMPARED:
        values = [number(rule_margins(by_corner[corner.name])[name])
                  if corner.temp >= 125 or not hot_only else "" for corner in corners]
        worst_corner, margin = margins[name]
        out.append(f"| `{name}` | {about} at least 0 {unit} | " + " | ".join(values)
                   + f" | {number(margin)} {unit} at {worst_corner} |")
    possible = feasible(results)
    closing = [item for item in possible if all(item[1][rule.name][1] >= 0 for rule in ROWS)]
    unsized = [item for item in results if item[1] is None]
    out += ["", "## Feasibility map", "", TEXT["map"], "",
            f"The map holds {len(results)} points. {len(unsized)} could not be sized, "
            f"{len(possible)} keep the shift sinks and the pair in saturation at every corner, and "
            f"{len(closing)} of those close every binding row.", "",
            "| Row | Best worst-corner margin | At R, Vref, Cc, output current |", "|---|---|---|"]
    for name, (where, margin) in best_of_each(results).items():
        rule = next(item for item in ROWS if item.name == name)
        out.append(f"| `{name}` | {number(margin)} {rule.unit} | {number(where.resistance / 1e3)} kOhm, "
                   f"{where.vref:g} V, {where.cc * 1e12:g} pF, {where.quiescent * 1e6:g} uA |")
    pairs = conflicts(results)
    out += ["", "No two binding rows exclude each other over the map." if not pairs else
            "These pairs of binding rows close at no point of the map together: "
            + ", ".join(f"`{first}` and `{second}`" for first, second in pairs) + "."]
    if not closing:
        failing = [rule.name for rule in ROWS if margins[rule.name][1] < 0]
        out += ["", "No point of the map closes every binding row, so the chosen point is the one that "
                "misses least, and it misses " + listing(failing) + ". "
                + TEXT["attempt"]]
    out += ["", "![Least binding margin over R and Cc](sizing_map.svg)", ""]
    out += ["## Model", ""] + TEXT["model"] + [""]
    return "\n".join(out)


def listing(names):
    """Code names joined as an English list."""
    quoted = [f"`{name}`" for name in names]
    if len(quoted) < 3:
        return " and ".join(quoted)
    return ", ".join(quoted[:-1]) + " and " + quoted[-1]


TEXT = {
    "design": [
        "This page sizes the rail-to-rail buffer from equations and from the kit's own devices. "
        "`wrasse.sizing.budget` recomputes the thesis's budget, `wrasse.sizing.gmid` builds gm/ID "
        "tables of `sg13_lv_nmos` and `sg13_lv_pmos` from ngspice operating-point sweeps at the seven "
        "corners of the specification, and `wrasse.sizing.buffer` sizes every device at tt and predicts "
        "each binding row and budget rule at every corner. The figures are predictions of a hand model "
        "on the tables, not simulations of the buffer, and the buffer's benches must confirm them.",
    ],
    "budget": "The thesis's budget (section 3.3.2) for N = 10 at 1 MS/s in unity gain, with 1 V steps "
              "and Cc = 0.8 pF for the tail current.",
    "chosen": "The chosen point keeps the shift sinks and the pair in saturation at every corner and has "
              "the largest least margin of the binding rows, each margin taken as a share of its limit at "
              "its worst corner.",
    "sizes": "Every device is sized at tt. Copies are the matched devices of one kind, such as the two "
             "sides of the pair. Fingers keep each finger at 5 um or less.",
    "rows": "Each binding row of `signoff/buffer.limits.toml`, predicted at every corner, in the row's "
            "unit. The margin is the distance inside the limit at the worst corner.",
    "rules": "The plan's budget rules at every corner. The last three rows compare two figures and give "
             "the margin itself. The sink saturation rule holds only at 125 C.",
    "map": "The map sweeps R over 35 to 75 kOhm, Vref over 0.25 to 0.45 V, Cc over 0.8 to 2 pF and "
           "the output quiescent current over 10 to 24 uA, and sizes and predicts every point.",
    "attempt": "This map is the first of the three recorded attempts that a row out of reach needs. "
               "The row `miss:sizing_closure` of `signoff/pending` holds it until a later attempt "
               "closes the rows or the third shows them out of reach.",
    "model": [
        "- The UGB is gm1 / (2 pi Cc). The pair's gm/ID follows from the UGB target of 6.5 MHz at tt "
        "and a tail of 10 V/us times Cc, and its length from the area that keeps its 3-sigma offset "
        "at 2.5 mV.",
        "- The phase margin is 90 deg less the output pole, the adapter pole, the folding pole and the "
        "pole of Rz into the first stage's output, plus the nulling zero, which Rz places on the "
        "output pole at tt.",
        "- The adapter pole is R into the pair's gate capacitance, the shift devices' drains and half "
        "the bar's own capacitance. Drains count 0.8 fF per um of width, above what an ngspice .ac "
        "of kit devices gives, and every high-impedance node adds 30 fF of wiring.",
        "- The offset adds the adapter's I x R difference with the sinks' output conductance, the "
        "pair, and the folding sinks and load referred to the input, at inputs of 0.2 and 1.0 V. "
        "Mismatch coefficients are read from the kit's statistical model files.",
        "- Vref above 0.35 V becomes source degeneration of the shift sinks, in rppd, which divides "
        "their mismatch by 1 + gm Rs.",
        "- Slew on each edge is the smaller of the tail over Cc and the output device's current at a "
        "gate drive of 1 V and 0.3 V across it, less the branch current, over the load, Cc and the "
        "output's drains.",
        "- The noise counts both bars, the sinks above Vref and the sources below it through R "
        "squared, and the pair with its folding stage, over pi/2 times the UGB, at inputs of 0.05, "
        "0.6 and 1.15 V. Each device adds 4kT x 2/3 x gm, which overstates an ngspice `.noise` of "
        "one chosen branch at 1.15 V and tt by about a fifth in power "
        "(`tests/test_sizing.py::test_branch_noise_against_ngspice`).",
        "- A device longer than 8 um, the tables' longest, is looked up at 8 um and the same W/L, with "
        "its gate capacitance and output conductance scaled as for a long channel.",
    ],
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m wrasse.sizing.report [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0]) if argv else DEFAULT
    start = time.monotonic()
    corners = read_corners()
    tables, models = Tables(folder, corners), Models()
    print("sizing: budget")
    for figure in budget.figures():
        print(f"  {figure.line()}")
    print(f"sizing: map over {len(RESISTANCES) * len(VREFS) * len(CAPACITORS) * len(QUIESCENTS)} points")
    try:
        results = sweep(folder)
        point, _ = choose(results)
        design = size(point, tables, models)
        by_corner, margins = evaluate(design, tables, models)
    except (SizingError, TableError) as error:
        print(f"sizing: FAIL {error}")
        return 1
    print(f"sizing: chosen R = {point.resistance / 1e3:g} kOhm, Vref = {point.vref:g} V, "
          f"Cc = {point.cc * 1e12:g} pF, output {point.quiescent * 1e6:g} uA")
    for rule in ROWS:
        corner, margin = margins[rule.name]
        print(f"  {rule.name:<16} worst margin {margin:8.3g} {rule.unit} at {corner}")
    (folder / "buffer.json").write_text(json.dumps(design_json(design, by_corner, margins), indent=1) + "\n")
    (ROOT / "doc" / "sizing.md").write_text(markdown(design, by_corner, margins, results, corners))
    (ROOT / "doc" / "sizing_map.svg").write_text(svg_map(results, point))
    print(f"sizing: wrote {folder / 'buffer.json'}, doc/sizing.md and doc/sizing_map.svg "
          f"in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
