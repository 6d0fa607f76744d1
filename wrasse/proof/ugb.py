"""Buffer UGB prediction"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..pdk import KitError
from ..sizing import corners

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "buffer" / "proof" / "ugb.sp"
NETLIST = ROOT / "cells" / "buffer.spice"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"
FOLDER = Path("build/proof/ugb")
REPORT = Path("doc/buffer_ugb_proof.md")
COMMON_MODES = (0.2, 0.6, 1.0)
# tt and the two extreme corners must be in the limits file
REQUIRED = ("tt", "ss_cold", "ff_hot")
# The point whose values the report's equations show
EXAMPLE = ("tt", 0.6)
TOLERANCE = 0.25
WORKERS = 2
# Deck parameter prefix and kit model of each drawn part of part compensation
PARTS = {"XCP": ("plate_p", "cap_cmim"), "XCN": ("plate_n", "cap_cmim"),
         "XZP": ("bar_p", "rppd"), "XZN": ("bar_n", "rppd")}
# Parts drawn alike on both sides, since the model takes one zero
ALIKE = (("XCP", "XCN"), ("XZP", "XZN"))
# Figures the deck prints, each once and each positive
NAMES = ("gm_input", "gm_output_p", "gm_output_n", "gate_p_f", "gate_n_f", "load_f", "ugb_hz",
         "adapter_ratio", "gate_ratio", "miller_f", "plate_p_f", "plate_n_f", "bar_p_ohm", "bar_n_ohm")
SIZE = re.compile(r"^([wl])=([0-9.]+(?:e[-+]?\d+)?)u$", re.IGNORECASE)
# Largest error of the solved magnitude at the crossing
RESIDUAL = 1e-9


class ProofError(RuntimeError):
    """A netlist, a limits file, a run or a model term that the proof cannot use."""


@dataclass(frozen=True)
class Prediction:
    """The prediction's terms at one point, in S, F, Ohm and Hz."""

    gm_input: float
    miller: float
    adapter: float
    unity: float
    plate: float
    bar: float
    gm_output: float
    zero: float
    gate: float
    load: float
    pole: float
    predicted: float


@dataclass(frozen=True)
class Point:
    """One corner and common mode: the deck's figures, the prediction and the verdict."""

    corner: str
    common_mode: float
    figures: dict
    prediction: Prediction
    measured: float
    ratio: float
    passed: bool


# Arithmetic
def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise ProofError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _far(value, name):
    """A positive frequency that may be infinite, for a zero or pole left out."""
    if value == math.inf:
        return value
    return _positive(value, name)


def one_pole(gm_input, miller, adapter):
    """Crossing without zero or second pole, a gm1 / (2 pi Cc)."""
    return (_positive(adapter, "the adapter ratio") * _positive(gm_input, "gm1")
            / (2 * math.pi * _positive(miller, "Cc")))


def nulling_zero(plate, bar, gm_output):
    """Zero of one Miller plate with its own bar, 1 / (2 pi Cplate (Rz - 1 / gm2))."""
    plate = _positive(plate, "Cplate")
    excess = _positive(bar, "Rz") - 1 / _positive(gm_output, "gm2")
    if excess <= 0:
        raise ProofError(f"Rz = {bar:g} Ohm is not above 1 / gm2 = {1 / gm_output:g} Ohm, so the zero "
                         f"is not in the left half plane that the model assumes")
    return 1 / (2 * math.pi * plate * excess)


def output_pole(gm_output, load, gate):
    """Output pole gm2 / (2 pi (CL + C1))."""
    return _positive(gm_output, "gm2") / (2 * math.pi * (_positive(load, "CL") + _positive(gate, "C1")))


def magnitude(frequency, unity, zero=math.inf, pole=math.inf):
    """(f1 / f) sqrt(1 + (f / fz)^2) / sqrt(1 + (f / fp2)^2)."""
    return (unity / frequency * math.sqrt(1 + (frequency / zero) ** 2)
            / math.sqrt(1 + (frequency / pole) ** 2))


