"""Own ngspice runs for tests and hand checks"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .pdk import Kit

CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
SECTIONS = ("typ", "bcs", "wcs")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no usable figure."""


def deck_text(bench, cells, kit, process="tt", vdd=1.2, temp=27.0, res=None, cap=None, seed=None,
              params=None):
    """The bench with the kit's models, the cells, {vdd} and the temperature.

    res and cap name a section of cornerRES.lib and cornerCAP.lib (typ, bcs
    or wcs); a deck of MOS devices alone leaves them out. A seed selects the
    kit's mismatch sections and draws one sample with it. params are set
    after the bench, so they override its own .param lines.
    """
    if process not in CORNERS:
        raise SimulationError(f"unknown process corner '{process}': use one of {', '.join(CORNERS)}")
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise SimulationError(f"bench {bench} is empty")
    suffix = "" if seed is None else "_mismatch"
    header = [
        f".lib {kit.models / 'cornerMOSlv.lib'} {CORNERS[process]}{suffix}",
    ]
    for library, prefix, section in (("cornerRES.lib", "res", res), ("cornerCAP.lib", "cap", cap)):
        if section is None:
            continue
        if section not in SECTIONS:
            raise SimulationError(f"unknown {library} section '{section}': use one of {', '.join(SECTIONS)}")
        header.append(f".lib {kit.models / library} {prefix}_{section}{suffix}")
    header += [
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        ".option numdgt=9",
    ]
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    for cell in cells:
        header.append(f".include {Path(cell).resolve()}")
    body = lines[1:]
    if params:
        # Set them before the bench's .end
        settings = [f".param {name}={value:g}" for name, value in params.items()]
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        at = ends[-1] if ends else len(body)
        body = body[:at] + settings + body[at:]
    # Keep the bench's title as the first line
    return "\n".join([lines[0]] + header + body) + "\n"


def figures(output):
    """Every 'name = number' line of an ngspice log, by name, in order."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure is not a number: {line.strip()}")
        found.setdefault(match.group(1), []).append(value)
    return found


def run(bench, cells, folder, kit=None, process="tt", vdd=1.2, temp=27.0, res=None, cap=None, seed=None,
        params=None):
    """Run a bench in its own folder, one thread, and return its figures."""
    kit = kit or Kit()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.sp"
    deck.write_text(deck_text(bench, cells, kit, process, vdd, temp, res, cap, seed, params))
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    # Keep ngspice to one thread; OMP_NUM_THREADS alone still let it take two cores
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent),
                       OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bench.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {bench} (exit {result.returncode}), see {folder / 'bench.out'}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"ngspice reported an error on {bench}: {line.strip()}")
    found = figures(log)
    if not found:
        raise SimulationError(f"{bench} printed no figure, see {folder / 'bench.out'}")
    return found
