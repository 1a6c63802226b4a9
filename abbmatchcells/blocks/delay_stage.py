# Delay element and its bias

import argparse
import pathlib
import sys
import tomllib

from .. import draw, netlist, params, tech
from ..primitives import Primitive, mos
from ..primitives.moscap import moscap_array
from ..primitives.mos import diffusion_shares
from ..sizing.score import block_area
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


def stage(sizes, wiring=None, name="delay_stage"):
    """Thyristor delay element: the rising edge of IN is delayed, the falling one passed.

    wiring, {net: F}, adds a capacitor to VSS on N1, N2 or OUT for a study of the
    extracted wiring; a signed-off cell never has one.
    """
    sub = netlist.Subcircuit(name, ["IN", "OUT", "VDD", "VSS", "VCON", "VBN", "VBP"])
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
MAX_FINGERS = 8

DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
ORIENTATIONS = ("up", "down")

# Row contents from the bottom up: each row's orientation and its roles. An entry
# places one unit of its role, and the last entry of a role places all that are left.
# Rows alternate, so that neighbouring rows face each other with their pads or with
# their gates and share the channel between them.
# The sink, the bias's diode and mirror nfets and its diode pfet each sit gate up
# between two dummies of their own size, so every copy of the reference sees the
# same neighbours. C1 is a band under the nfet rows, and the sink is the first
# active unit above it.
STAGE_ROWS = {
    "nfet": [("up", ["dummy_n", "sink", "dummy_n", "thyristor_n", "trip_shift"]),
             ("down", ["output_n_limit", "thyristor_n_limit"]),
             ("up", ["output_n", "trip_n"])],
    "pfet": [("up", ["reset_p", "reset_p_limit"]),
             ("down", ["thyristor_p_limit", "thyristor_p"]),
             ("up", ["output_p_limit", "output_p"])],
}
STAGE_RAILS = {
    "VSS": ("nfet", 0, "below"),
    "VCON": ("nfet", 0, "below"),
    "VBN": ("nfet", 0, "above"),
    "VDD": ("pfet", 0, "below"),
    "VBP": ("pfet", 2, "above"),
}
STAGE_KNOWN = set(STAGE_ROLES) | {"dummy_n"}
BIAS_KNOWN = set(BIAS_ROLES) | {"dummy_n", "dummy_p"}
# N1's tracks have only DC nets or empty slots beside them
QUIET = ("N1",)
CALM = ("VSS", "VDD", "VBN", "VBP", "VCON")

STAGE_EDGES = [(("pfet", 0, "above"), "IN", "OUT")]

BIAS_ROWS = {
    "nfet": [("up", ["dummy_n", "diode_n", "dummy_n", "mirror_n", "dummy_n", "leak_n"])],
    "pfet": [("up", ["dummy_p", "diode_p", "dummy_p", "leak_p"])],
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
                                               nodes[k], gate, nodes[k + 1]))
        else:
            count = -(-units // MAX_FINGERS)
            for index in range(count):
                fingers = units // count + (index < units % count)
                drawn.append(channels.Part(f"{role}_{index + 1}", DEVICES[kind], entry["w"], entry["l"],
                                           fingers, drain, gate, source))
        found[role] = drawn
    return found


def floor_rows(found, plan, known):
    """Fill the rows of a plan with the units of each role; every unit is placed once.

    A plan row is its orientation, "up" or "down" (gates below), and its roles. A role
    of the sizes file that has no units (a leak or trip_shift at 0) is left out.
    """
    rows = {}
    left = {role: list(units) for role, units in found.items()}
    last = {}
    for region, region_rows in plan.items():
        for index, (orientation, row) in enumerate(region_rows):
            if orientation not in ORIENTATIONS:
                raise ValueError(f"layout: {region} row {index} is {orientation!r}; "
                                 f"allowed {', '.join(ORIENTATIONS)}")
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
        for index, (orientation, row) in enumerate(region_rows):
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
            rows[region].append(channels.oriented(placed, orientation == "down"))
    return rows


def check_units(found):
    """Check every drawn unit against the MOS unit's limits, naming the role."""
    for role, units in found.items():
        for part in units:
            try:
                mos.check(part.device, part.w, part.l, part.fingers, tap=False)
            except ValueError as error:
                raise ValueError(f"layout: {role}: {error}") from error


def stage_floor(sizes, layout=None, name="delay_stage"):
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
                             name=f"{name}_c1")
    except ValueError as error:
        raise ValueError(f"layout: c1: {error}") from error
    capacitor = channels.Capacitor(array, "N1", "VCON")
    return channels.Floor(layout, name, floor_rows(found, STAGE_ROWS, STAGE_KNOWN), STAGE_RAILS,
                          edges=STAGE_EDGES, capacitor=capacitor, quiet=QUIET,
                          calm=CALM).build()


