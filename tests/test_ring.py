"""Guard rings are closed, connected and labelled"""

import pytest

from wrasse.check import rings
from wrasse.primitives import catalog

from cases import broken_rings


@pytest.mark.parametrize("name", list(catalog.RINGS))
def test_ring_cells_closed(built, name):
    kind, _ = catalog.RINGS[name]
    print(f"ring check on {name}")
    report = rings.check(built / f"{name}.gds", "sub" if kind == "sub" else "w")
    assert report["contacts"] > 0


@pytest.mark.parametrize("name", list(catalog.PAIRS))
def test_pair_rings_closed(built, name):
    print(f"ring check on {name}")
    rings.check(built / f"{name}.gds", "w")


@pytest.fixture(scope="module")
def cases(tmp_path_factory, kit):
    return broken_rings.write(tmp_path_factory.mktemp("rings"), kit)


def test_whole_case_passes(cases):
    rings.check(cases["whole"], "sub")


def test_one_grid_gap_fails(cases):
    with pytest.raises(rings.RingError, match="open|not closed|pieces"):
        rings.check(cases["gap"], "sub")


def test_label_off_metal_fails(cases):
    with pytest.raises(rings.RingError, match="no label"):
        rings.check(cases["label_off"], "sub")


def test_wrong_label_fails(cases):
    with pytest.raises(rings.RingError, match="no label 'w'"):
        rings.check(cases["whole"], "w")


def test_garbled_layout_fails(cases):
    with pytest.raises(rings.RingError, match="cannot read"):
        rings.check(cases["garbled"], "sub")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rings.RingError, match="no layout"):
        rings.check(tmp_path / "none.gds", "sub")
