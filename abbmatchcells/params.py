# Parameter checks

from numbers import Real

from . import tech


def size(name, value, low, high):
    """A length in um, on the 5 nm grid and within [low, high]."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number of um, from {low} to {high}; got {value!r}")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name} = {value} um is out of range; allowed {low} to {high} um")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid; "
                         f"allowed {low} to {high} um in {tech.GRID} um steps")
    return float(value)


def count(name, value, low, high):
    """A whole number within [low, high]."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number from {low} to {high}; got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is out of range; allowed {low} to {high}")
    return value


def choice(name, value, allowed):
    """One of the allowed values, of the same type (so 1 is not True)."""
    if not any(type(value) is type(option) and value == option for option in allowed):
        names = ", ".join(str(option) for option in allowed)
        raise ValueError(f"{name} = {value!r} is unknown; allowed: {names}")
    return value
