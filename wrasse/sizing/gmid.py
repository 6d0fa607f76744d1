"""gm/ID tables of the low-voltage devices"""

import argparse
import math
import multiprocessing
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from ..pdk import Kit
from .corners import LIMITS, ROOT, Corner, read, sections

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
VDS = (0.1, 0.2, 0.35, 0.6)
VSB = (0.0, 0.2, 0.4)
VGS = tuple(round(0.01 * step, 2) for step in range(121))
# Reference device of every sweep, in um
WIDTH = 10.0
FINGERS = 1
WORKERS = 4
DEFAULT = ROOT / "build" / "sizing"
# Stored figure and the PSP operating-point value it is read from. PSP gives
# n-type equivalents, so PMOS values come out positive as well.
FIGURES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb",
           "vth": "vth", "vdsat": "vdss", "cgg": "cgg", "cdd": "cdd"}
SWEEP = "v-sweep"
# Largest misfit of PSP's gm against the central difference of ids
GM_TOLERANCE = 0.01
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
WRAPPED = re.compile(r"^[iv]\((.*)\)$")


class BuildError(RuntimeError):
    """A sweep that failed, printed an error or gave unusable results."""


class TableError(LookupError):
    """A table that is missing or garbled, or a request outside it."""


# Decks
@dataclass(frozen=True)
class Sweep:
    """One deck: every length, Vds and Vsb of one device at one corner."""

    device: str
    corner: Corner
    lengths: tuple = LENGTHS
    vds: tuple = VDS
    vsb: tuple = VSB

    @property
    def name(self):
        return f"gmid_{self.device}_{self.corner.name}"

    @property
    def shape(self):
        return (len(self.lengths), len(self.vds), len(self.vsb), len(VGS))

    @property
    def polarity(self):
        return 1.0 if self.device.endswith("nmos") else -1.0

    def instances(self):
        """(instance number, length index, Vds index, Vsb index) of every instance."""
        number = 0
        for length in range(len(self.lengths)):
            for drain in range(len(self.vds)):
                for body in range(len(self.vsb)):
                    yield number, length, drain, body
                    number += 1

    def vectors(self):
        """Raw-file vector of every instance and figure, by (instance, figure)."""
        return {(number, figure): op_vector(self.device, f"xm{number}", value)
                for number, *_ in self.instances() for figure, value in FIGURES.items()}

    def text(self, kit):
        """The deck, with the corner's MOS section, temperature and sweep."""
        sign = self.polarity
        mos = sections(self.corner, kit)["mos"]
        lines = [f"* {self.name}",
                 f".lib {mos[0]} {mos[1]}",
                 f".temp {self.corner.temp:g}",
                 "vg g 0 0"]
        # Share one drain source per Vds and one body source per Vsb
        for drain, value in enumerate(self.vds):
            lines.append(f"vd{drain} d{drain} 0 {sign * value:g}")
        for body, value in enumerate(self.vsb):
            lines.append(f"vb{body} b{body} 0 {-sign * value:g}")
        for number, length, drain, body in self.instances():
            lines.append(f"xm{number} d{drain} g 0 b{body} {self.device} "
                         f"w={WIDTH:g}u l={self.lengths[length]:g}u ng={FINGERS}")
        lines += [f".save {vector}" for vector in self.vectors().values()]
        step = VGS[1] - VGS[0]
        lines += [f".dc vg 0 {sign * VGS[-1]:g} {sign * step:g}", ".end"]
        return "\n".join(lines) + "\n"


def op_vector(device, instance, value):
    """The saved vector of a PSP operating-point value inside the kit's subcircuit."""
    return f"@n.{instance}.n{device}[{value}]".lower()


# Runs
class Ngspice(NGspiceSimulator):
    """spicelib's ngspice runner without a compatibility mode."""

    # spicelib passes -D ngbehavior=kiltpsa by default, which reads .lib as
    # .inc and so breaks the kit's corner libraries
    _compatibility_mode = None


_FOLDER = None


