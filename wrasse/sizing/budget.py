"""Settling, gain and slew budget"""

import sys
from dataclasses import dataclass

import sympy

# Symbols of the budget
N, fs, beta, Vpp, Cc = sympy.symbols("N f_s beta V_pp C_c", positive=True)
Ts = 1 / fs
t_settle = sympy.Rational(3, 8) * Ts

# Equations of the thesis, section 3.3.2
EQUATIONS = {
    "ugb": sympy.log(2 ** (N + 1)) / (2 * sympy.pi * beta * t_settle),
    "gain": 20 * sympy.log(2 ** (N + 1), 10),
    "slew": 8 * Vpp / Ts,
    "tail": 8 * Vpp / Ts * Cc,
}

# The buffer's point: 10 bits at 1 MS/s in unity gain, 1 V steps
POINT = {N: 10, fs: 1e6, beta: 1, Vpp: 1}


@dataclass(frozen=True)
class Figure:
    """One budget figure with its equation and value in SI units."""
    name: str
    equation: str
    value: float
    unit: str
    scale: float

    def line(self):
        return f"{self.name:<14} {self.value / self.scale:10.4g} {self.unit:<6} = {self.equation}"


def figures(cc=0.8e-12, point=None):
    """The budget at a point, with the tail current for a compensation capacitor cc in F."""
    values = dict(POINT if point is None else point)
    values[Cc] = cc
    table = [
        ("UGB", "ugb", "MHz", 1e6),
        ("DC gain", "gain", "dB", 1),
        ("Slew rate", "slew", "V/us", 1e6),
        ("Tail current", "tail", "uA", 1e-6),
    ]
    found = []
    for name, key, unit, scale in table:
        expression = EQUATIONS[key]
        value = float(expression.subs(values).evalf())
        found.append(Figure(name, sympy.sstr(expression), value, unit, scale))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m wrasse.sizing.budget", file=sys.stderr)
        return 2
    print("budget: N = 10, 1 MS/s, beta = 1, 1 V steps, Cc = 0.8 pF")
    for figure in figures():
        print(figure.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
