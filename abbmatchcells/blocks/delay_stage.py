# Delay element and its bias

import argparse
import pathlib
import sys
import tomllib

from .. import draw, netlist, params, tech
from ..primitives import Primitive, mos
from ..primitives.moscap import moscap_array
from ..primitives.mos import diffusion_shares
from . import channels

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


def bias_roles(sizes):
    """(role, kind, entry, drain, gate, source, body) of the bias."""
    table = sizes["bias"]
    return [
        ("leak_p", "pfet", table["leak_p"], "VBN", "VDD", "VDD", "VDD"),
        ("leak_n", "nfet", table["leak_n"], "VDD", "VBN", "VBN", "VSS"),
        ("diode_n", "nfet", table["diode_n"], "VBN", "VBN", "VSS", "VSS"),
        ("mirror_n", "nfet", table["mirror_n"], "VBP", "VBN", "VSS", "VSS"),
        ("diode_p", "pfet", table["diode_p"], "VBP", "VBP", "VDD", "VDD"),
    ]


def stage_roles(sizes):
    """(role, kind, entry, drain, gate, source, body) of the stage, capacitors included."""
    t = sizes["stage"]
    c = sizes["capacitor"]
    roles = [
        # reset of N1 through a limit, and the timing sink
        ("reset_p_limit", "pfet", t["reset_p_limit"], "R1", "VBP", "VDD", "VDD"),
        ("reset_p", "pfet", t["reset_p"], "N1", "IN", "R1", "VDD"),
        ("sink", "nfet", t["sink"], "N1", "VBN", "VSS", "VSS"),
    ]

    # thyristor pair, each side under a limit; trip_n holds N2 low while N1 is high
    # trip_n and the thyristor nfet share a source raised by a diode, so that the
    # thyristor nfet sees no gate drive while trip_n holds N2
    shift = "S2" if t["trip_shift"]["units"] else "VSS"
    roles += [
        ("thyristor_n", "nfet", t["thyristor_n"], "N1", "N2", "T1", "VSS"),
        ("thyristor_n_limit", "nfet", t["thyristor_n_limit"], "T1", "VBN", shift, "VSS"),
        ("thyristor_p", "pfet", t["thyristor_p"], "N2", "N1", "T2", "VDD"),
        ("thyristor_p_limit", "pfet", t["thyristor_p_limit"], "T2", "VBP", "VDD", "VDD"),
        ("trip_n", "nfet", t["trip_n"], "N2", "N1", shift, "VSS"),
    ]
    if t["trip_shift"]["units"]:
        roles.append(("trip_shift", "nfet", t["trip_shift"], "S2", "S2", "VSS", "VSS"))

    # timing capacitors: gate on the node, source, drain and well on the plate
    for role, node in (("c1", "N1"), ("c2", "N2")):
        entry = c[role]
        if entry["units"]:
            plate = entry["plate"]
            roles.append((role, "pfet", entry, plate, node, plate, plate))

    # starved output inverter
    roles += [
        ("output_p_limit", "pfet", t["output_p_limit"], "OUTP", "VBP", "VDD", "VDD"),
        ("output_p", "pfet", t["output_p"], "OUT", "N2", "OUTP", "VDD"),
        ("output_n", "nfet", t["output_n"], "OUT", "N2", "OUTN", "VSS"),
        ("output_n_limit", "nfet", t["output_n_limit"], "OUTN", "VBN", "VSS", "VSS"),
    ]
    return roles


def dummy(entry, units):
    """Dummies of a unit's size, which keep its surroundings in the layout."""
    return {"w": entry["w"], "l": entry["l"], "units": units}


# Dummies are drawn but left out of the schematic. LVS drops a dummy whose drain,
# gate and source are one net, and in the schematic they moved Td by 0.6 % through
# the time steps alone and put the mismatch seeds on other devices.
def bias_dummies(sizes):
    table = sizes["bias"]
    return [("dummy_n", "nfet", dummy(table["diode_n"], 3), "VSS", "VSS", "VSS", "VSS"),
            ("dummy_p", "pfet", dummy(table["diode_p"], 2), "VDD", "VDD", "VDD", "VDD")]


def stage_dummies(sizes):
    return [("dummy_n", "nfet", dummy(sizes["stage"]["sink"], 2), "VSS", "VSS", "VSS", "VSS")]


def bias(sizes):
    """Leakage-referenced bias: an off pfet and an off nfet feed the nfet diode."""
    sub = netlist.Subcircuit("delay_bias", ["VDD", "VSS", "VBN", "VBP"])
    for role in bias_roles(sizes):
        add_devices(sub, *role)
    return sub


WIRED = ("N1", "N2", "OUT")


