# Sizing loop: the search space and the sizes of a trial

import copy

from ..blocks import delay_stage, vco
from . import bins

NFET, PFET = delay_stage.MODELS["nfet"], delay_stage.MODELS["pfet"]

# Every copy of the bias's diodes keeps the diode's size, so that currents are set
# by unit counts and the hand model's one fit of each unit holds for them all
UNIT_N = {"bias": ("diode_n", "mirror_n"),
          "stage": ("sink", "trip_shift", "thyristor_n_limit", "output_n_limit"),
          "buffer": ("output_n_limit",)}
UNIT_P = {"bias": ("diode_p",),
          "stage": ("reset_p_limit", "thyristor_p_limit", "output_p_limit"),
          "buffer": ("output_p_limit",)}

# sized device: kit device, widths and lengths allowed (um), taken from the bins' lower edges
SIZED = {
    "unit_n": (NFET, (0.42, 0.55), (1, 4)),
    "unit_p": (PFET, (0.42, 0.55), (1, 4)),
    "c1": (PFET, (1, 3), (2, 8)),
    "trip_n": (NFET, (0.42, 1), (1, 4)),
    "thyristor_n": (NFET, (0.42, 0.55), (0.5, 2)),
}

# counted role: the units allowed
COUNTS = {
    "c1_units": (1, 2, 3, 4),
    "sink_units": (1, 2),
    "trip_n_units": (1, 2),
    "trip_shift_units": (1, 2),
    "reset_p_limit_units": (8, 12, 16, 20, 24, 28, 32),
    "thyristor_p_limit_units": (2, 3, 4, 6, 8),
    "thyristor_n_limit_units": (1, 2, 3, 4),
    "output_p_limit_units": (4, 8, 12),
    "output_n_limit_units": (2, 4, 6),
}

# counted parameter: where its units go
PLACES = {
    "c1_units": ("capacitor", "c1"), "sink_units": ("stage", "sink"), "trip_n_units": ("stage", "trip_n"),
    "trip_shift_units": ("stage", "trip_shift"), "reset_p_limit_units": ("stage", "reset_p_limit"),
    "thyristor_p_limit_units": ("stage", "thyristor_p_limit"),
    "thyristor_n_limit_units": ("stage", "thyristor_n_limit"),
    "output_p_limit_units": ("stage", "output_p_limit"), "output_n_limit_units": ("stage", "output_n_limit"),
}


def edges(table, device, low, high, axis):
    """The bins' lower edges of one axis ("w" or "l") of a device between low and high um."""
    index = {"l": 0, "w": 2}[axis]
    found = sorted({round(entry[index], 4) for entry in table[bins.MODELS[device]]})
    return [value for value in found if low - 1e-9 <= value <= high + 1e-9]


def sized_of(sizes):
    """The (w, l) of each sized device in a sizes table."""
    return {"unit_n": _size(sizes["bias"]["diode_n"]), "unit_p": _size(sizes["bias"]["diode_p"]),
            "c1": _size(sizes["capacitor"]["c1"]), "trip_n": _size(sizes["stage"]["trip_n"]),
            "thyristor_n": _size(sizes["stage"]["thyristor_n"])}


def _size(entry):
    return entry["w"], entry["l"]


def choices(table, base):
    """The choices of every parameter: each sized device's widths and lengths on the
    bins' lower edges, with the base's own size added, and the counts."""
    found = {}
    held = sized_of(base)
    for name, (device, widths, lengths) in SIZED.items():
        found[f"{name}_w"] = sorted(set(edges(table, device, *widths, "w")) | {held[name][0]})
        found[f"{name}_l"] = sorted(set(edges(table, device, *lengths, "l")) | {held[name][1]})
    found.update({name: list(values) for name, values in COUNTS.items()})
    return found


def devices(found):
    """Every (device, w, l) that the choices can make, for the model screen."""
    sizes = set()
    for name, (device, _, _) in SIZED.items():
        sizes |= {(device, w, l) for w in found[f"{name}_w"] for l in found[f"{name}_l"]}
    return sizes


def params_of(sizes):
    """The parameters that give a sizes table, as a trial of the base would choose them."""
    params = {}
    for name, (w, l) in sized_of(sizes).items():
        params[f"{name}_w"], params[f"{name}_l"] = w, l
    for name, (section, role) in PLACES.items():
        params[name] = sizes[section][role]["units"]
    return params


def sizes_from(params, base):
    """The base's sizes with a trial's parameters; every parameter must be given."""
    missing = set(PLACES) | {f"{name}_{axis}" for name in SIZED for axis in "wl"}
    missing -= set(params)
    if missing:
        raise ValueError(f"sizing: no value for {', '.join(sorted(missing))}")
    sizes = copy.deepcopy(base)
    for name, roles in (("unit_n", UNIT_N), ("unit_p", UNIT_P)):
        for section, names in roles.items():
            for role in names:
                sizes[section][role].update(w=params[f"{name}_w"], l=params[f"{name}_l"])
    sizes["capacitor"]["c1"].update(w=params["c1_w"], l=params["c1_l"])
    sizes["stage"]["trip_n"].update(w=params["trip_n_w"], l=params["trip_n_l"])
    sizes["stage"]["thyristor_n"].update(w=params["thyristor_n_w"], l=params["thyristor_n_l"])
    for name, (section, role) in PLACES.items():
        sizes[section][role]["units"] = params[name]
    vco.check(sizes)
    return sizes


def on_bins(table, sizes, refused=()):
    """Fail a sizes table with a device off the bins or among the screen's refused sizes."""
    for section in ("bias", "stage", "capacitor", "buffer"):
        for role, entry in sizes[section].items():
            if not entry["units"]:
                continue
            kind = {"capacitor": "pfet"}.get(section) or {**delay_stage.STAGE_ROLES, **delay_stage.BIAS_ROLES,
                                                            **vco.BUFFER_ROLES}[role]
            device = delay_stage.MODELS[kind]
            bins.bin_of(table, device, entry["w"], entry["l"])
            if (device, entry["w"], entry["l"]) in refused:
                raise bins.BinError(f"{role} {entry['w']:g}/{entry['l']:g} um is refused by the models")


def extreme(base, end):
    """The base's sizes with every sized device and every count at the "least" or
    "most" that the search allows, for drawing the stage at the ends of its range."""
    if end not in ("least", "most"):
        raise ValueError(f"extreme: {end!r} is not least or most")
    pick = min if end == "least" else max
    params = {}
    for name, (_, widths, lengths) in SIZED.items():
        params[f"{name}_w"], params[f"{name}_l"] = pick(widths), pick(lengths)
    for name, values in COUNTS.items():
        params[name] = pick(values)
    return sizes_from(params, base)
