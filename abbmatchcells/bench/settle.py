# Settling of a ring's periods

import math
import numbers

from . import compare

TOLERANCE = 0.005
MEASURED = 3


class NotSettled(ValueError):
    pass


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value != int(value) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _shown(periods):
    return ", ".join(f"{value:.6g}" for value in periods) or "none"


def settle(periods, count, measured=MEASURED, tolerance=TOLERANCE):
    """Where a run of consecutive periods settles, and the mean of its last `measured`.

    The run has settled from period k (0-based) on when every period after k
    agrees with the one before it within `tolerance`, each pair judged by
    compare.within with the earlier period as the reference. At most `count`
    periods may come before k, and the last `measured` periods must all lie in
    the settled run. Returns {"settled_after": k, "period": mean, "periods": list};
    a run that does not settle raises NotSettled with the periods it saw.
    """
    values = [compare.positive(f"period {index + 1}", value) for index, value in enumerate(periods)]
    count = _count("count", count, 0)
    measured = _count("measured", measured, 2)
    compare.positive("tolerance", tolerance)

    # walk back from the last period while each pair agrees
    start = max(len(values) - 1, 0)
    while start > 0 and compare.within(values[start - 1], values[start], tolerance):
        start -= 1
    settled = len(values) - start
    if start > count or settled < measured:
        raise NotSettled(f"{len(values)} periods did not settle within {count} periods "
                         f"to {measured} that agree within {tolerance * 100:g} %: {_shown(values)}")
    return {"settled_after": start, "period": sum(values[-measured:]) / measured, "periods": values}
