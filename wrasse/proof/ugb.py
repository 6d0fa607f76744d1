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
# Deck parameter prefix of each Miller plate of part compensation
PLATES = {"XCP": "plate_p", "XCN": "plate_n"}
# Figures the deck prints, each once and each positive
NAMES = ("gm_input", "gm_output_p", "gm_output_n", "load_f", "ugb_hz", "adapter_ratio",
         "gate_ratio", "miller_f", "plate_p_f", "plate_n_f")
SIZE = re.compile(r"^([wl])=([0-9.]+(?:e[-+]?\d+)?)u$", re.IGNORECASE)


class ProofError(RuntimeError):
    """A netlist, a limits file or a run that the proof cannot use."""


@dataclass(frozen=True)
class Prediction:
    """The prediction's steps at one point, in S, F and Hz."""

    gm_input: float
    miller: float
    bare: float
    adapter: float
    output_pole: float
    crossing: float
    corrected: float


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


def bare(gm_input, miller):
    """First-order unity-gain frequency gm1 / (2 pi Cc)."""
    return _positive(gm_input, "gm1") / (2 * math.pi * _positive(miller, "Cc"))


def output_pole(gm_output, load):
    """Output pole (gm_XOP + gm_XON) / (2 pi CL)."""
    return _positive(gm_output, "gm2") / (2 * math.pi * _positive(load, "CL"))


def crossing_factor(first, pole):
    """Shift of a one-pole crossing at first by a second pole at pole.

    |A| = first / (f sqrt(1 + (f / pole)^2)) is 1 at f = k first, with
    k = sqrt((sqrt(1 + 4 x^2) - 1) / (2 x^2)) and x = first / pole.
    """
    ratio = _positive(first, "the attenuated crossing") / _positive(pole, "the output pole")
    square = ratio * ratio
    if square < 1e-8:
        # Take the series 1 - x^2 / 2 where the closed form loses its digits
        return 1 - square / 2
    return math.sqrt((math.sqrt(1 + 4 * square) - 1) / (2 * square))


def predict(gm_input, miller, adapter, gm_output, load):
    """Bare prediction, its two factors and the corrected prediction."""
    start = bare(gm_input, miller)
    attenuated = start * _positive(adapter, "the adapter ratio")
    pole = output_pole(gm_output, load)
    factor = crossing_factor(attenuated, pole)
    return Prediction(gm_input=gm_input, miller=miller, bare=start, adapter=adapter,
                      output_pole=pole, crossing=factor, corrected=attenuated * factor)


def judge(predicted, measured, tolerance=TOLERANCE):
    """Ratio of prediction to the .ac figure, and whether it lies within tolerance of it."""
    predicted = _positive(predicted, "the prediction")
    measured = _positive(measured, "the .ac unity-gain frequency")
    ratio = predicted / measured
    return ratio, abs(ratio - 1) <= tolerance


# Netlist and deck
def drawn_plates(netlist=None):
    """Width and length in m of the compensation part's XCP and XCN plates."""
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
        elif part == "compensation" and fields[0] in PLATES:
            if len(fields) != 6 or fields[3] != "cap_cmim":
                raise ProofError(f"{path}: {fields[0]} of part compensation is not a cap_cmim line: {line}")
            sizes = {}
            for field in fields[4:]:
                match = SIZE.match(field)
                if not match:
                    raise ProofError(f"{path}: unparsed size '{field}' on {fields[0]}")
                sizes[match.group(1).lower()] = float(match.group(2)) * 1e-6
            if set(sizes) != {"w", "l"}:
                raise ProofError(f"{path}: {fields[0]} needs one w and one l")
            found[fields[0]] = (sizes["w"], sizes["l"])
    missing = [name for name in PLATES if name not in found]
    if missing:
        raise ProofError(f"{path}: part compensation has no {', '.join(missing)}")
    return found


