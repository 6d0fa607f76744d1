"""Garbled sizes"""

import math

import klayout.db as db
import pytest

from wrasse.primitives import pair, ring
from wrasse.primitives.sizes import pcell_string, um_to_nm


@pytest.mark.parametrize("value, message", [
    (-1.0, "must be positive"),
    (0, "must be positive"),
    (0.1234, "off the"),
    (math.nan, "must be positive"),
    ("1u", "must be a number"),
    (True, "must be a number"),
])
def test_garbled_size_fails(kit, value, message):
    with pytest.raises(ValueError, match=message):
        um_to_nm(kit, value, "finger width")


def test_size_just_on_grid(kit):
    assert um_to_nm(kit, 0.305, "finger width") == 305


def test_non_string_pcell_parameter_fails():
    with pytest.raises(TypeError, match="must be a string"):
        pcell_string(2e-6, "w")
    assert pcell_string("2u", "w") == "2u"


@pytest.mark.parametrize("size, message", [
    (pair.PairSize(-1.0, 0.5, 2), "must be positive"),
    (pair.PairSize(1.0, 0, 2), "must be positive"),
    (pair.PairSize(1.0, 0.502, 2), "off the"),
    (pair.PairSize(1.0, 0.295, 2), "below 0.3 um"),
    (pair.PairSize(0.295, 0.5, 2), "below 0.3 um"),
    (pair.PairSize(1.0, 0.5, 0), "at least 1"),
])
def test_garbled_pair_fails(kit, size, message):
    layout = db.Layout()
    with pytest.raises(ValueError, match=message):
        pair.pair_cell(layout, kit, "case", "cc", size)


def test_odd_interdigitated_row_fails(kit):
    with pytest.raises(ValueError, match="even number"):
        pair.pair_cell(db.Layout(), kit, "case", "id", pair.PairSize(1.0, 0.5, 3))


def test_unknown_style_fails(kit):
    with pytest.raises(ValueError, match="unknown pair style"):
        pair.pair_cell(db.Layout(), kit, "case", "abba", pair.PairSize(1.0, 0.5, 2))


@pytest.mark.parametrize("size, message", [
    (ring.RingSize(-10.0, 5.0, 0.6), "must be positive"),
    (ring.RingSize(10.0, 5.0, 0.0), "must be positive"),
    (ring.RingSize(10.0, 5.001, 0.6), "off the"),
    (ring.RingSize(10.0, 5.0, 0.25), "holds no contact"),
])
def test_garbled_ring_fails(kit, size, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match=message):
        ring.ring_cell(layout, kit, "case", "sub", size)


def test_unknown_ring_kind_fails(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match="unknown ring kind"):
        ring.ring_cell(layout, kit, "case", "ptap", ring.SIZES["s"])
