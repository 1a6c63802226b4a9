# Delay element and its bias

import pathlib
import tomllib

from .. import netlist, params
from ..primitives.mos import diffusion_shares

SIZES = pathlib.Path(__file__).resolve().parent.parent / "sizes" / "vco.toml"

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# role: device type, and whether the role is a series stack
STAGE_ROLES = {
    "reset_p": "pfet", "reset_p_limit": "pfet", "sink": "nfet",
    "thyristor_n": "nfet", "thyristor_n_limit": "nfet",
    "thyristor_p": "pfet", "thyristor_p_limit": "pfet", "trip_n": "nfet", "trip_shift": "nfet",
    "output_p": "pfet", "output_n": "nfet", "output_p_limit": "pfet", "output_n_limit": "nfet",
}
BIAS_ROLES = {
    "leak_p": "pfet", "leak_n": "nfet", "diode_n": "nfet", "mirror_n": "nfet", "diode_p": "pfet",
}
PLATES = ("VCON", "VDD", "VSS")


def load(path=SIZES):
    """Read the sizes file and check every entry."""
    try:
        sizes = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"sizes: can't read {path}: {error}") from error
    check(sizes)
    return sizes


def check_device(role, entry, allow_zero=False):
    if not isinstance(entry, dict):
        raise ValueError(f"sizes: {role} must be a table with w, l and units")
    unknown = set(entry) - {"w", "l", "units", "stack", "plate"}
    if unknown:
        raise ValueError(f"sizes: {role} has unknown keys {', '.join(sorted(unknown))}")
    for key in ("w", "l", "units"):
        if key not in entry:
            raise ValueError(f"sizes: {role} has no {key}")
    params.size(f"{role}.w", entry["w"], 0.42, 100)
    params.size(f"{role}.l", entry["l"], 0.15, 100)
    params.count(f"{role}.units", entry["units"], 0 if allow_zero else 1, 64)
    params.count(f"{role}.stack", entry.get("stack", 1), 1, 4)


def check(sizes):
    for section, roles in (("stage", STAGE_ROLES), ("bias", BIAS_ROLES)):
        table = sizes.get(section)
        if not isinstance(table, dict):
            raise ValueError(f"sizes: no [{section}] table")
        missing = set(roles) - set(table)
        extra = set(table) - set(roles)
        if missing or extra:
            raise ValueError(f"sizes: [{section}] must name exactly {', '.join(roles)}")
        for role, entry in table.items():
            check_device(role, entry, allow_zero=role in ("leak_n", "leak_p", "trip_shift"))
    capacitors = sizes.get("capacitor")
    if not isinstance(capacitors, dict) or set(capacitors) != {"c1", "c2"}:
        raise ValueError("sizes: [capacitor] must name exactly c1 and c2")
    for role, entry in capacitors.items():
        check_device(role, entry, allow_zero=True)
        params.choice(f"{role}.plate", entry.get("plate"), PLATES)


def add_devices(subcircuit, role, kind, entry, drain, gate, source, body, chain=None):
    """Repeated single-finger devices; a stack puts its devices in series."""
    w, l = entry["w"], entry["l"]
    shares = diffusion_shares(w, l, 1)[0]
    stack = entry.get("stack", 1)
    for unit in range(1, entry["units"] + 1):
        nodes = [drain] + [f"{role}_{unit}_s{k}" for k in range(1, stack)] + [source]
        for k in range(stack):
            name = f"{role}_{unit}" + (f"_{k + 1}" if stack > 1 else "")
            subcircuit.mos(name, nodes[k], gate, nodes[k + 1], body, MODELS[kind], w, l, **shares)


def bias(sizes):
    """Leakage-referenced bias: an off pfet and an off nfet feed the nfet diode."""
    table = sizes["bias"]
    sub = netlist.Subcircuit("delay_bias", ["VDD", "VSS", "VBN", "VBP"])
    add_devices(sub, "leak_p", "pfet", table["leak_p"], "VBN", "VDD", "VDD", "VDD")
    add_devices(sub, "leak_n", "nfet", table["leak_n"], "VDD", "VBN", "VBN", "VSS")
    add_devices(sub, "diode_n", "nfet", table["diode_n"], "VBN", "VBN", "VSS", "VSS")
    add_devices(sub, "mirror_n", "nfet", table["mirror_n"], "VBP", "VBN", "VSS", "VSS")
    add_devices(sub, "diode_p", "pfet", table["diode_p"], "VBP", "VBP", "VDD", "VDD")
    return sub


def stage(sizes):
    """Thyristor delay element: the rising edge of IN is delayed, the falling one passed."""
    t = sizes["stage"]
    c = sizes["capacitor"]
    sub = netlist.Subcircuit("delay_stage", ["IN", "OUT", "VDD", "VSS", "VCON", "VBN", "VBP"])

    # reset of N1 through a limit, and the timing sink
    add_devices(sub, "reset_p_limit", "pfet", t["reset_p_limit"], "R1", "VBP", "VDD", "VDD")
    add_devices(sub, "reset_p", "pfet", t["reset_p"], "N1", "IN", "R1", "VDD")
    add_devices(sub, "sink", "nfet", t["sink"], "N1", "VBN", "VSS", "VSS")

    # thyristor pair, each side under a limit; trip_n holds N2 low while N1 is high
    # trip_n and the thyristor nfet share a source raised by a diode, so that the
    # thyristor nfet sees no gate drive while trip_n holds N2
    shift = "S2" if t["trip_shift"]["units"] else "VSS"
    add_devices(sub, "thyristor_n", "nfet", t["thyristor_n"], "N1", "N2", "T1", "VSS")
    add_devices(sub, "thyristor_n_limit", "nfet", t["thyristor_n_limit"], "T1", "VBN", shift, "VSS")
    add_devices(sub, "thyristor_p", "pfet", t["thyristor_p"], "N2", "N1", "T2", "VDD")
    add_devices(sub, "thyristor_p_limit", "pfet", t["thyristor_p_limit"], "T2", "VBP", "VDD", "VDD")
    add_devices(sub, "trip_n", "nfet", t["trip_n"], "N2", "N1", shift, "VSS")
    if t["trip_shift"]["units"]:
        add_devices(sub, "trip_shift", "nfet", t["trip_shift"], "S2", "S2", "VSS", "VSS")

    # timing capacitors: gate on the node, source, drain and well on the plate
    for role, node in (("c1", "N1"), ("c2", "N2")):
        entry = c[role]
        if entry["units"]:
            plate = entry["plate"]
            add_devices(sub, role, "pfet", entry, plate, node, plate, plate)

    # starved output inverter
    add_devices(sub, "output_p_limit", "pfet", t["output_p_limit"], "OUTP", "VBP", "VDD", "VDD")
    add_devices(sub, "output_p", "pfet", t["output_p"], "OUT", "N2", "OUTP", "VDD")
    add_devices(sub, "output_n", "nfet", t["output_n"], "OUT", "N2", "OUTN", "VSS")
    add_devices(sub, "output_n_limit", "nfet", t["output_n_limit"], "OUTN", "VBN", "VSS", "VSS")
    return sub


def subcircuits(sizes=None):
    sizes = sizes if sizes is not None else load()
    return [bias(sizes), stage(sizes)]