def _start_worker(counter, runs, spiceinit, pdk_root):
    """Give this worker its own run folder, the kit's .spiceinit and one thread."""
    global _FOLDER
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _FOLDER = Path(runs) / f"worker{number}"
    _FOLDER.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, _FOLDER / ".spiceinit")
    # spicelib passes no environment, so set the worker's own
    os.environ.update(PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")


def _pool(workers, runs, kit):
    # Fork, since spawn would fail in a caller's script without a main guard
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    return ProcessPoolExecutor(max_workers=workers, mp_context=context,
                               initializer=_start_worker,
                               initargs=(counter, str(runs), str(kit.spiceinit), str(kit.root.parent)))


def _simulate(name, text):
    """Write and run one deck in this worker's folder; return the deck and exit code."""
    deck = _FOLDER / f"{name}.sp"
    # Remove earlier outputs so a failed run never reads stale ones
    for suffix in (".raw", ".log", ".exe.log"):
        deck.with_suffix(suffix).unlink(missing_ok=True)
    deck.write_text(text)
    code = Ngspice.run(deck, exe_log=True, cwd=_FOLDER)
    return deck, code


def read_run(deck, vectors, points, code=0):
    """Check one finished run and return its vectors by name, as arrays.

    Fails with the deck's name on a non-zero exit, an error line in either log,
    an unreadable raw file, a missing vector, a wrong point count or a value
    that is not finite.
    """
    deck = Path(deck)
    name = deck.stem
    log = deck.with_suffix(".log")
    if code != 0:
        raise BuildError(f"ngspice failed on deck {name} (exit {code}), see {log}")
    for path in (log, deck.with_suffix(".exe.log")):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if ERROR_LINE.search(line) and "no error" not in line.lower():
                raise BuildError(f"ngspice reported an error on deck {name}: {line.strip()}")
    raw = deck.with_suffix(".raw")
    if not raw.is_file():
        raise BuildError(f"deck {name} wrote no raw file {raw}")
    try:
        result = RawRead(raw, dialect="ngspice", verbose=False)
        # Match names whether or not ngspice wrapped them in i() or v()
        found = {}
        for trace in result.get_trace_names():
            match = WRAPPED.match(trace.lower())
            found[match.group(1) if match else trace.lower()] = trace
        values = {}
        for vector in vectors:
            if vector.lower() not in found:
                raise BuildError(f"deck {name}: raw file {raw} has no vector {vector}")
            values[vector] = np.real(np.asarray(result.get_trace(found[vector.lower()]).get_wave(), dtype=complex))
    except BuildError:
        raise
    except Exception as problem:
        raise BuildError(f"deck {name}: cannot read raw file {raw}: {problem}") from None
    for vector, wave in values.items():
        if wave.shape != (points,):
            raise BuildError(f"deck {name}: vector {vector} has {wave.size} points, expected {points}")
        if not np.all(np.isfinite(wave)):
            raise BuildError(f"deck {name}: vector {vector} holds a value that is not finite")
    return values


def _sweep_in_worker(sweep, text):
    """Run one sweep deck and return its figures as arrays of the table's shape."""
    started = time.monotonic()
    deck, code = _simulate(sweep.name, text)
    vectors = sweep.vectors()
    values = read_run(deck, [SWEEP, *vectors.values()], len(VGS), code)
    gate = sweep.polarity * values[SWEEP]
    if np.max(np.abs(gate - np.array(VGS))) > 1e-6:
        raise BuildError(f"deck {sweep.name}: the gate sweep does not match the table's Vgs grid")
    figures = {figure: np.empty(sweep.shape) for figure in FIGURES}
    for number, length, drain, body in sweep.instances():
        for figure in FIGURES:
            figures[figure][length, drain, body] = values[vectors[number, figure]]
    check_figures(sweep.name, figures)
    return figures, time.monotonic() - started


def check_figures(name, figures):
    """Fail on a non-positive current or gds, or a gm that misfits the ids curve."""
    for figure in ("id", "gds"):
        if np.any(figures[figure] <= 0):
            raise BuildError(f"deck {name}: {figure} is not positive at some point")
    # Compare gm with the central difference of ids at one mid-sweep point
    step = VGS[1] - VGS[0]
    middle = len(VGS) // 2
    current = figures["id"][..., middle - 1:middle + 2]
    difference = (current[..., 2] - current[..., 0]) / (2 * step)
    misfit = np.max(np.abs(figures["gm"][..., middle] / difference - 1))
    if not misfit <= GM_TOLERANCE:
        raise BuildError(f"deck {name}: gm misfits the ids curve by {misfit:.2%} at Vgs = {VGS[middle]:g} V")
    return misfit


# Build
def table_path(folder, device, corner):
    name = corner.name if isinstance(corner, Corner) else corner
    return Path(folder) / f"{device}_{name}.npz"


def _write(folder, sweep, figures, command):
    path = table_path(folder, sweep.device, sweep.corner)
    corner = sweep.corner
    np.savez_compressed(
        path,
        generated=np.array(f"generated by {command}; do not edit"),
        device=np.array(sweep.device), corner=np.array(corner.name),
        process=np.array(corner.process), res=np.array(corner.res), cap=np.array(corner.cap),
        vdd=np.array(corner.vdd), temp=np.array(corner.temp),
        width=np.array(WIDTH), fingers=np.array(FINGERS),
        length=np.array(sweep.lengths), vds=np.array(sweep.vds), vsb=np.array(sweep.vsb),
        vgs=np.array(VGS), **figures)
    return path


def build(folder=DEFAULT, limits=LIMITS, corners=None, devices=DEVICES, lengths=LENGTHS,
          workers=WORKERS, command=None, kit=None):
    """Sweep every device at every corner and write one table each; return the paths.

    corners picks corner names out of the limits file (all by default). Run folders
    go under FOLDER/runs, one a worker.
    """
    started = time.monotonic()
    kit = kit or Kit()
    # Take the folder whole, since ngspice runs inside each worker's own folder
    folder = Path(folder).resolve()
    command = command or f"python3 -m wrasse.sizing.gmid {folder}"
    every = read(limits)
    if corners is not None:
        known = {corner.name: corner for corner in every}
        missing = [name for name in corners if name not in known]
        if missing:
            raise BuildError(f"no corner {', '.join(missing)} in {limits}")
        every = [known[name] for name in corners]
    for device in devices:
        if device not in DEVICES:
            raise BuildError(f"unknown device '{device}': use one of {', '.join(DEVICES)}")
    lengths = tuple(float(length) for length in lengths)
    if len(lengths) < 2 or lengths[0] <= 0 or any(b <= a for a, b in zip(lengths, lengths[1:])):
        raise BuildError(f"lengths must be two or more rising positive values, not {lengths}")
    if not 1 <= workers <= WORKERS:
        raise BuildError(f"workers must be 1 to {WORKERS}, not {workers}")
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not on PATH")
    # Write every deck first, so a corner the kit lacks fails before any run
    sweeps = [Sweep(device, corner, lengths) for corner in every for device in devices]
    texts = [sweep.text(kit) for sweep in sweeps]
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    print(f"gmid: {len(sweeps)} decks on {min(workers, len(sweeps))} workers into {folder}", flush=True)
    with _pool(min(workers, len(sweeps)), folder / "runs", kit) as pool:
        futures = {pool.submit(_sweep_in_worker, sweep, text): sweep for sweep, text in zip(sweeps, texts)}
        try:
            for future in as_completed(futures):
                sweep = futures[future]
                figures, seconds = future.result()
                paths.append(_write(folder, sweep, figures, command))
                print(f"gmid: deck {sweep.name} {math.prod(sweep.shape)} points "
                      f"in {seconds:.1f} s, {paths[-1].name}", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    print(f"gmid: {len(paths)} tables in {time.monotonic() - started:.1f} s", flush=True)
    return sorted(paths)


def _deck_in_worker(name, text, vectors, points):
    deck, code = _simulate(name, text)
    return read_run(deck, vectors, points, code)


def run_deck(name, text, vectors, points, folder=None, kit=None):
    """Run one deck in a worker of its own and return its checked vectors.

    The run folder defaults to a new one under /tmp.
    """
    kit = kit or Kit()
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="gmid-"))
    with _pool(1, folder, kit) as pool:
        return pool.submit(_deck_in_worker, name, text, list(vectors), points).result()


