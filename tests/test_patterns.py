"""Finger patterns of the pairs"""

import pytest

from wrasse.primitives import pair


def centroid(rows, device):
    places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == device]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("style", pair.STYLES)
@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_centroids_coincide(style, size):
    rows = pair.rows(style, pair.SIZES[style][size].units)
    for row in rows:
        assert row.count("A") == row.count("B")
    assert centroid(rows, "A") == centroid(rows, "B")


def test_named_patterns():
    assert pair.rows("cc", 1) == [["A", "B"], ["B", "A"]]
    assert pair.rows("cc", 2) == [list("ABBA"), list("BAAB")]
    assert pair.rows("id", 4) == [list("ABABBABA")]


@pytest.mark.parametrize("style, size, width, fingers", [
    ("id", "s", 4.0, 4), ("id", "m", 16.0, 8), ("id", "l", 64.0, 16),
    ("cc", "s", 4.0, 4), ("cc", "m", 16.0, 8), ("cc", "l", 64.0, 16),
])
def test_device_sizes(style, size, width, fingers):
    devices = pair.devices(style, pair.SIZES[style][size])
    assert [device.width for device in devices] == [width, width]
    assert [device.fingers for device in devices] == [fingers, fingers]