def stage(sizes, wiring=None):
    """Thyristor delay element: the rising edge of IN is delayed, the falling one passed.

    wiring, {net: F}, adds a capacitor to VSS on N1, N2 or OUT for a study of the
    extracted wiring; a signed-off cell never has one.
    """
    sub = netlist.Subcircuit("delay_stage", ["IN", "OUT", "VDD", "VSS", "VCON", "VBN", "VBP"])
    for role in stage_roles(sizes):
        add_devices(sub, *role)
    for net, farads in (wiring or {}).items():
        if net not in WIRED:
            raise ValueError(f"wiring: {net} is not one of {', '.join(WIRED)}")
        sub.capacitor(f"wire_{net.lower()}", net, "VSS", farads)
    return sub


def subcircuits(sizes=None, wiring=None):
    sizes = sizes if sizes is not None else load()
    return [bias(sizes), stage(sizes, wiring)]


# Layout

# Fingers on one gate at most; longer limits are split into equal units.
MAX_FINGERS = 4

DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}

# Row contents from the bottom up, by role. An entry places one unit of its role,
# and the last entry of a role places all that are left.
# The sink, the bias's diode and mirror nfets and its diode pfet each sit between
# two dummies of their own size and orientation, so every copy of the reference
# sees the same neighbours. The sink is the first active unit from C1, and every
# unit on N1 sits in the rows next to C1's gate spine, so N1 stays short.
STAGE_ROWS = {
    "nfet": [["output_n_limit", "output_n", "thyristor_n_limit", "trip_shift"],
             ["dummy_n", "sink", "dummy_n", "thyristor_n", "trip_n"]],
    "pfet": [["thyristor_p", "reset_p", "reset_p_limit"],
             ["reset_p_limit", "thyristor_p_limit"],
             ["output_p", "output_p_limit"]],
}
STAGE_RAILS = {
    "VSS": ("nfet", 0, "below"),
    "VBN": ("nfet", 0, "above"),
    "VCON": ("nfet", 1, "above"),
    "VDD": ("pfet", 0, "below"),
    "VBP": ("pfet", 2, "above"),
}
STAGE_KNOWN = set(STAGE_ROLES) | {"dummy_n"}
BIAS_KNOWN = set(BIAS_ROLES) | {"dummy_n", "dummy_p"}
QUIET = ("N1",)

# trip_n is drawn gate down, so that its gates meet the drains on N1 in one channel
FLIPPED = ("trip_n",)
STAGE_EDGE = (("pfet", 0, "above"), "IN", "OUT")

BIAS_ROWS = {
    "nfet": [["dummy_n", "diode_n", "dummy_n", "mirror_n", "dummy_n", "leak_n"]],
    "pfet": [["dummy_p", "diode_p", "dummy_p", "leak_p"]],
}
BIAS_RAILS = {
    "VSS": ("nfet", 0, "below"),
    "VBN": ("nfet", 0, "above"),
    "VDD": ("pfet", 0, "below"),
    "VBP": ("pfet", 0, "above"),
}