def crossing(unity, zero=math.inf, pole=math.inf):
    """Frequency where the two-pole, one-zero magnitude falls through 1.

    With x = f / f1, z = fz / f1 and p = fp2 / f1, u = x^2 is the positive root
    of u^2 / p^2 + (1 - 1 / z^2) u - 1 = 0. The quadratic has one positive root
    whenever p is finite. With no second pole the gain rests at f1 / fz, so it
    crosses 1 only if fz lies above f1.
    """
    unity = _positive(unity, "f1")
    zero = _far(zero, "fz") / unity
    pole = _far(pole, "fp2") / unity
    square = 1 / pole ** 2
    linear = 1 - 1 / zero ** 2
    if square == 0:
        if linear <= 0:
            raise ProofError(f"no crossing: with no second pole the gain rests at f1 / fz = "
                             f"{zero ** -1:.4g}, not below 1")
        root = 1 / linear
    elif linear >= 0:
        # Take the form without cancellation
        root = 2 / (linear + math.sqrt(linear ** 2 + 4 * square))
    else:
        root = (math.sqrt(linear ** 2 + 4 * square) - linear) / (2 * square)
    frequency = unity * math.sqrt(root)
    error = magnitude(frequency, unity, zero * unity, pole * unity) - 1
    if not math.isfinite(frequency) or not abs(error) <= RESIDUAL:
        raise ProofError(f"no crossing found: the magnitude at {frequency:g} Hz is off 1 by {error:.3g}")
    return frequency


def predict(gm_input, miller, adapter, plate, bar, gm_output, load, gate):
    """Every term of the prediction and the crossing it solves for."""
    unity = one_pole(gm_input, miller, adapter)
    zero = nulling_zero(plate, bar, gm_output)
    pole = output_pole(gm_output, load, gate)
    return Prediction(gm_input=gm_input, miller=miller, adapter=adapter, unity=unity, plate=plate,
                      bar=bar, gm_output=gm_output, zero=zero, gate=gate, load=load, pole=pole,
                      predicted=crossing(unity, zero, pole))


def judge(predicted, measured, tolerance=TOLERANCE):
    """Ratio of prediction to the .ac figure, and whether it lies within tolerance of it."""
    predicted = _positive(predicted, "the prediction")
    measured = _positive(measured, "the .ac unity-gain frequency")
    ratio = predicted / measured
    return ratio, abs(ratio - 1) <= tolerance


def headroom(point, tolerance=TOLERANCE):
    """Tolerance less the point's distance from 1; negative on a miss."""
    return tolerance - abs(point.ratio - 1)


# Netlist and deck
def drawn_parts(netlist=None):
    """Width and length in m of the plates and bars of part compensation, both sides alike."""
    path = Path(netlist or NETLIST)
    if not path.is_file():
        raise ProofError(f"no netlist at {path}")
    part, found = None, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            part = fields[1]
        elif fields[0].lower() == ".ends":
            part = None
        elif part == "compensation" and fields[0] in PARTS:
            name, model = fields[0], PARTS[fields[0]][1]
            # A plate has two nodes and a bar three
            nodes = 3 if model == "rppd" else 2
            if len(fields) != nodes + 4 or fields[nodes + 1] != model:
                raise ProofError(f"{path}: {name} of part compensation is not a lone {model} line: {line}")
            if name in found:
                raise ProofError(f"{path}: part compensation holds {name} twice")
            sizes = {}
            for field in fields[-2:]:
                match = SIZE.match(field)
                if not match:
                    raise ProofError(f"{path}: unparsed size '{field}' on {name}")
                sizes[match.group(1).lower()] = float(match.group(2)) * 1e-6
            if set(sizes) != {"w", "l"}:
                raise ProofError(f"{path}: {name} needs one w and one l")
            found[name] = (sizes["w"], sizes["l"])
    missing = [name for name in PARTS if name not in found]
    if missing:
        raise ProofError(f"{path}: part compensation has no {', '.join(missing)}")
    for first, second in ALIKE:
        if found[first] != found[second]:
            raise ProofError(f"{path}: {first} and {second} are drawn unlike, and the model takes one zero")
    return found


