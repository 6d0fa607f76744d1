"""Offset budget of the buffer"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..netlist import buffer, schematic

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "buffer" / "offset.sp"
LEVELS = (0.2, 1.0)
SAMPLES = 30
WORKERS = 2
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# Parts of the budget: part instance and its devices. "rest" takes the others.
GROUPS = {
    "pair": {"Xpair": ("XA", "XB")},
    "folding sinks": {"Xfold": ("XFD", "XFO", "XRFD", "XRFO")},
    "load and cascodes": {"Xfold": ("XLD", "XLO", "XCD", "XCO", "XKD", "XKO")},
    "shift bars": {"Xadapter": ("XBP", "XBN")},
    "shift sinks": {"Xadapter": ("XSP", "XSN", "XDSP", "XDSN")},
    "up sources": {"Xadapter": ("XUP", "XUN", "XRUP", "XRUN")},
}


class StudyError(RuntimeError):
    """A netlist or a run that the study cannot use."""


def part_of():
    """The subcircuit name of each top instance."""
    return {instance: part for instance, _, part in buffer.TOP}


def devices():
    """Every kit device of the buffer as (part instance, device instance)."""
    return [(instance, fields[0]) for instance, fields in buffer.device_lines()
            if any(field in KIT_MODELS for field in fields[1:])]


def group_devices(group):
    """The (part instance, device) pairs of one group, or of the rest."""
    if group == "all":
        return set(devices())
    if group == "rest":
        named = {(part, device) for members in GROUPS.values()
                 for part, names in members.items() for device in names}
        return set(devices()) - named
    if group not in GROUPS:
        raise StudyError(f"unknown group '{group}'")
    return {(part, device) for part, names in GROUPS[group].items() for device in names}


def restricted(text, keep):
    """The netlist with mismatch switched off (mm_ok=0) on every kit device outside keep."""
    subcircuit_parts = part_of()
    # Map each subcircuit to its one top instance
    instance_of = {part: instance for instance, part in subcircuit_parts.items()}
    if len(instance_of) != len(subcircuit_parts):
        raise StudyError("a part is instantiated more than once, so mismatch cannot be kept on one copy")
    lines, current, kept = [], None, set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = instance_of.get(fields[1])
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current and fields and any(field in KIT_MODELS for field in fields[1:]):
            if (current, fields[0]) in keep:
                kept.add((current, fields[0]))
            else:
                line += " mm_ok=0"
        lines.append(line)
    missing = keep - kept
    if missing:
        raise StudyError(f"devices not in the netlist: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def statistics(values):
    """Mean, sample sigma and the larger of |mean +- 3 sigma|."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def sample(cell, folder, level, seed, process, temp, section):
    found = spice.run(BENCH, [cell], folder / f"vcm_{level:g}_sample_{seed}", process=process, temp=temp,
                      res=section, cap=section, seed=seed, params={"vcm": level})
    if len(found.get("vos_mv", [])) != 1:
        raise StudyError(f"{folder}: sample {seed} at {level:g} V printed no single vos_mv")
    return found["vos_mv"][0]


def measure(group, folder, samples=SAMPLES, process="tt", temp=27.0, section="typ"):
    """vos_mv of each sample at each level, with mismatch on one group alone."""
    folder = Path(folder) / group.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "buffer.spice"
    cell.write_text(restricted(schematic(buffer.NAME), group_devices(group)))
    jobs = [(level, seed) for level in LEVELS for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(WORKERS) as pool:
        values = list(pool.map(lambda job: sample(cell, folder, job[0], job[1], process, temp, section), jobs))
    return {level: values[index * samples:(index + 1) * samples] for index, level in enumerate(LEVELS)}


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/study/offset")
    groups = ["all"] + list(GROUPS) + ["rest"]
    results = {}
    for group in groups:
        print(f"offset: {SAMPLES} samples at tt with mismatch on {group} alone, inputs "
              + " and ".join(f"{level:g}" for level in LEVELS) + " V")
        results[group] = {level: statistics(values) for level, values in measure(group, folder).items()}
    # Table in mV
    print("| Part | " + " | ".join(f"sigma at {level:g} V (mV) | 3 sigma at {level:g} V (mV)" for level in LEVELS)
          + " |")
    print("|---|" + "---|---|" * len(LEVELS))
    for group in groups:
        cells = " | ".join(f"{results[group][level][1]:.2f} | {results[group][level][2]:.2f}" for level in LEVELS)
        print(f"| {group} | {cells} |")
    for level in LEVELS:
        parts = math.sqrt(sum(results[group][level][1] ** 2 for group in groups if group != "all"))
        print(f"offset: at {level:g} V the parts' sigmas add to {parts:.2f} mV in power, "
              f"all together {results['all'][level][1]:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
