"""Folding stage balance at zero mismatch"""

import sys
from pathlib import Path

from .. import spice
from ..netlist import buffer, schematic
from ..sizing import corners as corner_table

LEVELS = (0.2, 1.0)

# Measured figures: name, ngspice expression, and the table's heading where the table shows it
FIGURES = (
    ("offset_mv", "(v(out) - v(inp)) * 1e3", "Offset (mV)"),
    ("shift_mv", "(v(x1.vip) - v(x1.vin)) * 1e3", "vip less vin (mV)"),
    ("fold_mv", "(v(x1.fold_out) - v(x1.fold_diode)) * 1e3", "fold_out less fold_diode (mV)"),
    ("sink_na", "(@n.x1.xfold.xfo.nsg13_lv_nmos[ids] - @n.x1.xfold.xfd.nsg13_lv_nmos[ids]) * 1e9",
     "XFO less XFD (nA)"),
    ("load_na", "(abs(@n.x1.xfold.xlo.nsg13_lv_pmos[ids]) - abs(@n.x1.xfold.xld.nsg13_lv_pmos[ids])) * 1e9",
     "XLO less XLD (nA)"),
    ("pair_na", "(abs(@n.x1.xpair.xa.nsg13_lv_pmos[ids]) - abs(@n.x1.xpair.xb.nsg13_lv_pmos[ids])) * 1e9",
     "XA less XB (nA)"),
    ("gn_v", "v(x1.gn)", "gn (V)"),
    ("cascode_mv", "(v(x1.gn) - v(x1.fold_out)) * 1e3", "XCO drain-source (mV)"),
    ("fold_out_v", "v(x1.fold_out)", None),
    ("fold_diode_v", "v(x1.fold_diode)", None),
    ("gm1_us", "@n.x1.xpair.xa.nsg13_lv_pmos[gm] * 1e6", None),
)
COLUMNS = [(name, heading) for name, _, heading in FIGURES if heading]


class BalanceError(RuntimeError):
    """A run that printed no figure of the table."""


def deck(level):
    """An operating point in unity gain without mismatch, printing each figure."""
    lines = ["Buffer folding stage balance",
             "Vdd vdd 0 {vdd}", "Ib vdd ibias 1u", f"Vin inp 0 {level:g}",
             "X1 inp out out ibias vdd 0 buffer", "Cl out 0 5p", ".control", "op"]
    for name, expression, _ in FIGURES:
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, corner, level, cell):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"balance_{level:g}.sp"
    bench.write_text(deck(level))
    found = spice.run(bench, [cell], folder / f"{corner.name}_{level:g}", process=corner.process,
                      vdd=corner.vdd, temp=corner.temp, res=corner.res, cap=corner.cap)
    values = {}
    for name, _, _ in FIGURES:
        if len(found.get(name, [])) != 1:
            raise BalanceError(f"{corner.name} at {level:g} V printed no single {name}")
        values[name] = found[name][0]
    return values


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/study/balance")
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "buffer.spice"
    cell.write_text(schematic(buffer.NAME))
    corners = corner_table.read()

    # One operating point a corner and input
    rows = []
    for level in LEVELS:
        for corner in corners:
            print(f"balance: operating point at {corner.name}, input {level:g} V, no mismatch")
            rows.append((corner.name, level, measure(folder, corner, level, cell)))

    # Table
    print("| Corner | Input (V) | " + " | ".join(heading for _, heading in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for name, level, values in rows:
        cells = " | ".join(f"{values[figure]:.3f}" if figure == "gn_v" else f"{values[figure]:.2f}"
                           for figure, _ in COLUMNS)
        print(f"| {name} | {level:g} | {cells} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
