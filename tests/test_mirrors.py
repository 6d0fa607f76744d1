"""Mirror arrays"""

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from wrasse import spice
from wrasse.primitives import mirror, rows

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "mirrors.sp"
CASES = ROOT / "tests" / "cases"


def centroid(row_patterns, member):
    places = [(x, y) for y, row in enumerate(row_patterns) for x, unit in enumerate(row) if unit == member]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("name", list(mirror.CELLS))
def test_centroids_coincide(name):
    _, size = mirror.CELLS[name]
    row_patterns = mirror.patterns(size)
    centres = {member: centroid(row_patterns, member) for member in mirror.MEMBERS}
    assert len(set(centres.values())) == 1, centres


def test_ratios_span():
    found = set()
    for _, size in mirror.CELLS.values():
        found |= set(mirror.ratios(size).values())
    assert {1.0, 2.0, 4.0} <= found


def test_interleave_spreads_units():
    assert rows.interleave({"R": 1, "O1": 2}) == ["O1", "R", "O1"]
    assert rows.mirrored({"R": 2, "O1": 2, "O2": 4}) == ["O2", "R", "O1", "O2", "O2", "O1", "R", "O2"]


@pytest.mark.parametrize("size, message", [
    (mirror.MirrorSize(1.0, 2.0, (1, 2, 4), 1), "even number of units"),
    (mirror.MirrorSize(1.0, 2.0, (2, 2), 1), "3 members"),
    (mirror.MirrorSize(1.0, 0.25, (2, 2, 4), 1), "below 0.3 um"),
    (mirror.MirrorSize(-1.0, 2.0, (2, 2, 4), 1), "must be positive"),
    (mirror.MirrorSize(1.0, 2.0, (2, 0, 4), 1), "at least 1"),
    (mirror.MirrorSize(1.0, 2.0, (2, 2, 4), 3), "one or two rows"),
])
def test_garbled_mirror_fails(kit, size, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match=message):
        mirror.cell(layout, kit, "case", ("nmos", size))


def schematics(replace=None):
    cells = []
    for name in mirror.CELLS:
        cells.append(CASES / f"{name}_skewed.spice" if name == replace else ROOT / "cells" / f"{name}.spice")
    return cells


@pytest.mark.parametrize("skewed, position", [("mirror_n_s", 1), ("mirror_p_s", 7)])
def test_ratio_error_follows_width(tmp_path, skewed, position):
    print(f"mirrors bench on the schematics and with {skewed} O2 drawn 1% wide, tt")
    plain = spice.run(BENCH, schematics(), tmp_path / "plain")["ratio_err_pct"]
    moved = spice.run(BENCH, schematics(skewed), tmp_path / "skewed")["ratio_err_pct"]
    assert len(plain) == 12
    # Hand calculation: the current follows the width, +1%
    shift = moved[position] - plain[position]
    print(f"O2 ratio error moves by {shift:.3f}%, hand calculation +1%")
    assert 0.8 <= shift <= 1.2
    assert moved[position - 1] == pytest.approx(plain[position - 1], abs=1e-3)


@pytest.mark.parametrize("name", ["mirror_n_l", "mirror_p_m"])
def test_extracted_widths_match(name):
    # Extract with signoff and sum the gate width on each member's drain
    print(f"signoff extract of {name}")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", name],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "build" / "extracted" / f"{name}.spice").read_text()
    widths = defaultdict(float)
    for line in text.splitlines():
        if not re.match(r"X\S+ .*sg13_lv_[np]mos", line):
            continue
        fields = line.split()
        nets = {field.split("__")[0] for field in fields[1:4]}
        width = float(re.search(r" w=([\d.]+)u", line).group(1))
        drains = nets & set(mirror.DRAINS.values())
        if not drains:
            assert nets == {"s"}, line
            continue
        (drain,) = drains
        widths[drain] += width
    _, size = mirror.CELLS[name]
    for member, number in zip(mirror.MEMBERS, size.units):
        expected = 2 * number * size.rows * size.finger_width
        assert widths[mirror.DRAINS[member]] == pytest.approx(expected)
