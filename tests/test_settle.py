# Settling check of a ring's periods

import math

import pytest

from abbmatchcells.bench import settle


@pytest.mark.parametrize("last, settles", [
    (100.49, True),     # shorter period first, 0.49 % apart
    (100.51, False),    # shorter period first, 0.51 % apart
    (99.51, True),      # longer period first, 0.49 % apart
    (99.49, False),     # longer period first, 0.51 % apart
])
def test_last_pair_at_the_tolerance(last, settles):
    periods = [100.0, 100.0, last]
    print(f"periods {periods}: {abs(last / 100 - 1) * 100:.2f} % apart")
    if settles:
        found = settle.settle(periods, count=0)
        assert found["settled_after"] == 0
        assert found["period"] == pytest.approx((200 + last) / 3)
    else:
        with pytest.raises(settle.NotSettled, match="100, 100, " + str(last)):
            settle.settle(periods, count=0)


def test_first_pair_at_the_tolerance():
    assert settle.settle([100.0, 100.49, 100.49, 100.49], count=0)["settled_after"] == 0
    assert settle.settle([100.0, 100.51, 100.51, 100.51], count=1)["settled_after"] == 1
    with pytest.raises(settle.NotSettled):
        settle.settle([100.0, 100.51, 100.51, 100.51], count=0)


def test_growing_run_worked_by_hand():
    # 150.0, 150.2, 150.3 agree pair by pair (0.133 % and 0.067 %), 137.58 to 150.0 is 9.0 %
    periods = [73.35, 137.58, 150.0, 150.2, 150.3]
    found = settle.settle(periods, count=2)
    print(found)
    assert found["settled_after"] == 2
    assert found["period"] == pytest.approx(450.5 / 3)
    assert found["periods"] == periods


def test_count_is_the_most_periods_before_settling():
    periods = [73.35, 137.58, 150.0, 150.2, 150.3]
    assert settle.settle(periods, count=2)["settled_after"] == 2
    with pytest.raises(settle.NotSettled, match="within 1 periods"):
        settle.settle(periods, count=1)


def test_only_the_last_run_of_agreeing_periods_counts():
    # the early pair agrees by chance, then the ring jumps and settles again
    periods = [100.0, 100.1, 110.0, 120.0, 120.1, 120.2]
    found = settle.settle(periods, count=3)
    assert found["settled_after"] == 3
    assert found["period"] == pytest.approx(120.1)
    with pytest.raises(settle.NotSettled):
        settle.settle(periods, count=2)


def test_too_few_settled_periods():
    with pytest.raises(settle.NotSettled, match="to 3 that agree"):
        settle.settle([120.0, 150.0, 150.0], count=5)
    assert settle.settle([120.0, 150.0, 150.0], count=5, measured=2)["period"] == 150.0


def test_drifting_run_never_settles():
    periods = [100.0 * 1.01 ** k for k in range(8)]
    with pytest.raises(settle.NotSettled, match="8 periods did not settle"):
        settle.settle(periods, count=5)


@pytest.mark.parametrize("periods", [[], [150.0]])
def test_single_or_no_period(periods):
    with pytest.raises(settle.NotSettled):
        settle.settle(periods, count=3)


@pytest.mark.parametrize("value", [None, "150.2", math.nan, math.inf, 0, -150.0, True])
def test_missing_or_garbled_period(value):
    with pytest.raises(ValueError, match="period 3"):
        settle.settle([150.0, 150.0, value, 150.0], count=3)


@pytest.mark.parametrize("name, value", [("count", -1), ("count", 1.5), ("count", None),
                                          ("count", True), ("measured", 1), ("measured", "3")])
def test_garbled_counts(name, value):
    options = {"count": 3, "measured": 3, name: value}
    with pytest.raises(ValueError, match=name):
        settle.settle([150.0] * 5, **options)


def test_garbled_tolerance():
    with pytest.raises(ValueError, match="tolerance"):
        settle.settle([150.0] * 5, count=3, tolerance=0)