def operating_point(device, corner, length, vds, vsb, vgs, width=WIDTH, folder=None, kit=None):
    """One device's PSP operating-point figures at one bias, by a fresh .op run.

    Voltages are magnitudes and sizes in um. Returns id, gm, gds, gmb, vth,
    vdsat and cgg as n-type equivalents.
    """
    kit = kit or Kit()
    if device not in DEVICES:
        raise BuildError(f"unknown device '{device}': use one of {', '.join(DEVICES)}")
    for what, value in (("length", length), ("width", width), ("Vds", vds), ("Vsb", vsb), ("Vgs", vgs)):
        if not math.isfinite(value) or value < 0 or (value == 0 and what in ("length", "width")):
            raise BuildError(f"{what} = {value} is not a usable bias or size")
    sign = 1.0 if device.endswith("nmos") else -1.0
    mos = sections(corner, kit)["mos"]
    name = f"gmid_op_{device}_{corner.name}"
    vectors = {figure: op_vector(device, "xm0", value) for figure, value in FIGURES.items()}
    text = "\n".join([
        f"* {name}", f".lib {mos[0]} {mos[1]}", f".temp {corner.temp:g}",
        f"vg g 0 {sign * vgs:.9g}", f"vd d 0 {sign * vds:.9g}", f"vb b 0 {-sign * vsb:.9g}",
        f"xm0 d g 0 b {device} w={width:.9g}u l={length:.9g}u ng={FINGERS}",
        *[f".save {vector}" for vector in vectors.values()],
        ".op", ".end"]) + "\n"
    values = run_deck(name, text, vectors.values(), 1, folder, kit)
    return {figure: float(values[vector][0]) for figure, vector in vectors.items()}


