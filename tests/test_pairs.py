# Pairs

from fractions import Fraction

import pytest

from abbmatchcells import draw
from abbmatchcells.primitives.pairs import (common_centroid_pair, common_centroid_pattern,
                                            interdigitated_pair, interdigitated_pattern)
from conftest import spice_lines


def centroid(pattern, key):
    places = [(column, row) for row, keys in enumerate(pattern)
              for column, name in enumerate(keys) if name == key]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


@pytest.mark.parametrize("make", [common_centroid_pattern, interdigitated_pattern])
@pytest.mark.parametrize("units", [2, 4, 6, 8])
@pytest.mark.parametrize("rows", [1, 2])
def test_centroids_coincide(make, units, rows):
    pattern = make(units, rows)
    print(f"{make.__name__} units {units} rows {rows}: {pattern}")
    assert sum(row.count("A") for row in pattern) == units
    assert sum(row.count("B") for row in pattern) == units
    assert centroid(pattern, "A") == centroid(pattern, "B")


def test_patterns_by_hand():
    assert common_centroid_pattern(2) == [list("ABBA")]
    assert common_centroid_pattern(4, 2) == [list("ABBA"), list("BAAB")]
    assert interdigitated_pattern(4) == [list("ABABBABA")]
    assert interdigitated_pattern(2, 2) == [list("AB"), list("BA")]


def test_pair_netlist(case_lines):
    pair = common_centroid_pair(draw.new_layout(), "nfet_01v8", 1, 1, 2, gates="shared",
                                name="pair")
    lines = []
    for subcircuit in pair.subcircuits():
        lines += spice_lines(subcircuit.text())
    assert lines == case_lines("nfet_cc_w1_l1_u2.spice")


def test_separate_gates_ports():
    pair = interdigitated_pair(draw.new_layout(), "pfet_01v8", 1, 1, 2, gates="separate")
    assert pair.subcircuit.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert set(pair.ports) == set(pair.subcircuit.ports)


@pytest.mark.parametrize("field, value, good", [
    ("units", 3, False), ("units", 2, True), ("units", 1, False), ("units", 0, False),
    ("units", 32, True), ("units", 34, False), ("units", 2.0, False),
    ("rows", 0, False), ("rows", 1, True), ("rows", 2, True), ("rows", 3, False),
    ("dummies", 0, False), ("dummies", 1, True), ("dummies", 4, True), ("dummies", 5, False),
    ("gates", "shared", True), ("gates", "both", False),
    ("device", "nokit", False),
    ("w", 0.415, False), ("w", 0.42, True), ("w", 0.421, False),
    ("l", 0.145, False), ("l", 0.15, True),
])
@pytest.mark.parametrize("make", [common_centroid_pair, interdigitated_pair])
def test_parameters(make, field, value, good):
    arguments = {"device": "nfet_01v8", "w": 1, "l": 1, "units": 2, "rows": 1,
                 "dummies": 1, "gates": "shared"}
    arguments[field] = value
    print(f"{make.__name__} {field} = {value!r}")
    if good:
        make(draw.new_layout(), **arguments)
    else:
        with pytest.raises(ValueError, match=field):
            make(draw.new_layout(), **arguments)
