# Named simulation conditions

CORNERS = ("tt", "ff", "ss", "fs", "sf")

# name: process, temperature in C, supply in V
BENCHED = {
    "tt": ("tt", 27, 1.8),
    "ff": ("ff", 27, 1.8),
    "ss": ("ss", 27, 1.8),
    "fs": ("fs", 27, 1.8),
    "sf": ("sf", 27, 1.8),
    "tt_85c": ("tt", 85, 1.8),
    "tt_0v9": ("tt", 27, 0.9),
}

# the hand model and its comparison also run cold
MODELLED = dict(BENCHED, tt_m20c=("tt", -20, 1.8))


def lookup(name):
    """Process, temperature and supply of a named condition."""
    if name not in MODELLED:
        raise ValueError(f"condition must be one of {', '.join(MODELLED)}, not {name!r}")
    return MODELLED[name]