# Tables
@dataclass(frozen=True)
class Point:
    """Figures of the reference device at one bias, per um of width."""

    vgs: float        # V, magnitude
    gm_id: float      # 1/V
    id_per_w: float   # A/um
    gm_gds: float     # intrinsic gain
    gds_per_w: float  # S/um
    vdsat: float      # V
    cgg_per_w: float  # F/um
    vth: float        # V
    cdd_per_w: float  # F/um, all capacitance at the drain


def rising_edge(gm_id):
    """Index of the largest gm/ID, where the falling branch used for inversion starts."""
    gm_id = np.asarray(gm_id, dtype=float)
    if gm_id.size == 0 or not np.all(np.isfinite(gm_id)):
        raise TableError("gm/ID curve is empty or not finite")
    return int(np.argmax(gm_id))


def _weights(grid, value, what, logarithmic=False):
    """Grid indices and weights of linear interpolation, refusing a value off the grid."""
    grid = np.asarray(grid, dtype=float)
    if not math.isfinite(value) or value < grid[0] * (1 - 1e-9) - 1e-12 or value > grid[-1] * (1 + 1e-9) + 1e-12:
        raise TableError(f"{what} = {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
    upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
    low, high = grid[upper - 1], grid[upper]
    if logarithmic:
        share = math.log(value / low) / math.log(high / low)
    else:
        share = (value - low) / (high - low)
    share = min(max(float(share), 0.0), 1.0)
    return [(index, weight) for index, weight in ((upper - 1, 1 - share), (upper, share)) if weight > 1e-12]


def _mix(parts, geometric):
    """Weighted mean of node records, geometric for the keys named; values may be arrays."""
    total = {}
    for weight, record in parts:
        for key, value in record.items():
            total[key] = total.get(key, 0.0) + weight * (np.log(value) if key in geometric else value)
    return {key: np.exp(value) if key in geometric else value for key, value in total.items()}


# Figures interpolated geometrically along each axis. Current and gds follow
# Vsb exponentially in weak inversion, and current, gds and cgg roughly a
# power of the length, which is interpolated in log L on its doubling grid.
AXES = {
    "vsb": ("id_per_w", "gds_per_w"),
    "vds": ("gds_per_w",),
    "length": ("id_per_w", "gds_per_w", "cgg_per_w"),
}


class Table:
    """One device's gm/ID table at one corner.

    Table.load(folder, device, corner) reads it. at(length, vds, vsb, gm_id)
    and at_vgs(length, vds, vsb, vgs) return a Point, interpolated piecewise
    linearly between grid nodes, in Vds, Vsb and log L (see AXES for the
    figures taken geometrically). Lengths are in um, voltages are magnitudes.
    A request off the grid, or a gm/ID above a node's peak, fails.
    """

    KEYS = ("generated", "device", "corner", "width", "length", "vds", "vsb", "vgs", *FIGURES)

    def __init__(self, path, data):
        self.path = Path(path)
        self.device = str(data["device"])
        self.corner = str(data["corner"])
        self.width = float(data["width"])
        self.length = np.asarray(data["length"], dtype=float)
        self.vds = np.asarray(data["vds"], dtype=float)
        self.vsb = np.asarray(data["vsb"], dtype=float)
        self.vgs = np.asarray(data["vgs"], dtype=float)
        self.figures = {figure: np.asarray(data[figure], dtype=float) for figure in FIGURES}
        for what, grid in (("length", self.length), ("vds", self.vds), ("vsb", self.vsb), ("vgs", self.vgs)):
            if grid.ndim != 1 or grid.size < 2 or not np.all(np.diff(grid) > 0):
                raise TableError(f"table {self.path}: the {what} grid does not rise steadily")
        shape = (self.length.size, self.vds.size, self.vsb.size, self.vgs.size)
        for figure, values in self.figures.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"table {self.path}: {figure} is garbled")
        for figure in ("id", "gds"):
            if np.any(self.figures[figure] <= 0):
                raise TableError(f"table {self.path}: {figure} is not positive at some point")

    @classmethod
    def load(cls, folder, device, corner):
        """Read the table of one device at one corner (a Corner or its name)."""
        path = table_path(folder, device, corner)
        if not path.is_file():
            raise TableError(f"no gm/ID table at {path}: build it with python3 -m wrasse.sizing.gmid")
        try:
            with np.load(path, allow_pickle=False) as stored:
                missing = [key for key in cls.KEYS if key not in stored.files]
                if missing:
                    raise TableError(f"table {path} lacks {', '.join(missing)}")
                data = {key: stored[key] for key in cls.KEYS}
        except TableError:
            raise
        except Exception as problem:
            raise TableError(f"cannot read table {path}: {problem}") from None
        return cls(path, data)

    # Grid nodes
    def _node(self, length, drain, body, vgs):
        """Figures of one grid node at one gate voltage, by interpolation along Vgs."""
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise TableError(f"Vgs = {vgs:g} V is outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        curve = {figure: values[length, drain, body] for figure, values in self.figures.items()}
        current = math.exp(np.interp(vgs, self.vgs, np.log(curve["id"])))
        gds = math.exp(np.interp(vgs, self.vgs, np.log(curve["gds"])))
        return {
            "vgs": vgs,
            "gm_id": float(np.interp(vgs, self.vgs, curve["gm"] / curve["id"])),
            "id_per_w": current / self.width,
            "gds_per_w": gds / self.width,
            "vdsat": float(np.interp(vgs, self.vgs, curve["vdsat"])),
            "cgg_per_w": float(np.interp(vgs, self.vgs, curve["cgg"])) / self.width,
            "vth": float(np.interp(vgs, self.vgs, curve["vth"])),
            "cdd_per_w": float(np.interp(vgs, self.vgs, curve["cdd"])) / self.width,
        }

    def _node_vgs(self, length, drain, body, gm_id):
        """Gate voltage of one grid node at a gm/ID, on its falling branch."""
        ratio = self.figures["gm"][length, drain, body] / self.figures["id"][length, drain, body]
        start = rising_edge(ratio)
        branch = ratio[start:]
        node = (f"{self.device} {self.corner} L = {self.length[length]:g} um, "
                f"Vds = {self.vds[drain]:g} V, Vsb = {self.vsb[body]:g} V")
        if np.any(np.diff(branch) >= 0):
            raise TableError(f"table {self.path}: gm/ID does not fall steadily above its peak at {node}")
        if not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside {branch[-1]:.3g} to {branch[0]:.3g} /V at {node}")
        return float(np.interp(gm_id, branch[::-1], self.vgs[start:][::-1]))

    def mixed(self, length, vds, vsb, evaluate):
        """Interpolate one node function's record over the Vsb, Vds and length grid, in that order."""
        lengths = []
        for first, share_length in _weights(self.length, length, "length", logarithmic=True):
            drains = []
            for second, share_drain in _weights(self.vds, vds, "Vds"):
                bodies = [(share_body, evaluate(first, second, third))
                          for third, share_body in _weights(self.vsb, vsb, "Vsb")]
                drains.append((share_drain, _mix(bodies, AXES["vsb"])))
            lengths.append((share_length, _mix(drains, AXES["vds"])))
        return _mix(lengths, AXES["length"])

    def _blend(self, length, vds, vsb, evaluate):
        """The Point of one node function, interpolated over the grid."""
        total = self.mixed(length, vds, vsb, evaluate)
        total["gm_gds"] = total["gm_id"] * total["id_per_w"] / total["gds_per_w"]
        return Point(**{key: float(total[key]) for key in Point.__dataclass_fields__})

    # Look-ups
    def at_vgs(self, length, vds, vsb, vgs):
        """The Point at a gate-source voltage."""
        return self._blend(length, vds, vsb, lambda *node: self._node(*node, vgs))

    def at(self, length, vds, vsb, gm_id):
        """The Point at a gm/ID, inverted on each node's falling branch."""
        return self._blend(length, vds, vsb,
                           lambda *node: self._node(*node, self._node_vgs(*node, gm_id)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wrasse.sizing.gmid",
                                     description="Build the gm/ID tables of every device and corner.")
    parser.add_argument("folder", nargs="?", default=str(DEFAULT), help="output folder (default build/sizing)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits TOML with the corners")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once, 1 to 4")
    options = parser.parse_args(argv)
    command = " ".join(["python3 -m wrasse.sizing.gmid", *(argv if argv is not None else sys.argv[1:])])
    try:
        build(options.folder, options.limits, workers=options.workers, command=command.strip())
    except (BuildError, LookupError, ValueError, RuntimeError) as problem:
        print(f"gmid: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
