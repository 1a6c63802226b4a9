# Mirror rows

from fractions import Fraction

import pytest

from abbmatchcells import draw
from abbmatchcells.primitives.mirror_row import (branch_units, mirror_pattern, mirror_row,
                                                 parse_ratio)
from conftest import spice_lines


def centroid(pattern, branch):
    places = [(column, row) for row, keys in enumerate(pattern)
              for column, name in enumerate(keys) if name == branch]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


@pytest.mark.parametrize("ratio", ["1:1:4", "1:4", "2:2:8", "1:2:3", "3:1", "1:1:1:1"])
def test_centroids_coincide(ratio):
    counts, _ = branch_units(ratio, 2)
    pattern = mirror_pattern(counts)
    print(f"{ratio}: {pattern}")
    for branch, count in enumerate(counts):
        assert sum(row.count(branch) for row in pattern) == count
        assert centroid(pattern, branch) == centroid(pattern, 0)


def test_half_units():
    assert branch_units("1:1:4", 2) == ([2, 2, 8], 1.0)
    assert branch_units("2:2:8", 2) == ([2, 2, 8], 2)
    assert mirror_pattern([2, 2, 8]) == [[2, 0, 2, 1, 2, 2], [2, 2, 1, 2, 0, 2]]


def test_mirror_netlist(case_lines):
    mirror = mirror_row(draw.new_layout(), "nfet_01v8", 1, 1, "1:2", name="mirror")
    lines = []
    for subcircuit in mirror.subcircuits():
        lines += spice_lines(subcircuit.text())
    assert lines == case_lines("nfet_mirror_1_2.spice")


def test_ports():
    mirror = mirror_row(draw.new_layout(), "nfet_01v8", 2, 2, [1, 1, 4])
    assert mirror.subcircuit.ports == ["D1", "D2", "D3", "G", "S", "B"]


@pytest.mark.parametrize("ratio", ["", "1", "1:x", "1:-1", "0:1", "1:1.5", [1.5, 2], [True, 1],
                                   [], None, "1::4"])
def test_bad_ratio(ratio):
    print(f"ratio {ratio!r}")
    with pytest.raises(ValueError, match="ratio"):
        parse_ratio(ratio)


@pytest.mark.parametrize("w, good", [(0.84, True), (0.83, False), (0.845, False), (0.85, True)])
def test_half_unit_width(w, good):
    print(f"w {w} for 1:1:4")
    if good:
        mirror_row(draw.new_layout(), "nfet_01v8", w, 1, "1:1:4")
    else:
        with pytest.raises(ValueError, match="w = "):
            mirror_row(draw.new_layout(), "nfet_01v8", w, 1, "1:1:4")


@pytest.mark.parametrize("ratio, good", [("16:16", True), ("16:17", False), ("32:32", True),
                                         ("32:34", False)])
def test_unit_limit(ratio, good):
    print(f"ratio {ratio}")
    if good:
        branch_units(ratio, 2)
    else:
        with pytest.raises(ValueError, match="units|ratio"):
            branch_units(ratio, 2)


@pytest.mark.parametrize("field, value", [("dummies", 0), ("dummies", 5), ("device", "nokit"),
                                          ("l", 0.1), ("w", 0.4)])
def test_parameters(field, value):
    arguments = {"device": "nfet_01v8", "w": 2, "l": 1, "ratio": "1:1:4", "dummies": 1}
    arguments[field] = value
    with pytest.raises(ValueError, match=field):
        mirror_row(draw.new_layout(), **arguments)
