# Sizing loop: normalised margins against the specification's rows

import math
import tomllib

from .. import spice

LIMITS = spice.ROOT / "signoff" / "abbmatchcells.limits.toml"

# R2 is held to this design target, above the row's limit, to leave room for the
# block's wiring past what the trial's own extracted stage adds
R2_TARGET = 0.985
# every limited device carries at least this many times the current that it faces
BUDGET_RATIO = 3
# the rings round a block cost about this many um times its perimeter
RING_WIDTH = 2.5
STATISTICS = ("sigma/mean",)


class ScoreError(ValueError):
    pass


class FailedCorner(ScoreError):
    """A corner whose run aborted or whose ring did not settle: the trial fails."""


def limits(path=LIMITS):
    """The limits that the score uses, from the locked specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
        found = {"r2": rows["frequency_linearity"]["min"], "gain": rows["tuning_gain"]["min"],
                 "current": rows["supply_current"]["max"], "spread": rows["frequency_spread"]["max"],
                 "area": rows["vco_area"]["max"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ScoreError(f"no limit for {error} in {path}") from error
    if rows["frequency_spread"].get("statistic") not in STATISTICS:
        raise ScoreError(f"{path}: frequency_spread is not judged as sigma/mean")
    if not found["r2"] < R2_TARGET < 1:
        raise ScoreError(f"the R2 target {R2_TARGET} must lie between the limit {found['r2']} and 1")
    return found


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ScoreError(f"{name}: no number to score, got {value!r}")
    return float(value)


def block_area(stage_um2, added_um2, end_um2):
    """Estimated block area: a row of three stages that overlap by one ring band (the
    first stage whole, and what each further stage adds to the row), the end cell with
    the bias, buffer and switch, in a near-square core, and the block's rings at
    RING_WIDTH times the core's perimeter."""
    core = (_number("stage area", stage_um2) + 2 * _number("added area", added_um2)
            + _number("end cell area", end_um2))
    if core <= 0:
        raise ScoreError(f"the core's area must be positive, not {core:g} um2")
    return core + RING_WIDTH * 4 * math.sqrt(core)


def margins(figures, bound=None):
    """Normalised margin of every figure, positive where it holds.

    figures maps a key to a value: ("r2", corner), ("gain", corner),
    ("current", corner) in nA (the largest over the points), ("spread",) as
    sigma/mean, ("budget",) as the least ratio and ("area",) in um2. A value of
    FailedCorner in any place fails the trial.

    R2's margin is its distance above the target over what the target leaves to
    1, so that it reads 1 for a straight line and 0 at the target. The other
    figures are taken against their limit, as a share of it.
    """
    bound = bound or limits()
    found = {}
    for key, value in figures.items():
        if isinstance(value, FailedCorner):
            raise value
        name = key[0]
        label = " ".join(map(str, key))
        value = _number(label, value)
        if name == "r2":
            found[key] = (value - R2_TARGET) / (1 - R2_TARGET)
        elif name == "gain":
            found[key] = (value - bound["gain"]) / bound["gain"]
        elif name == "current":
            found[key] = (bound["current"] - value) / bound["current"]
        elif name == "spread":
            found[key] = (bound["spread"] - value) / bound["spread"]
        elif name == "budget":
            found[key] = (value - BUDGET_RATIO) / BUDGET_RATIO
        elif name == "area":
            found[key] = (bound["area"] - value) / bound["area"]
        else:
            raise ScoreError(f"no row to score {label} against")
    return found


def required(corners, full=True):
    """Keys that a score must hold: R2, gain and current at each corner, and with full
    the spread, the budget and the area too."""
    keys = [(name, corner) for corner in corners for name in ("r2", "gain", "current")]
    return keys + ([("spread",), ("budget",), ("area",)] if full else [])


def least(figures, keys, bound=None):
    """The smallest margin over the keys and the key that holds it; a missing key fails."""
    missing = [" ".join(map(str, key)) for key in keys if key not in figures]
    if missing:
        raise ScoreError(f"no figure for {', '.join(missing)}")
    found = margins({key: figures[key] for key in keys}, bound)
    key = min(found, key=lambda item: found[item])
    return found[key], key