def plate_params(plates):
    """The deck's plate parameters for the given drawn sizes."""
    params = {}
    for instance, prefix in PLATES.items():
        width, length = plates[instance]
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
    miller = values["plate_p_f"] + values["plate_n_f"]
    prediction = predict(values["gm_input"], miller, values["adapter_ratio"],
                         values["gm_output_p"] + values["gm_output_n"], values["load_f"])
    ratio, passed = judge(prediction.corrected, values["ugb_hz"])
    return Point(corner=corner, common_mode=common_mode, figures=values, prediction=prediction,
                 measured=values["ugb_hz"], ratio=ratio, passed=passed)


def measure(corner, common_mode, folder, netlist=None, plates=None, deck=None, kit=None):
    """Run the deck on netlist at one corner and common mode; plates default to netlist's own."""
    netlist = netlist or NETLIST
    deck = deck or DECK
    plates = plates if plates is not None else drawn_plates(netlist)
    folder = Path(folder) / f"{corner.name}_{common_mode:g}"
    params = dict(plate_params(plates), vcm=common_mode)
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
    attenuated = prediction.bare * prediction.adapter
    return [
        ("Miller capacitance", "Cc = C(XCP) + C(XCN), each a lone drawn plate in the .ac at 1 MHz",
         f"{values['plate_p_f'] * 1e12:.4f} + {values['plate_n_f'] * 1e12:.4f} = "
         f"{prediction.miller * 1e12:.4f} pF"),
        ("Bare prediction", "f0 = gm1 / (2 pi Cc)",
         f"{prediction.gm_input * 1e6:.2f} uS / (2 pi {prediction.miller * 1e12:.4f} pF) = "
         f"{_mhz(prediction.bare)} MHz"),
        ("Adapter factor", "a = abs(v(vip) - v(vin)) / abs(v(inp)) at the .ac crossing",
         f"{prediction.adapter:.4f}"),
        ("Output pole", "fp2 = (gm_XOP + gm_XON) / (2 pi CL)",
         f"({values['gm_output_p'] * 1e6:.1f} + {values['gm_output_n'] * 1e6:.1f}) uS / "
         f"(2 pi {values['load_f'] * 1e12:g} pF) = {_mhz(prediction.output_pole)} MHz"),
        ("Output pole factor", "k = sqrt((sqrt(1 + 4 x^2) - 1) / (2 x^2)), x = a f0 / fp2",
         f"x = {attenuated / prediction.output_pole:.4f}, k = {prediction.crossing:.4f}"),
        ("Corrected prediction", "f = k a f0",
         f"{prediction.crossing:.4f} x {prediction.adapter:.4f} x {_mhz(prediction.bare)} MHz = "
         f"{_mhz(prediction.corrected)} MHz"),
        ("Ratio", f"r = f / f_ac, the point passes when abs(r - 1) <= {TOLERANCE:g}",
         f"{_mhz(prediction.corrected)} / {_mhz(point.measured)} = {point.ratio:.4f}"),
    ]


def worst(points):
    """The point whose ratio lies farthest from 1, in either direction."""
    return max(points, key=lambda point: abs(point.ratio - 1))