def part_params(parts):
    """The deck's size parameters for the given drawn parts."""
    params = {}
    for instance, (prefix, _) in PARTS.items():
        width, length = parts[instance]
        params[f"{prefix}_w"] = width
        params[f"{prefix}_l"] = length
    return params


def read_figures(found):
    """The deck's figures, each printed once and positive; anything else fails."""
    values = {}
    for name in NAMES:
        printed = found.get(name)
        if not printed:
            raise spice.SimulationError(f"the deck printed no {name}")
        if len(printed) != 1:
            raise spice.SimulationError(f"the deck printed {name} {len(printed)} times")
        if not math.isfinite(printed[0]) or printed[0] <= 0:
            raise spice.SimulationError(f"{name} = {printed[0]:g} is not a positive figure")
        values[name] = printed[0]
    return values


def assess(corner, common_mode, values):
    """Prediction and verdict from one run's figures."""
    # Check each figure before the sums can hide a bad one
    for name in NAMES:
        _positive(values.get(name), name)
    prediction = predict(
        gm_input=values["gm_input"], miller=values["plate_p_f"] + values["plate_n_f"],
        adapter=values["adapter_ratio"], plate=values["plate_p_f"], bar=values["bar_p_ohm"],
        gm_output=values["gm_output_p"] + values["gm_output_n"], load=values["load_f"],
        gate=values["gate_p_f"] + values["gate_n_f"])
    ratio, passed = judge(prediction.predicted, values["ugb_hz"])
    return Point(corner=corner, common_mode=common_mode, figures=values, prediction=prediction,
                 measured=values["ugb_hz"], ratio=ratio, passed=passed)


def measure(corner, common_mode, folder, netlist=None, parts=None, deck=None, kit=None):
    """Run the deck on netlist at one corner and common mode; parts default to netlist's own."""
    netlist = netlist or NETLIST
    deck = deck or DECK
    parts = parts if parts is not None else drawn_parts(netlist)
    folder = Path(folder) / f"{corner.name}_{common_mode:g}"
    params = dict(part_params(parts), vcm=common_mode)
    found = spice.run(deck, [netlist], folder, kit=kit, process=corner.process, vdd=corner.vdd,
                      temp=corner.temp, res=corner.res, cap=corner.cap, params=params)
    return assess(corner.name, common_mode, read_figures(found))


def read_corners(limits=None, required=REQUIRED):
    """The limits file's corners; each required one must be there."""
    limits = limits or LIMITS
    try:
        found = corners.read(limits)
    except corners.CornerError as problem:
        raise ProofError(str(problem)) from None
    missing = [name for name in required if name not in {corner.name for corner in found}]
    if missing:
        raise ProofError(f"limits file {limits} has no corner {', '.join(missing)}")
    return found


# Report
def _mhz(value):
    return f"{value / 1e6:.3f}"


