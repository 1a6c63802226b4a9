# Settled ring over the VCON points against the stage bench's estimate

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import ring, stage

VDD = 1.8
POINTS = range(1, len(stage.FRACTIONS) + 1)


def settled(period_ms, td_ms, tf_ms):
    figures = {"edges": 9, "measured": 3, "vdd_v": VDD, "period_ms": period_ms, "settled_after": 0,
               "td_ms": td_ms, "tf_ms": tf_ms, "delay_ms": td_ms + tf_ms}
    for name in ring.OUTPUTS:
        figures[f"{name}_min"] = -0.05
        figures[f"{name}_max"] = 1.8
    return figures


def fake_points(change=None):
    """A ring whose frequency is exactly 5 + 2 VCON Hz, and a stage estimate 1 % slower."""
    def run_points(pairs, *args, **kwargs):
        found = {}
        for condition, point in pairs:
            period = 1e3 / (5 + 2 * stage.FRACTIONS[point - 1] * VDD)
            found[(condition, point)] = settled(period, 1.01 * period / 3 - 1.0, 1.0)
        if change:
            found.update(change)
        return found
    return run_points


def test_sweep_worked_by_hand(monkeypatch):
    # 5 + 2 x 0.9 = 6.8 Hz at 0.5 VDD, so the gain is 2 / 6.8 = 29.41 %/V; a
    # stage estimate 1 % slower at every point keeps R2 and the gain and reads 6.733 Hz
    monkeypatch.setattr(ring, "run_points", fake_points())
    result = ring.sweep(["tt"])["tt"]
    print(ring.sweep_report({"tt": result}))
    assert result["ring"]["r2"] == pytest.approx(1.0)
    assert result["ring"]["gain_pct_per_v"] == pytest.approx(29.4118, abs=1e-3)
    assert result["ring"]["fcentre"] == pytest.approx(6.8)
    assert result["stage"]["gain_pct_per_v"] == pytest.approx(29.4118, abs=1e-3)
    assert result["stage"]["fcentre"] == pytest.approx(6.8 / 1.01)


def test_sweep_fails_a_condition_with_a_failed_point(monkeypatch):
    error = spice.SimulationError("ring ff point 6: did not settle")
    monkeypatch.setattr(ring, "run_points", fake_points({("ff", 6): error}))
    results = ring.sweep(["tt", "ff"])
    assert results["ff"] is error
    assert not isinstance(results["tt"], Exception)
    assert "failed" in ring.sweep_report(results)


def test_sweep_fails_a_point_that_rests(monkeypatch):
    resting = settled(150.0, 49.0, 1.0)
    resting.update(edges=2)
    del resting["period_ms"]
    monkeypatch.setattr(ring, "run_points", fake_points({("tt", 2): resting}))
    result = ring.sweep(["tt"])["tt"]
    assert isinstance(result, spice.SimulationError) and "[2]" in str(result)
