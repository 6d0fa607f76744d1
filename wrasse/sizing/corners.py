"""Specification corners and kit sections"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..pdk import Kit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "buffer.limits.toml"

# Kit library file and section prefix of each kind
LIBRARIES = {
    "mos": ("cornerMOSlv.lib", "mos_"),
    "res": ("cornerRES.lib", "res_"),
    "cap": ("cornerCAP.lib", "cap_"),
}
KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)


class CornerError(ValueError):
    """A limits file or corner that cannot be read or has no kit section."""


@dataclass(frozen=True)
class Corner:
    """One specification corner. A missing res or cap is the typical one."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def _text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise CornerError(f"{where}: '{key}' must be a non-empty string, not {value!r}")
    return value.strip()


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _load(path):
    """A limits TOML as a dictionary; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file at {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise CornerError(f"cannot read limits file {path}: {problem}") from None


def read(path=LIMITS):
    """The [[corner]] entries of a limits TOML, in file order."""
    path = Path(path)
    data = _load(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"limits file {path} has no [[corner]] entry")
    corners = []
    for number, entry in enumerate(entries, 1):
        where = f"{path} corner {number}"
        if not isinstance(entry, dict):
            raise CornerError(f"{where} is not a table")
        unknown = sorted(set(entry) - KEYS)
        if unknown:
            raise CornerError(f"{where}: unknown key {', '.join(unknown)}")
        name = _text(entry, "name", where)
        where = f"{path} corner '{name}'"
        corner = Corner(
            name=name,
            process=_text(entry, "process", where),
            vdd=_number(entry, "vdd", where),
            temp=_number(entry, "temp", where),
            res=_text(entry, "res", where) if "res" in entry else "typ",
            cap=_text(entry, "cap", where) if "cap" in entry else "typ",
        )
        if corner.vdd <= 0:
            raise CornerError(f"{where}: vdd must be positive, not {corner.vdd:g}")
        corners.append(corner)
    names = [corner.name for corner in corners]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CornerError(f"limits file {path} repeats corner {', '.join(doubled)}")
    return corners


def specs(path=LIMITS):
    """The [[spec]] entries of a limits TOML, by name."""
    entries = _load(path).get("spec")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"limits file {path} has no [[spec]] entry")
    found = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CornerError(f"{path} spec {number} is not a table")
        found[_text(entry, "name", f"{path} spec {number}")] = entry
    return found


def library_sections(path):
    """The .LIB section names of one kit library file."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"kit library {path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = SECTION.match(line)
        if match:
            found.append(match.group(1).lower())
    if not found:
        raise CornerError(f"kit library {path} has no .LIB section")
    return found


def sections(corner, kit=None):
    """Map kind (mos, res, cap) to (library path, section) for one corner."""
    kit = kit or Kit()
    wanted = {"mos": corner.process, "res": corner.res, "cap": corner.cap}
    found = {}
    for kind, (file, prefix) in LIBRARIES.items():
        library = kit.models / file
        section = prefix + wanted[kind].lower()
        if section not in library_sections(library):
            raise CornerError(
                f"corner '{corner.name}': the kit has no {kind} corner '{wanted[kind]}' "
                f"(no section {section} in {library})")
        found[kind] = (library, section)
    return found


def lib_lines(corner, kit=None, kinds=("mos", "res", "cap")):
    """The .lib lines that load one corner's kit sections."""
    found = sections(corner, kit)
    return [f".lib {found[kind][0]} {found[kind][1]}" for kind in kinds]
