"""Sizing report and feasibility map"""

import os

# One thread in each process, which OpenBLAS reads when numpy loads
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import itertools  # noqa: E402
import json  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from dataclasses import asdict  # noqa: E402
from pathlib import Path  # noqa: E402

from . import budget  # noqa: E402
from .buffer import (  # noqa: E402
    BRANCHES, CM_INPUTS, CM_JUMPS, ROWS, RULES, Point, SizingError, Tables, binding_score, chosen_design,
    evaluate, point_of, size, structural, typical)
from .chosen import Bar, Plate, Transistor  # noqa: E402
from .corners import read as read_corners  # noqa: E402
from .devices import ModelError, Models  # noqa: E402
from .gmid import DEFAULT, TableError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make sizing"
WORKERS = 2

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
            rows.append(f"| `{name}` | rppd | {device.width:g} | {device.length:g} | | | "
                        f"{number(value / 1e3)} kOhm | {device.role} |")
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
        f"| Input pair tail | {number(figures['tail'] * 1e6)} uA |",
        f"| Folding sink, each side | {number(figures['fold'] * 1e6)} uA |",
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


def markdown(design, by_corner, margins, results, corners, models):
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
    out += ["## Model", ""] + TEXT["model"] + [""]
    return "\n".join(out)


TEXT = {
    "design": [
        "This page describes the rail-to-rail buffer that `cells/buffer.spice` draws, with every size "
        "taken from `wrasse/sizing/chosen.py`. The adapter shifts each input through a 2 um rppd bar with "
        "a cap_cmim feedforward capacitor across it, into shift sinks degenerated by rppd and, below "
        "Vref, up sources fed from the bias unit less a quarter of the sink current. An error amplifier "
        "with a series RC at its output and a follower drives the sinks' gates. A PMOS folded cascode "
        "and a class-AB output stage with split Miller compensation follow.",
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
             "`pair_range` (the pair's highest input less Vref) and `up_range` (the up current's reserve "
             "at 0.05 V) keep the model's operating point valid.",
    "supply": "Each branch's supply current in uA with both inputs at 1.15 V, the top of the grid, at every "
              "corner. The `supply_current` row takes the highest total over the grid.",
    "details": "The terms behind the phase margin, the adapter's transfer and the common-mode loop, at tt.",
    "map": "The map is a study of the same circuit. It sweeps R over 55 to 140 kOhm, Vref over 0.325 "
           "to 0.425 V, Cc over 0.6 to 1.2 pF and the output quiescent current over 12 to 24 uA, scales "
           "the drawn design to each point and predicts it at every corner. Each point keeps 2 um bars "
           "with R Cf of the drawn design, sinks at the drawn current density that take as much "
           "degeneration as the sink saturation rule allows at 125 C, enough up-path units for 1.3 times "
           "the bar current at 0.05 V, Miller plates of Cc with the drawn Rz Cc, a tail of the drawn "
           "I_tail / Cc with the drawn folding branch current, and output devices scaled with the "
           "quiescent current. The pair, the folding sinks, the load mirror, the up sources and the error "
           "amplifier keep their drawn sizes at every point.",
    "model": [
        "- Bias currents are copies of the ibias diode and its PMOS copy at each device's own Vds, from "
        "the tables. Vds and Vsb are clipped to the tables' 0.1 to 0.6 V and 0 to 0.4 V.",
        "- The output quiescent current solves both translinear loops of the class-AB stage, with the "
        "floating devices splitting the folding branch current between them.",
        "- The adapter's sink current at each input solves the node's balance with the up path, whose "
        "current is four times the ibias unit less a quarter of the sink current. A degenerated sink has "
        "Gm = gm / (1 + (gm + gmb) Rs) and its output conductance falls by the same factor.",
        "- The bar with its feedforward capacitor passes (1 + s R Cf) / (1 + R g + s R (Cf + Cn)), a zero "
        "at 1 / (2 pi R Cf) and a pole at 1 / (2 pi R (Cf + Cn)). Above both it attenuates by "
        "Cf / (Cf + Cn), which the UGB carries. Cn counts half the pair's gate, since its source follows "
        "half of a differential signal, half the bar's own capacitance, the error amplifier's gate, the "
        "sink's and up source's drains at 0.8 fF per um, and 30 fF of wiring.",
        "- The two Miller halves act as 2 Cc in series with Rz / 2. The open-loop gain has the dominant "
        "pole, the output pole, the pole of Rz into the first stage's output, the folding pole and the "
        "nulling zero. The UGB is where this gain with the bar falls through 1, and the phase margin is "
        "90 deg less the output, Rz and folding poles and the bar's net lag, plus the nulling zero.",
        "- The common-mode loop is the error amplifier's gm into its output conductance and series RC, "
        "the follower into the sinks' gates, the sinks' Gm and the node R against Cf + Cn, not Cn alone. "
        "Below Vref the up path adds the same current through two mirror gates, each a pole. Each jump's "
        "settling adds the time for the error amplifier's tail current to move its integrator by the "
        "change of the sinks' gate voltage to the linear settling from the share of the jump that Cf "
        "couples onto vip. This is an estimate, and the `adapter` bench is the measurement.",
        "- The adapter's offset is 3 sqrt(2) R times the spread of the bar current: the sink current with "
        "its threshold term sigma(VT) / (I Rs + I / gm), its beta term over 1 + gm Rs and its resistor's "
        "term, the up source's current below Vref, and the bar's own sigma. The binding offset adds the "
        "pair and the folding stage referred to the input.",
        "- The noise counts both bars, the sinks and the up sources, all through R and shaped by the pole "
        "of R (Cf + Cn), and the pair with its folding stage over pi/2 times the UGB, at inputs of 0.05, "
        "0.6 and 1.15 V. Each device adds 4kT x 2/3 x gm and flicker noise is left out. A sink's source "
        "resistor moves its source against the gate and the body, so its noise reaches the drain through "
        "gm + gmb.",
        "- Slew on each edge is the smaller of the tail over Cc and the output device's current at a gate "
        "drive of 1 V with 0.3 V across it, over the load, Cc and the output's drains.",
        "- The supply current adds ibias and its copies, the Vref divider, the error amplifier and its "
        "follower, the sink replica, the input-node sources at the sinks' current, the up path with its "
        "replica, both folding sinks, the output's quiescent current and both class-AB bias stacks, at "
        "every input of the grid. The input-node sources at the top input are taken at 0.1 V across them, "
        "which overstates their current there.",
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
    try:
        design = chosen_design()
        print("sizing: the drawn design at every corner")
        by_corner, margins = evaluate(design, tables, models)
        drawn = point_of(by_corner[typical(corners).name])
        for rule in ROWS + RULES:
            corner, margin = margins[rule.name]
            print(f"  {rule.name:<18} worst margin {margin:8.3g} {rule.unit} at {corner}")
        print(f"sizing: map over {len(RESISTANCES) * len(VREFS) * len(CAPACITORS) * len(QUIESCENTS)} points "
              f"on {WORKERS} workers")
        results = sweep(folder)
    except (SizingError, TableError, ModelError) as error:
        print(f"sizing: FAIL {error}")
        return 1
    (folder / "buffer.json").write_text(json.dumps(design_json(design, by_corner, margins), indent=1) + "\n")
    (ROOT / "doc" / "sizing.md").write_text(markdown(design, by_corner, margins, results, corners, models))
    (ROOT / "doc" / "sizing_map.svg").write_text(svg_map(results, drawn))
    print(f"sizing: wrote {folder / 'buffer.json'}, doc/sizing.md and doc/sizing_map.svg "
          f"in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
