# Straight-line fit of frequency against control voltage

import math
import numbers


def _numbers(name, values):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be finite numbers, not {value!r}")
    return [float(value) for value in values]


def linear(vcon, frequency, centre):
    """Least-squares line through (VCON, f) points.

    Returns slope (Hz/V), intercept (Hz), r2, the fitted frequency at the centre
    VCON (Hz) and the gain, |slope| as a percentage of that frequency per volt.
    """
    x = _numbers("vcon", vcon)
    y = _numbers("frequency", frequency)
    if len(x) != len(y):
        raise ValueError(f"{len(x)} VCON points for {len(y)} frequencies")
    if len(x) < 3:
        raise ValueError(f"a fit needs at least 3 points, got {len(x)}")
    if len(set(x)) != len(x):
        raise ValueError("a VCON point repeats")
    if any(value <= 0 for value in y):
        raise ValueError("frequencies must be positive")
    centre = _numbers("centre", [centre])[0]

    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    syy = sum((b - mean_y) ** 2 for b in y)
    slope = sxy / sxx
    intercept = mean_y - slope * mean_x
    residual = sum((b - (intercept + slope * a)) ** 2 for a, b in zip(x, y))
    r2 = 1 - residual / syy if syy > 0 else 0.0
    fcentre = intercept + slope * centre
    if fcentre <= 0:
        raise ValueError(f"the fitted frequency at {centre:g} V is not positive")
    return {"slope": slope, "intercept": intercept, "r2": r2, "fcentre": fcentre,
            "gain_pct_per_v": abs(slope) / fcentre * 100}


def ring(delay_ms, vcon, centre, stages=3):
    """Implied figures of a ring of equal stages from each point's stage delay in ms.

    The delay is the sum over both edges that one stage passes in a period (Td + Tf).
    """
    delay = _numbers("delay_ms", delay_ms)
    if any(value <= 0 for value in delay):
        raise ValueError("the stage delay must be positive")
    frequency = [1e3 / (stages * value) for value in delay]
    figures = linear(vcon, frequency, centre)
    figures["frequency"] = frequency
    return figures