def _levels(levels):
    names = [f"{level:.1f}" for level in levels]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def equations(point):
    """Each step of the prediction as (name, equation, value at this point)."""
    values, prediction = point.figures, point.prediction
    zero = prediction.zero / prediction.unity
    pole = prediction.pole / prediction.unity
    root = (prediction.predicted / prediction.unity) ** 2
    return [
        ("Miller capacitance", "Cc = C(XCP) + C(XCN), each a lone drawn plate in the .ac at 1 MHz",
         f"{values['plate_p_f'] * 1e12:.4f} + {values['plate_n_f'] * 1e12:.4f} = "
         f"{prediction.miller * 1e12:.4f} pF"),
        ("Adapter factor", "a = abs(v(vip) - v(vin)) / abs(v(inp)) at the .ac crossing",
         f"{prediction.adapter:.4f}"),
        ("One-pole crossing", "f1 = a gm1 / (2 pi Cc)",
         f"{prediction.adapter:.4f} x {prediction.gm_input * 1e6:.2f} uS / "
         f"(2 pi {prediction.miller * 1e12:.4f} pF) = {_mhz(prediction.unity)} MHz"),
        ("Output transconductance", "gm2 = gm(XOP) + gm(XON)",
         f"{values['gm_output_p'] * 1e6:.1f} + {values['gm_output_n'] * 1e6:.1f} = "
         f"{prediction.gm_output * 1e6:.1f} uS"),
        ("Nulling bar", "Rz = R(XZP), a lone drawn bar in the .ac at 1 MHz",
         f"{prediction.bar / 1e3:.2f} kOhm"),
        ("Nulling zero", "fz = 1 / (2 pi C(XCP) (Rz - 1 / gm2))",
         f"1 / (2 pi {prediction.plate * 1e12:.4f} pF ({prediction.bar / 1e3:.2f} - "
         f"{1e-3 / prediction.gm_output:.2f}) kOhm) = {_mhz(prediction.zero)} MHz"),
        ("Gate capacitance", "C1 = Cg(XOP) + Cg(XON), each cgg + cgsol + cgdol at the operating point",
         f"{values['gate_p_f'] * 1e15:.2f} + {values['gate_n_f'] * 1e15:.2f} = "
         f"{prediction.gate * 1e15:.2f} fF"),
        ("Output pole", "fp2 = gm2 / (2 pi (CL + C1))",
         f"{prediction.gm_output * 1e6:.1f} uS / (2 pi ({prediction.load * 1e12:g} pF + "
         f"{prediction.gate * 1e15:.2f} fF)) = {_mhz(prediction.pole)} MHz"),
        ("Crossing", "(f1 / f) sqrt(1 + (f / fz)^2) / sqrt(1 + (f / fp2)^2) = 1, solved as f = f1 sqrt(u) "
         "with u the positive root of u^2 / p^2 + (1 - 1 / z^2) u - 1 = 0, z = fz / f1, p = fp2 / f1",
         f"z = {zero:.4f}, p = {pole:.4f}, u = {root:.4f}, f = {_mhz(prediction.predicted)} MHz"),
        ("Ratio", f"r = f / f_ac, the point passes when abs(r - 1) <= {TOLERANCE:g}",
         f"{_mhz(prediction.predicted)} / {_mhz(point.measured)} = {point.ratio:.4f}"),
    ]


def worst(points):
    """The point whose ratio lies farthest from 1, in either direction."""
    return max(points, key=lambda point: abs(point.ratio - 1))


def by_corner(points):
    """Each corner, in first-seen order, with its point farthest from 1."""
    names = list(dict.fromkeys(point.corner for point in points))
    return [(name, worst([point for point in points if point.corner == name])) for name in names]


