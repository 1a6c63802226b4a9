# Straight-line fit and the implied ring figures

import math

import pytest

from abbmatchcells.bench import fit

VCON = [0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44]


def test_exact_line():
    # f = 10 + 5 V: slope 5 Hz/V, 14.5 Hz at 0.9 V, gain 5 / 14.5 = 34.48 %/V
    frequency = [10 + 5 * v for v in VCON]
    result = fit.linear(VCON, frequency, 0.9)
    print(result)
    assert result["slope"] == pytest.approx(5)
    assert result["intercept"] == pytest.approx(10)
    assert result["r2"] == pytest.approx(1)
    assert result["fcentre"] == pytest.approx(14.5)
    assert result["gain_pct_per_v"] == pytest.approx(34.4828, abs=1e-4)


def test_worked_by_hand():
    # x deviations from 0.9: -0.54 -0.36 -0.18 0 0.18 0.36 0.54, sum of squares 0.9072
    # y = 10 11 12 13 14 15 17, mean 13.142857
    # Sxy = 0.18 * (-3*10 - 2*11 - 12 + 14 + 2*15 + 3*17) = 0.18 * 31 = 5.58
    # slope = 5.58 / 0.9072 = 6.150794, f(0.9) = 13.142857, gain = 46.800 %/V
    # Syy = 3.142857^2 + 2.142857^2 + 1.142857^2 + 0.142857^2 + 0.857143^2 + 1.857143^2 + 3.857143^2
    #     = 34.857143, and Sxy^2 / Sxx = 34.321429, so r2 = 34.321429 / 34.857143 = 0.984631
    frequency = [10, 11, 12, 13, 14, 15, 17]
    result = fit.linear(VCON, frequency, 0.9)
    assert result["slope"] == pytest.approx(6.150794, abs=1e-6)
    assert result["fcentre"] == pytest.approx(13.142857, abs=1e-6)
    assert result["gain_pct_per_v"] == pytest.approx(46.800, abs=1e-3)
    assert result["r2"] == pytest.approx(0.984631, abs=1e-6)


@pytest.mark.parametrize("sense", [1, -1])
def test_rising_and_falling_give_the_same_gain(sense):
    frequency = [20 + sense * 4 * (v - 0.9) for v in VCON]
    result = fit.linear(VCON, frequency, 0.9)
    assert result["gain_pct_per_v"] == pytest.approx(20)
    assert math.copysign(1, result["slope"]) == sense


def test_gain_either_side_of_15():
    # gain = slope / f(0.9) * 100; with f(0.9) = 100 Hz, slopes 14.99 and 15.01 Hz/V
    below = fit.linear(VCON, [100 + 14.99 * (v - 0.9) for v in VCON], 0.9)
    above = fit.linear(VCON, [100 + 15.01 * (v - 0.9) for v in VCON], 0.9)
    assert below["gain_pct_per_v"] < 15 < above["gain_pct_per_v"]


def test_r2_either_side_of_098():
    # the centre point lifted by d leaves the slope at 1, so
    # r2 = Sxx / (Sxx + 6 d^2 / 7) with Sxx = 0.9072, which is 0.98 at d = 0.14697
    def r2(d):
        frequency = [10 + v for v in VCON]
        frequency[3] += d
        return fit.linear(VCON, frequency, 0.9)["r2"]
    assert r2(0.145) > 0.98 > r2(0.15)


def test_ring_period_is_three_td():
    # Td 10 ms in three stages: 30 ms, 33.333 Hz
    result = fit.ring([10, 9, 8], [0.5, 0.9, 1.3], 0.9)
    assert result["frequency"][0] == pytest.approx(33.3333, abs=1e-4)
    assert result["frequency"][1] == pytest.approx(37.0370, abs=1e-4)


@pytest.mark.parametrize("vcon, frequency", [
    (VCON[:6], [1, 2, 3, 4, 5, 6, 7]),
    ([0.36, 0.36, 0.72], [1, 2, 3]),
    (VCON, [1, 2, 3, "4", 5, 6, 7]),
    (VCON, [1, 2, 3, float("nan"), 5, 6, 7]),
    (VCON, [1, 2, 3, 0, 5, 6, 7]),
    ([0.5, 0.9], [1, 2]),
])
def test_refuses_bad_points(vcon, frequency):
    with pytest.raises(ValueError):
        fit.linear(vcon, frequency, 0.9)


def test_refuses_a_negative_td():
    with pytest.raises(ValueError):
        fit.ring([10, -9, 8], [0.5, 0.9, 1.3], 0.9)
