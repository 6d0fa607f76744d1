"""Offset shares of the buffer"""

import argparse
import hashlib
import math
import re
import shutil
import sys
import tempfile
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from functools import partial
from pathlib import Path
from statistics import variance

from .. import spice
from ..pdk import Kit, KitError
from ..sizing import corners as corner_table
from .offset import BENCH, KIT_MODELS, restricted, statistics

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells" / "buffer.spice"
DOCS = ROOT / "doc"
REPORT = "buffer_offset_shares.md"
FIGURES = "buffer_offset_shares.toml"
GENERATOR = "make offset-shares (python3 -m wrasse.study.shares)"
TOP = "buffer"
SAMPLES = 300
INPUTS = (0.2, 1.0)
WORKERS = 2
MEAN_LIMIT = 0.5
SIGMA_LIMIT = 1.4
SUM_TOLERANCE = 0.15
NOMINAL_SEED = 1
WHOLE = "whole"
NO_MISMATCH = "no mismatch"

# Device groups, each as top-cell part instances with their devices or ALL of them
ALL = "all"
GROUPS = {
    "input pair": {"Xpair": ("XA", "XB")},
    "folding sinks": {"Xfold": ("XFD", "XRFD", "XFO", "XRFO", "XCD", "XCO")},
    "cascode load": {"Xfold": ("XLD", "XLO", "XKD", "XKO")},
    "tail and bias mirrors": {"Xfold": ("XT", "XFB", "XFG", "XRFG"), "Xbias": ALL, "Xvref": ALL},
    "shift bars": {"Xadapter": ("XBP", "XBN", "XFP", "XFN")},
    "degeneration bars": {"Xadapter": ("XDSP", "XDSN")},
    "shift sinks": {"Xadapter": ("XSP", "XSN")},
    "up sources": {"Xadapter": ("XUP", "XUN", "XRUP", "XRUN", "XUS", "XUC", "XDU", "XRDU", "XKUP", "XKUN")},
    "input-node devices": {"Xadapter": ("XIP", "XIN", "XJP", "XJN", "XSR", "XDSR", "XDS", "XUR", "XRUR", "XDJ")},
    "error amplifier": {"Xamplifier": ALL},
    "output stage": {"Xoutput": ALL, "Xcompensation": ALL},
}

# Kit model files that the decks load, and the draw form that the patch rewrites
LIBRARIES = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")
DRAW = re.compile(r"\b(a?gauss)\s*\(")
SWITCH = "(mm_ok!=1?0:1)"
SCALE = "(mm_ok != 1 ? 0 : 1) * ("
DEFAULT = re.compile(r"\bmm_ok\s*=\s*[-+.\d]")
KIT_PATH = "$PDK_ROOT/$PDK/libs.tech/ngspice/models"


class SharesError(RuntimeError):
    """A netlist, a group table, a model file or a run that the study cannot use."""


# Netlist and groups
def model_of(fields):
    """The model or subcircuit of an instance line: its last field that is not a parameter."""
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise SharesError(f"instance {fields[0]} names no model")
    return names[-1]