def report(points, command, example=EXAMPLE):
    """The Markdown report of every point."""
    chosen = [point for point in points if (point.corner, point.common_mode) == example]
    if len(chosen) != 1:
        raise ProofError(f"no single point at {example[0]} and {example[1]:.1f} V for the equations")
    passed = sum(point.passed for point in points)
    farthest = worst(points)
    missed = [point for point in points if not point.passed]
    seen = [point.figures["miller_f"] / point.prediction.miller for point in points]
    gates = [point.figures["gate_ratio"] for point in points]
    lines = [
        f"*Generated by `{command}` (wrasse.proof.ugb) from cells/buffer.spice and "
        f"benches/buffer/proof/ugb.sp; do not edit.*",
        "",
        "# Buffer UGB proof",
        "",
        "## Design",
        "",
        "This page holds the buffer's open-loop unity-gain frequency from ngspice's `.ac` against "
        "a prediction from the operating point and the drawn values. The deck "
        "`benches/buffer/proof/ugb.sp` repeats the `openloop` bench's setup (a DC servo on `inn` "
        "holds `out` at 0.6 V, 5 pF load, AC on `inp`) on the committed netlist at each corner of the "
        "buffer's limits file and at input common modes of " + _levels(COMMON_MODES) + " V.",
        "",
        "The prediction solves the two-pole, one-zero magnitude a gm1 / (w Cc) x sqrt(1 + (w / wz)^2) / "
        "sqrt(1 + (w / wp2)^2) = 1 for w = 2 pi f, and no term is fitted. gm1 is the gm of `XA` in part "
        "`input_pair` and a is the adapter's attenuation at the `.ac` crossing. Cc is the drawn "
        "Miller capacitance, `XCP` and `XCN` of part `compensation` together. The nulling zero "
        "wz = 1 / (Cplate (Rz - 1 / gm2)) takes one plate, `XCP`, and its own bar, `XZP`. The proof "
        "fails unless `XCN` and `XZN` are drawn alike. Each plate and each bar is measured alone, "
        "at its drawn size, in the same `.ac` at the corner's cap and res sections and temperature. "
        "Rz is the real part of the bar's impedance at 1 MHz. gm2 is the sum of the gm of `XOP` and "
        "`XON` in part `class_ab_output`. The output pole is wp2 = gm2 / (CL + C1). C1 counts the "
        "gate capacitance of `XOP` and `XON` at the operating point, each the PSP model's cgg with its "
        "source and drain overlaps (cgsol and cgdol). It leaves out the junctions and gates of the "
        "other devices on `gp` and `gn` and any wiring. A point passes when the prediction lies "
        f"within {TOLERANCE:.0%} of the `.ac` figure.",
        "",
        "Between the zero and the output pole the magnitude rests near f1 / fz = a gm1 (Rz - 1 / gm2) "
        "Cplate / Cc, which is a gm1 (Rz - 1 / gm2) / 2 for two equal plates of any size. Where the "
        "crossing lies above the zero, it therefore follows gm1, the bars and the output pole more "
        "than the plates. The model leaves out "
        "the folding stage's poles, the C1 CL / Cc term of the second pole and the split of gm2 "
        "between the two sides. You find each point's deck and ngspice log in a folder of its own "
        "under the build folder.",
        "",
        f"## Equations at {example[0]} and {example[1]:.1f} V",
        "",
        "| Step | Equation | Value |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {equation} | {value} |" for name, equation, value in equations(chosen[0])]
    lines += [
        "",
        "## Results",
        "",
        f"{passed} of {len(points)} points pass. The ratio farthest from 1 is {farthest.ratio:.4f} "
        f"at {farthest.corner} and {farthest.common_mode:.1f} V. The headroom of a corner is "
        f"{TOLERANCE:.0%} less abs(r - 1) at its point farthest from 1, and it is negative where the "
        "corner misses.",
        "",
        "| Corner | Worst ratio | Common mode (V) | Headroom |",
        "|---|---|---|---|",
    ]
    for name, point in by_corner(points):
        lines.append(f"| {name} | {point.ratio:.4f} | {point.common_mode:.1f} | {headroom(point):+.1%} |")
    lines += ["", "### Misses", ""]
    if missed:
        lines += [f"- {point.corner} at {point.common_mode:.1f} V: ratio {point.ratio:.4f}, "
                  f"{_mhz(point.prediction.predicted)} MHz predicted against {_mhz(point.measured)} MHz"
                  for point in missed]
    else:
        lines.append("No point misses.")
    lines += [
        "",
        "### Every point",
        "",
        "| Corner | Common mode (V) | gm1 (uS) | Cc (pF) | a | f1 (MHz) | Rz (kOhm) | gm2 (uS) | "
        "fz (MHz) | C1 (fF) | fp2 (MHz) | Predicted (MHz) | .ac UGB (MHz) | Ratio | Pass |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        prediction = point.prediction
        lines.append(
            f"| {point.corner} | {point.common_mode:.1f} | {prediction.gm_input * 1e6:.2f} | "
            f"{prediction.miller * 1e12:.4f} | {prediction.adapter:.4f} | {_mhz(prediction.unity)} | "
            f"{prediction.bar / 1e3:.2f} | {prediction.gm_output * 1e6:.1f} | {_mhz(prediction.zero)} | "
            f"{prediction.gate * 1e15:.2f} | {_mhz(prediction.pole)} | {_mhz(prediction.predicted)} | "
            f"{_mhz(point.measured)} | {point.ratio:.4f} | {'yes' if point.passed else 'no'} |")
    lines += [
        "",
        "## Miller capacitance seen",
        "",
        "The deck also takes the Miller capacitance that the circuit shows at 100 kHz, "
        "gm1 abs(v(vip) - v(vin)) / (2 pi f abs(v(out))), and the swing of `gp` over that of `gn` "
        f"at the crossing. Over all points the first lies between {min(seen):.3f} and "
        f"{max(seen):.3f} times Cc, the two plates' sum, and the swing of `gp` lies between "
        f"{min(gates):.3f} and {max(gates):.3f} times that of `gn`. Neither enters the prediction.",
    ]
    return "\n".join(lines) + "\n"


# Command
def prove(folder, report_path, command, limits=None, netlist=None, deck=None, common_modes=None,
          workers=WORKERS):
    """Run every point, write the report and return the points."""
    netlist = netlist or NETLIST
    deck = deck or DECK
    parts = drawn_parts(netlist)
    jobs = [(corner, level) for corner in read_corners(limits or LIMITS)
            for level in (common_modes or COMMON_MODES)]
    print(f"ugb: {len(jobs)} runs on {workers} workers in {folder}")

    def one(job):
        corner, level = job
        point = measure(corner, level, folder, netlist=netlist, parts=parts, deck=deck)
        prediction = point.prediction
        print(f"ugb: {point.corner} {level:.1f} V: f1 {_mhz(prediction.unity)} MHz, fz "
              f"{_mhz(prediction.zero)} MHz, fp2 {_mhz(prediction.pole)} MHz, predicted "
              f"{_mhz(prediction.predicted)} MHz, .ac {_mhz(point.measured)} MHz, "
              f"ratio {point.ratio:.4f}, {'pass' if point.passed else 'miss'}", flush=True)
        return point

    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            points = [future.result() for future in futures]
        except BaseException:
            # Start no further run once one has failed
            for future in futures:
                future.cancel()
            raise
    text = report(points, command)
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(text)
    print(f"ugb: wrote {report_path}")
    return points


def main(arguments):
    if len(arguments) > 2:
        print("usage: python3 -m wrasse.proof.ugb [FOLDER] [REPORT]", file=sys.stderr)
        return 2
    folder = Path(arguments[0]) if arguments else FOLDER
    report_path = Path(arguments[1]) if len(arguments) > 1 else REPORT
    command = " ".join(["python3 -m wrasse.proof.ugb", *arguments])
    started = time.monotonic()
    try:
        points = prove(folder, report_path, command)
    except (ProofError, spice.SimulationError, KitError) as problem:
        print(f"ugb: failed: {problem}", file=sys.stderr)
        return 2
    passed = sum(point.passed for point in points)
    farthest = worst(points)
    for name, point in by_corner(points):
        print(f"ugb: {name}: worst ratio {point.ratio:.4f} at {point.common_mode:.1f} V, "
              f"headroom {headroom(point):+.1%}")
    print(f"ugb: {passed} of {len(points)} points within {TOLERANCE:.0%}, farthest ratio "
          f"{farthest.ratio:.4f} at {farthest.corner} and {farthest.common_mode:.1f} V, "
          f"{time.monotonic() - started:.0f} s")
    return 0 if passed == len(points) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
