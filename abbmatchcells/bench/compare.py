# Change of a figure between two runs

import math
import numbers


def positive(name, value, what="number"):
    """A finite positive number as a float, or a ValueError that names it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive {what}, not {value!r}")
    return float(value)


def change(reference, other):
    """Relative change |other / reference - 1| of a second run against the reference."""
    return abs(positive("other", other) / positive("reference", reference) - 1)


def within(reference, other, limit):
    """Whether the change is strictly under a limit given as a fraction (0.02 for 2 %)."""
    # A limit of 1 or more is refused, because it is almost always a percent passed as a fraction
    if positive("limit", limit) >= 1:
        raise ValueError(f"limit is a fraction under 1 (0.02 for 2 %), not {limit!r}")
    return change(reference, other) < limit