def parts(roles):
    """Drawn units of each role: stacks and dummies one finger each, the rest on shared gates."""
    found = {}
    for role, kind, entry, drain, gate, source, body in roles:
        units, stack = entry["units"], entry.get("stack", 1)
        drawn = []
        if stack > 1 or role.startswith("dummy") or units == 1:
            for unit in range(1, units + 1):
                nodes = [drain] + [f"{role}_{unit}_s{k}" for k in range(1, stack)] + [source]
                for k in range(stack):
                    name = f"{role}_{unit}" + (f"_{k + 1}" if stack > 1 else "")
                    drawn.append(channels.Part(name, DEVICES[kind], entry["w"], entry["l"], 1,
                                               nodes[k], gate, nodes[k + 1], role in FLIPPED))
        else:
            count = -(-units // MAX_FINGERS)
            for index in range(count):
                fingers = units // count + (index < units % count)
                drawn.append(channels.Part(f"{role}_{index + 1}", DEVICES[kind], entry["w"], entry["l"],
                                           fingers, drain, gate, source, role in FLIPPED))
        found[role] = drawn
    return found


def floor_rows(found, plan, known):
    """Fill the rows of a plan with the units of each role; every unit is placed once.

    A role of the sizes file that has no units (a leak or trip_shift at 0) is left out.
    """
    rows = {}
    left = {role: list(units) for role, units in found.items()}
    last = {}
    for region, region_rows in plan.items():
        for index, row in enumerate(region_rows):
            for position, role in enumerate(row):
                if role not in known:
                    raise ValueError(f"layout: the rows name {role}, which is no role of the cell")
                if found.get(role):
                    last[role] = (region, index, position)
    for role in found:
        if found[role] and role not in last:
            raise ValueError(f"layout: role {role} has no place in the rows")
    for region, region_rows in plan.items():
        rows[region] = []
        for index, row in enumerate(region_rows):
            placed = []
            for position, role in enumerate(row):
                if role not in last:
                    continue
                if not left[role]:
                    raise ValueError(f"layout: role {role} has more places than units")
                if last[role] == (region, index, position):
                    placed += left[role]
                    left[role] = []
                else:
                    placed.append(left[role].pop(0))
            rows[region].append(placed)
    return rows


def check_units(found):
    """Check every drawn unit against the MOS unit's limits, naming the role."""
    for role, units in found.items():
        for part in units:
            try:
                mos.check(part.device, part.w, part.l, part.fingers, tap=False)
            except ValueError as error:
                raise ValueError(f"layout: {role}: {error}") from error


def stage_floor(sizes, layout=None):
    """Place and route the delay stage from the sizes file; returns the built Floor."""
    check(sizes)
    layout = layout or draw.new_layout()
    c1 = sizes["capacitor"]["c1"]
    if sizes["capacitor"]["c2"]["units"]:
        raise ValueError("layout: c2 is not drawn; give it units = 0")
    if not c1["units"] or c1["plate"] != "VCON":
        raise ValueError("layout: c1 must have units and its plate on VCON")
    roles = [role for role in stage_roles(sizes) if role[0] not in ("c1", "c2")]
    found = parts(roles + stage_dummies(sizes))
    check_units(found)
    try:
        array = moscap_array(layout, c1["w"], c1["l"], 1, c1["units"], labels=False,
                             name="delay_stage_c1")
    except ValueError as error:
        raise ValueError(f"layout: c1: {error}") from error
    capacitor = channels.Capacitor(array, "N1", "VCON", "top", (len(STAGE_ROWS["nfet"]) - 1,))
    return channels.Floor(layout, "delay_stage", floor_rows(found, STAGE_ROWS, STAGE_KNOWN), STAGE_RAILS,
                          edge=STAGE_EDGE, capacitor=capacitor, quiet=QUIET).build()


def stage_layout(sizes, layout=None):
    """Draw the delay stage from the sizes file; returns a Primitive."""
    floor = stage_floor(sizes, layout)
    return Primitive(floor.layout, floor.drawing.cell, stage(sizes), floor.ports,
                     metals={port: "met2" for port in floor.ports})


def bias_floor(sizes, layout=None):
    """Place and route the bias from the sizes file; returns the built Floor."""
    check(sizes)
    layout = layout or draw.new_layout()
    found = parts(bias_roles(sizes) + bias_dummies(sizes))
    check_units(found)
    return channels.Floor(layout, "delay_bias", floor_rows(found, BIAS_ROWS, BIAS_KNOWN), BIAS_RAILS).build()


def bias_layout(sizes, layout=None):
    """Draw the bias from the sizes file; returns a Primitive."""
    floor = bias_floor(sizes, layout)
    return Primitive(floor.layout, floor.drawing.cell, bias(sizes), floor.ports,
                     metals={port: "met2" for port in floor.ports})


FLOORS = {"delay_stage": stage_floor, "delay_bias": bias_floor}


def floor_report(floor):
    """The cell's size and area, and the height of every band from the bottom up."""
    cell = floor.drawing.cell.bbox()
    um = tech.DBU
    lines = [f"{floor.drawing.cell.name}: {cell.width() * um:.2f} by {cell.height() * um:.2f} um, "
             f"{cell.area() * um * um:.2f} um2",
             "| Band, bottom up | Height (um) | Share of the height (%) |", "|---|---|---|"]
    for name, bottom, top in floor.bands():
        lines.append(f"| {name} | {(top - bottom) * um:.2f} | {100 * (top - bottom) / cell.height():.1f} |")
    lines += ["", "| Row | From x (um) | To x (um) |", "|---|---|---|"]
    for name, (left, right) in floor.row_widths().items():
        lines.append(f"| {name} | {left * um:.2f} | {right * um:.2f} |")
    boxes = floor.box_areas()
    lines += ["", f"unit boxes, dummies included: {boxes['units'] * um * um:.2f} um2 "
              f"({100 * boxes['units'] / cell.area():.1f} %); capacitor array: "
              f"{boxes['capacitor'] * um * um:.2f} um2 ({100 * boxes['capacitor'] / cell.area():.1f} %)"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.blocks.delay_stage",
                                     description="print how the rows, channels and rings of each cell use its area")
    parser.add_argument("cells", nargs="*", help=f"cells: {', '.join(FLOORS)} (default: both)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file")
    options = parser.parse_args(argv)
    unknown = [name for name in options.cells if name not in FLOORS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; allowed: {', '.join(FLOORS)}")
    try:
        sizes = load(options.sizes)
        for name in options.cells or FLOORS:
            print(floor_report(FLOORS[name](sizes)))
            print()
    except ValueError as error:
        print(f"delay_stage: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