def stage_layout(sizes, layout=None, name="delay_stage", floor=None):
    """Draw the delay stage from the sizes file, or take its built floor; returns a Primitive."""
    floor = floor or stage_floor(sizes, layout, name)
    return Primitive(floor.layout, floor.drawing.cell, stage(sizes, name=name), floor.ports,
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
    """The cell's size and area, the area it adds to a row of cells, and the height of
    every band from the bottom up."""
    cell = floor.drawing.cell.bbox()
    um = tech.DBU
    lines = [f"{floor.drawing.cell.name}: {cell.width() * um:.2f} by {cell.height() * um:.2f} um, "
             f"{cell.area() * um * um:.2f} um2; in a row of cells that overlap by one ring band, "
             f"each further cell adds {floor.pitch() * um:.2f} by {cell.height() * um:.2f} um, "
             f"{floor.added_area() * um * um:.2f} um2",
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
    if floor.rung:
        lines.append("a substrate tap rung runs above the nfet rows, to keep them within the latch-up distance")
    return "\n".join(lines)


# Area targets of the compacted cells and of the block's estimate, in um2
TARGETS = {"delay_stage": 560, "vco_end": 370, "block": 2700}


def targets_report(stage_floor, end_floor):
    """The stage, the end cell and the block's estimate against their targets."""
    um2 = tech.DBU * tech.DBU
    stage_um2 = stage_floor.drawing.cell.bbox().area() * um2
    end_um2 = end_floor.drawing.cell.bbox().area() * um2
    block_um2 = block_area(stage_um2, stage_floor.added_area() * um2, end_um2)
    lines = ["| Area | um2 | Target (um2) | Margin (um2) |", "|---|---|---|---|"]
    for name, value in (("delay_stage", stage_um2), ("vco_end", end_um2), ("block", block_um2)):
        lines.append(f"| {name} | {value:.2f} | {TARGETS[name]} | {TARGETS[name] - value:+.2f} |")
    lines.append("block: the first stage whole, two stages as each adds to the row, the end cell, "
                 "and rings of 2.5 um on the four sides of a square of that area")
    return "\n".join(lines)


def main(argv=None):
    # the end cell is drawn by the VCO's module, which imports this one
    from . import vco
    floors = {**FLOORS, "vco_end": vco.end_floor}
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.blocks.delay_stage",
                                     description="print how the rows, channels and rings of each cell use "
                                                 "its area, and the areas against their targets")
    parser.add_argument("cells", nargs="*", help=f"cells: {', '.join(floors)} (default: all, with the targets)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file")
    options = parser.parse_args(argv)
    unknown = [name for name in options.cells if name not in floors]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; allowed: {', '.join(floors)}")
    try:
        sizes = vco.load(options.sizes)
        built = {name: floors[name](sizes) for name in options.cells or floors}
        for floor in built.values():
            print(floor_report(floor))
            print()
        if not options.cells:
            print(targets_report(built["delay_stage"], built["vco_end"]))
    except ValueError as error:
        print(f"delay_stage: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