def kit_devices(text):
    """Every kit device below the top cell as (part instance, device), in netlist order."""
    parts, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            parts[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            if fields[0].startswith("+"):
                raise SharesError(f"netlist line {number} continues an instance, which the study does not read")
            if fields[0].upper().startswith("X"):
                parts[current].append(fields)
    if TOP not in parts:
        raise SharesError(f"the netlist has no top cell '{TOP}'")

    # Walk the top cell's parts
    found = []
    for fields in parts[TOP]:
        part = model_of(fields)
        if part not in parts:
            # A kit device placed in the top cell itself belongs to no part
            found.append((TOP, fields[0]))
            continue
        for device in parts[part]:
            model = model_of(device)
            if model in parts:
                raise SharesError(f"{fields[0]}.{device[0]} is a part inside a part, which the study does not split")
            if model not in KIT_MODELS:
                raise SharesError(f"{fields[0]}.{device[0]} uses model {model}, whose mismatch the study cannot switch")
            found.append((fields[0], device[0]))
    if len(found) != len(set(found)):
        raise SharesError("a kit device appears twice below the top cell")
    if not found:
        raise SharesError("the netlist holds no kit device")
    return found


def dotted(member):
    return ".".join(member)


def assign(devices, table=None):
    """Each group's devices; a kit device in no group or in two, or a name not in the netlist, fails."""
    table = GROUPS if table is None else table
    present = set(devices)
    members, problems = {}, []
    for group, entries in table.items():
        chosen = set()
        for part, names in entries.items():
            if names == ALL:
                inside = {member for member in devices if member[0] == part}
                if not inside:
                    problems.append(f"group '{group}' takes every device of {part}, which holds none")
                chosen |= inside
                continue
            for device in names:
                if (part, device) in present:
                    chosen.add((part, device))
                else:
                    problems.append(f"group '{group}' names {part}.{device}, which is not in the netlist")
        members[group] = chosen

    # Count each device's groups
    counts = Counter(member for chosen in members.values() for member in chosen)
    for member in devices:
        if counts[member] == 0:
            problems.append(f"kit device {dotted(member)} is in no group")
        elif counts[member] > 1:
            holders = [group for group, chosen in members.items() if member in chosen]
            problems.append(f"kit device {dotted(member)} is in {len(holders)} groups: {', '.join(holders)}")
    if problems:
        raise SharesError("; ".join(problems))
    return members


def switched(text):
    """The kit devices of a netlist that carry mm_ok=0."""
    found, instance_of, current = set(), {}, None
    lines = [line.split() for line in text.splitlines()]
    for fields in lines:
        if fields and fields[0].lower() == ".subckt" and fields[1] == TOP:
            current = TOP
        elif current == TOP and fields and fields[0].lower() == ".ends":
            current = None
        elif current == TOP and fields and fields[0].upper().startswith("X"):
            instance_of[model_of(fields)] = fields[0]
    for fields in lines:
        if fields and fields[0].lower() == ".subckt":
            current = instance_of.get(fields[1])
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current and fields and "mm_ok=0" in fields:
            found.add((current, fields[0]))
    return found


def netlist(text, keep, devices):
    """The netlist with mismatch on the devices in keep alone, checked device by device."""
    changed = restricted(text, set(keep))
    expected = set(devices) - set(keep)
    if switched(changed) != expected:
        wrong = sorted(switched(changed) ^ expected)
        raise SharesError(f"mm_ok=0 landed on the wrong devices: {', '.join(dotted(member) for member in wrong)}")
    return changed


# Kit models with a steady draw
def loaded_files(models):
    """The model files that the decks' corner libraries load, relative to the model folder."""
    models = Path(models)
    found, waiting = [], list(LIBRARIES)
    while waiting:
        relative = waiting.pop(0)
        if relative in found:
            continue
        path = models / relative
        if not path.is_file():
            raise SharesError(f"kit model file {path} is missing")
        found.append(relative)
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            keyword = fields[0].lower() if fields else ""
            # A .lib line with one name opens a section, with two it loads one
            if keyword in (".include", ".inc") and len(fields) > 1 or keyword == ".lib" and len(fields) > 2:
                target = (path.parent / fields[1].strip("'\"")).resolve()
                if not target.is_relative_to(models.resolve()):
                    raise SharesError(f"{path} loads {target}, outside the model folder")
                waiting.append(str(target.relative_to(models.resolve())))
    return found


def closing(text, start):
    """The index of the parenthesis that closes the one at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    return -1


def arguments_of(text):
    """Split a call's arguments at its top-level commas."""
    found, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            found.append(text[start:index])
            start = index + 1
    found.append(text[start:])
    return [argument.strip() for argument in found]


def steady(text, label):
    """The model text with each mm_ok draw made unconditional, and the number rewritten.

    ngspice's agauss and gauss return the nominal without drawing when their
    sigma argument is 0, so every later instance takes the deviate of the one
    before it. Each draw is therefore always made, and mm_ok only scales the
    deviation.
    """
    pieces, position, count = [], 0, 0
    for match in DRAW.finditer(text):
        if match.start() < position:
            continue
        opening = match.end() - 1
        end = closing(text, opening)
        if end < 0:
            continue
        parts = arguments_of(text[opening + 1:end])
        if len(parts) != 3 or re.sub(r"\s+", "", parts[2]) != SWITCH:
            continue
        function, nominal, spread = match.group(1), parts[0], parts[1]
        pieces.append(text[position:match.start()])
        pieces.append(f"(({nominal}) + {SCALE}{function}({nominal}, {spread}, 1) - ({nominal})))")
        position = end + 1
        count += 1
    pieces.append(text[position:])
    result = "".join(pieces)

    # Fail on any other use of mm_ok
    for number, line in enumerate(result.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        rest = DEFAULT.sub("", line.replace(SCALE, ""))
        if "mm_ok" in rest:
            raise SharesError(f"{label} line {number} uses mm_ok in a form the patch does not rewrite: {line.strip()}")
    return result, count


class PatchedKit(Kit):
    """The kit with its ngspice models and start-up file taken from a patched copy."""

    def __init__(self, models, spiceinit, name=None, root=None):
        super().__init__(name, root)
        self.copy = Path(models)
        self.start = Path(spiceinit)

    @property
    def models(self):
        return self.copy

    @property
    def spiceinit(self):
        return self.start


@contextmanager
def patched_kit(kit=None):
    """A kit whose model copy, in a temporary folder, draws every deviate whatever mm_ok says."""
    kit = kit or Kit()
    with tempfile.TemporaryDirectory(prefix="wrasse_models_") as folder:
        copy = Path(folder) / "models"
        shutil.copytree(kit.models, copy)
        total = 0
        for relative in loaded_files(copy):
            path = copy / relative
            text, count = steady(path.read_text(), f"{kit.models / relative}")
            if count:
                path.write_text(text)
                print(f"shares: {relative}, {count} mismatch draws made steady")
            total += count
        if total == 0:
            raise SharesError(f"no mismatch draw of mm_ok found in the models under {kit.models}")

        # Point the source path at the copy
        # ngspice looks up a library's relative .include in the source path before the library's own
        # folder, so the kit's start-up file would load the kit's files beside the copied corners.
        text = kit.spiceinit.read_text()
        if KIT_PATH not in text:
            raise SharesError(f"{kit.spiceinit} does not name the model folder as {KIT_PATH}")
        spiceinit = Path(folder) / "spiceinit"
        spiceinit.write_text(text.replace(KIT_PATH, str(copy)))
        yield PatchedKit(copy, spiceinit, kit.name, kit.root.parent)


# Runs
def read_vos(folder):
    """The one vos_mv of a finished run's log."""
    log = Path(folder) / "bench.out"
    if not log.is_file():
        raise SharesError(f"run {folder} left no log")
    try:
        found = spice.figures(log.read_text(errors="replace"))
    except spice.SimulationError as error:
        raise SharesError(f"run {folder}: {error}") from None
    values = found.get("vos_mv", [])
    if len(values) != 1:
        raise SharesError(f"run {folder} printed {len(values)} vos_mv figures, not one")
    return values[0]


def sample(cell, folder, corner, level, seed, kit, bench=BENCH):
    """vos_mv of one seed; the run's folder goes once read, and stays when the run fails."""
    folder = Path(folder)
    try:
        spice.run(bench, [cell], folder, kit=kit, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                  res=corner.res, cap=corner.cap, seed=seed, params={"vcm": level})
    except spice.SimulationError as error:
        raise SharesError(f"run {folder} failed: {error}") from None
    value = read_vos(folder)
    shutil.rmtree(folder)
    return value


def run_all(pool, jobs):
    """Each job's result in order; the first failure cancels the jobs not yet started."""
    futures = [pool.submit(job) for job in jobs]
    try:
        return [future.result() for future in futures]
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def measure_point(netlists, folder, corner, level, samples, kit, pool, bench=BENCH):
    """vos_mv of every seed for each netlist but the one without mismatch, and that one's single value."""
    values = {}
    for label, cell in netlists.items():
        if label == NO_MISMATCH:
            continue
        start = time.monotonic()
        where = Path(folder) / label.replace(" ", "_")
        jobs = [partial(sample, cell, where / f"sample_{seed}", corner, level, seed, kit, bench)
                for seed in range(1, samples + 1)]
        values[label] = run_all(pool, jobs)
        shutil.rmtree(where)
        print(f"shares: {corner.name} {level:.1f} V, {label}: {samples} samples, sigma "
              f"{statistics(values[label])[1]:.3f} mV ({time.monotonic() - start:.0f} s)", flush=True)
    nominal = sample(netlists[NO_MISMATCH], Path(folder) / "no_mismatch", corner, level, NOMINAL_SEED, kit, bench)
    print(f"shares: {corner.name} {level:.1f} V, without mismatch: {nominal:.4f} mV", flush=True)

    # Keep the samples beside the run
    labels = list(values)
    lines = [f"# Generated by '{GENERATOR}': vos_mv of each seed, without mismatch {nominal!r} mV",
             "seed," + ",".join(label.replace(" ", "_") for label in labels)]
    lines += [f"{index + 1}," + ",".join(repr(values[label][index]) for label in labels) for index in range(samples)]
    (Path(folder) / "samples.csv").write_text("\n".join(lines) + "\n")
    return values, nominal


# Figures
def meets(mean, sigma):
    """The rule on 300 samples: mean within 0.5 mV and sigma at most 1.4 mV."""
    return abs(mean) <= MEAN_LIMIT and sigma <= SIGMA_LIMIT


def point_figures(whole, groups, nominal, judged=True):
    """Offset statistics, each group's share, their sum and the linearity of one point.

    judged is False when the run leaves groups out, so the share sum is not held to 100%.
    """
    for label, values in groups.items():
        if len(values) != len(whole):
            raise SharesError(f"group '{label}' has {len(values)} samples against the whole run's {len(whole)}")
    mean, sigma, worst = statistics(whole)
    # Take the variances in exact arithmetic, so that a group without spread gives exactly zero
    total = variance(whole)
    if total == 0:
        raise SharesError("the whole run has no spread, so no share can be told")
    figures = {"samples": len(whole), "mean": mean, "sigma": sigma, "worst": worst, "meets": meets(mean, sigma),
               "no_mismatch": nominal, "groups": {}}
    for label, values in groups.items():
        share = variance(values)
        figures["groups"][label] = {"sigma": math.sqrt(share), "share": share / total}

    # Add up the shares and the deviations
    shares = [entry["share"] for entry in figures["groups"].values()]
    figures["share_sum"] = sum(shares)
    figures["share_error"] = figures["share_sum"] - 1
    deviations = [sum(values[index] - nominal for values in groups.values()) for index in range(len(whole))]
    figures["linearity"] = variance(deviations) / total if groups else 0.0
    figures["largest"] = max(figures["groups"], key=lambda label: figures["groups"][label]["share"]) if groups else ""
    figures["judged"] = judged
    figures["tellable"] = (not judged) or abs(figures["share_error"]) <= SUM_TOLERANCE
    return figures


# Tables
def label_of(point):
    return f"{point['corner']} {point['input']:.1f} V"


def point_lines(point):
    """The printed figures of one point."""
    lines = [f"shares: {label_of(point)}: mean {point['mean']:.3f} mV, sigma {point['sigma']:.3f} mV, "
             f"worst {point['worst']:.3f} mV, without mismatch {point['no_mismatch']:.3f} mV, rule "
             + ("met" if point["meets"] else "missed")]
    if not point["tellable"]:
        lines.append(f"shares: {label_of(point)}: the shares add up to {100 * point['share_sum']:.1f}% (linearity "
                     f"{100 * point['linearity']:.1f}%), more than {100 * SUM_TOLERANCE:.0f}% from 100%, so they "
                     "cannot be told")
        return lines
    for label, entry in point["groups"].items():
        lines.append(f"shares: {label_of(point)}:   {label:<22} sigma {entry['sigma']:.3f} mV, "
                     f"share {100 * entry['share']:.1f}%")
    note = "" if point["judged"] else ", not held to 100% because groups were left out"
    lines.append(f"shares: {label_of(point)}: sum {100 * point['share_sum']:.1f}% ({100 * point['share_error']:+.1f}%)"
                 f"{note}, linearity {100 * point['linearity']:.1f}%, largest {point['largest']}")
    return lines


def offset_table(points, inputs):
    """Corners down, mean, sigma and worst at each input, and the rule."""
    by_point = {(point["corner"], point["input"]): point for point in points}
    corners = list(dict.fromkeys(point["corner"] for point in points))
    header = "| Corner | " + " | ".join(f"Mean at {level:.1f} V (mV) | Sigma at {level:.1f} V (mV) | "
                                         f"Worst at {level:.1f} V (mV)" for level in inputs) + " | Rule |"
    lines = [header, "|---|" + "---|---|---|" * len(inputs) + "---|"]
    for corner in corners:
        cells, missed = [], []
        for level in inputs:
            point = by_point.get((corner, level))
            if point is None:
                cells.append("not run | not run | not run")
                continue
            cells.append(f"{point['mean']:.3f} | {point['sigma']:.3f} | {point['worst']:.3f}")
            if not point["meets"]:
                missed.append(f"{level:.1f}")
        verdict = "met" if not missed else f"missed at {' and '.join(missed)} V"
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def share_table(points):
    """Groups down, each point's share in percent across, then the sum and the linearity."""
    labels = list(points[0]["groups"])
    lines = ["| Group | " + " | ".join(label_of(point) for point in points) + " |",
             "|---|" + "---|" * len(points)]
    for label in labels:
        lines.append(f"| {label} | " + " | ".join(f"{100 * point['groups'][label]['share']:.1f}%"
                                                  for point in points) + " |")
    lines.append("| Sum | " + " | ".join(f"{100 * point['share_sum']:.1f}%" for point in points) + " |")
    lines.append("| Linearity | " + " | ".join(f"{100 * point['linearity']:.1f}%" for point in points) + " |")
    lines.append("| Whole sigma (mV) | " + " | ".join(f"{point['sigma']:.3f}" for point in points) + " |")
    lines.append("| Without mismatch (mV) | " + " | ".join(f"{point['no_mismatch']:.3f}" for point in points) + " |")
    return lines


def misses(points):
    return [label_of(point) for point in points if not point["meets"]]


# Documents
def report_text(points, inputs, samples, digest):
    missed = misses(points)
    met = len(points) - len(missed)
    verdict = (f"Every one of the {len(points)} points meets the rule." if not missed else
               f"{met} of {len(points)} points {'meets' if met == 1 else 'meet'} the rule. It misses at "
               + (", ".join(missed[:-1]) + " and " if len(missed) > 1 else "") + missed[-1] + ".")
    largest = Counter(point["largest"] for point in points).most_common(1)[0]
    lines = [
        f"*Generated by `make offset-shares` (python3 -m wrasse.study.shares) from cells/buffer.spice "
        f"and benches/buffer/offset.sp; do not edit.*",
        "",
        "# Buffer offset shares",
        "",
        "## Design",
        "",
        f"This page splits the buffer's input offset into the shares of its device groups. The figure is `vos_mv` "
        f"of the `offset` bench, the output less the input in unity gain, on {samples} samples (seeds 1 to "
        f"{samples}) at each corner of `signoff/buffer.limits.toml` and each input level. The netlist's SHA-256 is "
        f"`{digest}`.",
        "",
        "Each group is run on its own with `mm_ok=0` on every other kit device, and the share is its variance over "
        "the variance of the whole run. The runs use a copy of the kit's models in which every mismatch draw is "
        "made whatever `mm_ok` says and `mm_ok` only scales the deviation. Every device therefore takes the same "
        "deviates in every run, and the groups can be added sample by sample. `tests/test_offset_shares.py` holds "
        "a sample of the copy with `mm_ok=1` throughout against the kit's own models.",
        "",
        f"The shares of a point must add up to 100% within {100 * SUM_TOLERANCE:.0f}%, or the run fails and writes "
        "no page. The linearity is the variance of the sample-by-sample sum of the group deviations (each group's "
        "value less the offset without mismatch) over the whole run's variance. The offset without mismatch is one "
        "run with `mm_ok=0` on every device. Note that the kit's rppd model counts each of its mismatch terms in "
        "standard deviations as 1 plus a unit deviate, so a bar with `mm_ok=0` keeps each term at one standard "
        "deviation, the mean of its own draws, rather than at the model without mismatch.",
        "",
        f"## Offset on {samples} samples",
        "",
        f"A point meets the rule when the mean is within {MEAN_LIMIT:g} mV and sigma is at most {SIGMA_LIMIT:g} mV. "
        "The worst figure is the larger magnitude of the mean less and plus 3 sigma.",
        "",
        *offset_table(points, inputs),
        "",
        verdict,
        "",
        "## Shares",
        "",
        f"The largest share is that of the {largest[0]} at {largest[1]} of {len(points)} points.",
        "",
        *share_table(points),
        "",
    ]
    return "\n".join(lines)


def number(value):
    return repr(float(value))


def figures_text(points, samples, digest):
    lines = [
        f"# Generated by '{GENERATOR}'; do not edit",
        f'netlist_sha256 = "{digest}"',
        f"samples = {samples}",
        "first_seed = 1",
        f"mean_limit_mv = {number(MEAN_LIMIT)}",
        f"sigma_limit_mv = {number(SIGMA_LIMIT)}",
        f"share_sum_tolerance = {number(SUM_TOLERANCE)}",
        "groups = [" + ", ".join(f'"{label}"' for label in points[0]["groups"]) + "]",
    ]
    for point in points:
        lines += [
            "",
            "[[point]]",
            f'corner = "{point["corner"]}"',
            f"input_v = {number(point['input'])}",
            f"mean_mv = {number(point['mean'])}",
            f"sigma_mv = {number(point['sigma'])}",
            f"worst_mv = {number(point['worst'])}",
            f"meets = {'true' if point['meets'] else 'false'}",
            f"no_mismatch_mv = {number(point['no_mismatch'])}",
            f"share_sum = {number(point['share_sum'])}",
            f"share_sum_error = {number(point['share_error'])}",
            f"linearity = {number(point['linearity'])}",
            f'largest = "{point["largest"]}"',
        ]
        for label, entry in point["groups"].items():
            lines += ["", "[[point.group]]", f'name = "{label}"', f"sigma_mv = {number(entry['sigma'])}",
                      f"share = {number(entry['share'])}"]
    return "\n".join(lines) + "\n"


def write_docs(points, inputs, samples, digest, folder=DOCS):
    folder = Path(folder)
    (folder / REPORT).write_text(report_text(points, inputs, samples, digest))
    (folder / FIGURES).write_text(figures_text(points, samples, digest))
    print(f"shares: wrote {folder / REPORT} and {folder / FIGURES}")


# Options
def listed(text, kind):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise SharesError(f"--{kind} names nothing")
    return items


def options(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m wrasse.study.shares",
                                     description="Offset on many samples, split by device group")
    parser.add_argument("folder", nargs="?", default="build/study/shares", type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=None)
    parser.add_argument("--inputs", default=",".join(f"{level:g}" for level in INPUTS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--groups", default=None)
    return parser.parse_args(arguments)


def chosen(settings, every_corner):
    """The corners, inputs and groups of a run, and whether it is a whole run."""
    if settings.samples < 2:
        raise SharesError(f"--samples {settings.samples} gives no sigma: use at least 2")
    if settings.workers < 1:
        raise SharesError(f"--workers {settings.workers}: use at least 1")
    by_name = {corner.name: corner for corner in every_corner}
    names = listed(settings.corners, "corners") if settings.corners else list(by_name)
    unknown = [item for item in names if item not in by_name]
    if unknown:
        raise SharesError(f"unknown corner {', '.join(unknown)}: use {', '.join(by_name)}")
    try:
        inputs = [float(item) for item in listed(settings.inputs, "inputs")]
    except ValueError:
        raise SharesError(f"--inputs {settings.inputs} is not a list of numbers") from None
    groups = listed(settings.groups, "groups") if settings.groups else list(GROUPS)
    unknown = [item for item in groups if item not in GROUPS]
    if unknown:
        raise SharesError(f"unknown group {', '.join(unknown)}: use {', '.join(GROUPS)}")
    whole = (settings.samples >= SAMPLES and set(by_name) <= set(names) and set(INPUTS) <= set(inputs)
             and set(GROUPS) <= set(groups))
    corners = [by_name[item] for item in dict.fromkeys(names)]
    return corners, list(dict.fromkeys(inputs)), list(dict.fromkeys(groups)), whole


def main(arguments, docs=DOCS, cell=CELL):
    try:
        settings = options(arguments)
        corners, inputs, groups, whole = chosen(settings, corner_table.read())
        all_groups = set(groups) == set(GROUPS)
        text = Path(cell).read_text()
        digest = hashlib.sha256(text.encode()).hexdigest()
        devices = kit_devices(text)
        members = assign(devices)
        print(f"shares: {len(devices)} kit devices in {len(GROUPS)} groups, "
              + ", ".join(f"{group} {len(members[group])}" for group in GROUPS))

        # Write the netlists
        folder = settings.folder
        folder.mkdir(parents=True, exist_ok=True)
        kept = {WHOLE: set(devices), **{group: members[group] for group in groups}, NO_MISMATCH: set()}
        netlists = {}
        for label, keep in kept.items():
            netlists[label] = folder / f"{label.replace(' ', '_')}.spice"
            netlists[label].write_text(f"* Generated by '{GENERATOR}' from {cell}, mismatch on {label}; do not edit\n"
                                       + netlist(text, keep, devices))

        runs = len(corners) * len(inputs) * ((1 + len(groups)) * settings.samples + 1)
        print(f"shares: {settings.samples} samples at {', '.join(corner.name for corner in corners)} and "
              f"{', '.join(f'{level:.1f}' for level in inputs)} V, {runs} ngspice runs on {settings.workers} workers")
        points, start = [], time.monotonic()
        with patched_kit() as kit, ThreadPoolExecutor(settings.workers) as pool:
            for corner in corners:
                corner_table.sections(corner, kit)
            for corner in corners:
                for level in inputs:
                    where = folder / f"{corner.name}_{level:.1f}V"
                    shutil.rmtree(where, ignore_errors=True)
                    values, nominal = measure_point(netlists, where, corner, level, settings.samples, kit, pool)
                    point = point_figures(values[WHOLE], {group: values[group] for group in groups}, nominal,
                                          judged=all_groups)
                    point.update(corner=corner.name, input=level)
                    for line in point_lines(point):
                        print(line, flush=True)
                    if not point["tellable"]:
                        print(f"shares: failed, the shares at {label_of(point)} cannot be told, so no share "
                              "table and no page are written")
                        return 1
                    points.append(point)
        print(f"shares: {len(points)} points in {time.monotonic() - start:.0f} s")
    except (SharesError, spice.SimulationError, corner_table.CornerError, KitError, OSError) as error:
        print(f"shares: failed: {error}", flush=True)
        return 1

    # Print the tables and write the pages
    print()
    print("\n".join(offset_table(points, inputs)))
    print()
    print("\n".join(share_table(points)))
    print()
    if whole:
        write_docs(points, inputs, settings.samples, digest, docs)
    else:
        print("shares: a reduced run, so no page is written")
    missed = misses(points)
    if missed:
        print(f"shares: the rule misses at {', '.join(missed)}")
        return 1
    print("shares: the rule holds at every point")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