def report(points, command, example=EXAMPLE):
    """The Markdown report of every point."""
    chosen = [point for point in points if (point.corner, point.common_mode) == example]
    if len(chosen) != 1:
        raise ProofError(f"no single point at {example[0]} and {example[1]:.1f} V for the equations")
    passed = sum(point.passed for point in points)
    farthest = worst(points)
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
        "the first-order prediction gm1 / (2 pi Cc). The deck `benches/buffer/proof/ugb.sp` repeats "
        "the `openloop` bench's setup (a DC servo on `inn` holds `out` at 0.6 V, 5 pF load, AC on "
        "`inp`) on the committed netlist at each corner of the buffer's limits file and at input "
        "common modes of " + _levels(COMMON_MODES) + " V. gm1 is the "
        "gm of `XA` in part `folded_cascode` at the operating point. Cc is the drawn Miller "
        "capacitance, `XCP` and `XCN` of part `compensation` together, each measured as a lone "
        "plate of the drawn size in the same `.ac` at the corner's cap section. The prediction is "
        "corrected by the adapter's attenuation and by the output pole's shift of the crossing, "
        f"and a point passes when it lies within {TOLERANCE:.0%} of the `.ac` figure. The "
        "prediction leaves out the zero of the nulling resistors and the folding stage's poles. "
        "You find each point's deck and ngspice log in a folder of its own under the build folder.",
        "",
        f"## Equations at {example[0]} and {example[1]:.1f} V",
        "",
        "| Step | Equation | Value |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {equation} | {value} |" for name, equation, value in equations(chosen[0])]
    lines += [
        "",
        "## Miller capacitance",
        "",
        "The deck also takes the Miller capacitance that the circuit shows at 100 kHz, "
        "gm1 abs(v(vip) - v(vin)) / (2 pi f abs(v(out))), and the swing of `gp` over that of `gn` "
        f"at the crossing. Over all points the first lies between {min(seen):.3f} and "
        f"{max(seen):.3f} times Cc, the two plates' sum, and the swing of `gp` lies between "
        f"{min(gates):.3f} and {max(gates):.3f} times that of `gn`.",
        "",
        "## Results",
        "",
        f"{passed} of {len(points)} points pass. The ratio farthest from 1 is {farthest.ratio:.4f} "
        f"at {farthest.corner} and {farthest.common_mode:.1f} V.",
        "",
        "| Corner | Common mode (V) | gm1 (uS) | Cc (pF) | Bare (MHz) | Adapter a | fp2 (MHz) | "
        "Output pole k | Corrected (MHz) | .ac UGB (MHz) | Ratio | Pass | Cc seen at 100 kHz (pF) | "
        "gp / gn swing |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        prediction = point.prediction
        lines.append(
            f"| {point.corner} | {point.common_mode:.1f} | {prediction.gm_input * 1e6:.2f} | "
            f"{prediction.miller * 1e12:.4f} | {_mhz(prediction.bare)} | {prediction.adapter:.4f} | "
            f"{_mhz(prediction.output_pole)} | {prediction.crossing:.4f} | "
            f"{_mhz(prediction.corrected)} | {_mhz(point.measured)} | {point.ratio:.4f} | "
            f"{'yes' if point.passed else 'no'} | {point.figures['miller_f'] * 1e12:.4f} | "
            f"{point.figures['gate_ratio']:.3f} |")
    return "\n".join(lines) + "\n"


# Command
def prove(folder, report_path, command, limits=None, netlist=None, deck=None, common_modes=None,
          workers=WORKERS):
    """Run every point, write the report and return the points."""
    netlist = netlist or NETLIST
    deck = deck or DECK
    plates = drawn_plates(netlist)
    jobs = [(corner, level) for corner in read_corners(limits or LIMITS)
            for level in (common_modes or COMMON_MODES)]
    print(f"ugb: {len(jobs)} runs on {workers} workers in {folder}")

    def one(job):
        corner, level = job
        point = measure(corner, level, folder, netlist=netlist, plates=plates, deck=deck)
        print(f"ugb: {point.corner} {level:.1f} V: gm1 {point.prediction.gm_input * 1e6:.2f} uS, "
              f"Cc {point.prediction.miller * 1e12:.4f} pF, predicted "
              f"{_mhz(point.prediction.corrected)} MHz, .ac {_mhz(point.measured)} MHz, "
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
    print(f"ugb: {passed} of {len(points)} points within {TOLERANCE:.0%}, farthest ratio "
          f"{farthest.ratio:.4f} at {farthest.corner} and {farthest.common_mode:.1f} V, "
          f"{time.monotonic() - started:.0f} s")
    return 0 if passed == len(points) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
