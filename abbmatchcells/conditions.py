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

# the hand model and its comparison also run cold, and at VDD 0.9 V at every corner
MODELLED = dict(BENCHED, tt_m20c=("tt", -20, 1.8), ff_0v9=("ff", 27, 0.9), ss_0v9=("ss", 27, 0.9),
                fs_0v9=("fs", 27, 0.9), sf_0v9=("sf", 27, 0.9))


def lookup(name):
    """Process, temperature and supply of a named condition."""
    if name not in MODELLED:
        raise ValueError(f"condition must be one of {', '.join(MODELLED)}, not {name!r}")
    return MODELLED[name]
