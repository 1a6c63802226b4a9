# Relative change of a figure between two runs

import math

import pytest

from abbmatchcells.bench import compare


@pytest.mark.parametrize("reference, other, limit, under", [
    (100, 101.99, 0.02, True),
    (100, 102.01, 0.02, False),
    (100, 98.01, 0.02, True),
    (100, 97.99, 0.02, False),
    (100, 100.99, 0.01, True),
    (100, 101.01, 0.01, False),
    (100, 99.01, 0.01, True),
    (100, 98.99, 0.01, False),
])
def test_limits(reference, other, limit, under):
    found = compare.change(reference, other)
    print(f"{reference} -> {other}: {found * 100:.3f} % against {limit * 100:g} %")
    assert compare.within(reference, other, limit) is under


def test_reference_is_the_denominator():
    assert compare.change(100, 102.02) == pytest.approx(0.0202)
    assert compare.change(102.02, 100) == pytest.approx(0.0198, abs=1e-4)
    assert not compare.within(100, 102.02, 0.02)
    assert compare.within(102.02, 100, 0.02)


def test_equal_values():
    assert compare.change(115.044, 115.044) == 0
    assert compare.within(115.044, 115.044, 0.01)


def test_limit_itself_is_not_under():
    assert compare.change(4, 5) == 0.25
    assert not compare.within(4, 5, 0.25)
    assert compare.within(4, 5, 0.2501)


@pytest.mark.parametrize("value", [0, 0.0, -1.5, math.nan, math.inf, -math.inf, None, "115.0", True, [1.0]])
def test_garbled_figures(value):
    with pytest.raises(ValueError, match="finite positive number"):
        compare.change(value, 1.0)
    with pytest.raises(ValueError, match="finite positive number"):
        compare.change(1.0, value)
    with pytest.raises(ValueError, match="finite positive number"):
        compare.within(value, 1.0, 0.02)


@pytest.mark.parametrize("limit", [0, -0.02, math.nan, None, "2 %"])
def test_garbled_limits(limit):
    with pytest.raises(ValueError, match="finite positive number"):
        compare.within(1.0, 1.0, limit)


@pytest.mark.parametrize("limit", [1, 2])
def test_percent_as_limit(limit):
    with pytest.raises(ValueError, match="fraction under 1"):
        compare.within(1.0, 1.01, limit)
