# Layout check

import argparse
import pathlib
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, library, tech, views

LAYERS = {name: tech.layer(name) for name in (
    "nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2",
    "met3", "nsdm", "psdm")}

# Label layers and the metal that each one names
LABELS = {metal: tech.layer(metal + "_label") for metal in ("li", "met1", "met2", "met3")}

# Conducting stack from poly up, each layer touching the next
STACK = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")

# Largest centroid offset of a branch from the reference, in nm on each axis
LIMIT_NM = 5.0

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The layout can't be read or extracted, so the cell fails."""


@dataclass
class Device:
    name: str
    kind: str
    width: int
    length: int
    diffusion: tuple
    gate: int
    gate_region: kdb.Region
    area: int
    centre: tuple

    @property
    def dummy(self):
        return self.diffusion[0] == self.diffusion[1] == self.gate

    @property
    def size(self):
        return (self.kind, self.width, self.length)


@dataclass
class Branch:
    net: int
    devices: list = field(default_factory=list)
    centroid: tuple = (0.0, 0.0)
    diode: bool = False


@dataclass
class Result:
    name: str
    lines: list = field(default_factory=list)
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons

    def say(self, text):
        self.lines.append(text)
        print(text, flush=True)

    def fail(self, text):
        self.reasons.append(text)


def centroid(points):
    """Area-weighted mean of (x, y, area) points."""
    total = sum(area for _, _, area in points)
    if total <= 0:
        raise ValueError("centroid of no area")
    x = sum(px * area for px, _, area in points) / total
    y = sum(py * area for _, py, area in points) / total
    return x, y


def pick_source(nets, touches, names):
    """Split a device's two diffusion nets into (source, drain).

    The source is the net that more devices of the same size touch. A tie goes to
    the net whose name sorts first, so that every device of a group splits alike.
    """
    first, second = nets
    key_first = (-touches.get(first, 0), names[first])
    key_second = (-touches.get(second, 0), names[second])
    if key_first <= key_second:
        return first, second
    return second, first


def pick_reference(branches, names):
    """A branch with a diode-connected device, else the first by net name."""
    diodes = [branch for branch in branches if branch.diode]
    candidates = diodes or list(branches)
    return min(candidates, key=lambda branch: names[branch.net])


def within_limit(offset_nm, limit_nm=LIMIT_NM):
    """True when both axes of an (x, y) offset in nm lie within the limit."""
    return all(abs(value) <= limit_nm + 1e-9 for value in offset_nm)


def unique_names(nets):
    """Display names for net ids; a name shared by separate nets gets its id."""
    counts = {}
    for name in nets.values():
        counts[name] = counts.get(name, 0) + 1
    return {net: name if counts[name] == 1 else f"{name}#{net}" for net, name in nets.items()}


def box_um(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def inside(region, area):
    return (region - area).is_empty()


def holes_of(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(n))))
            for n in range(polygon.holes())]


def read_top(path, name):
    """Read a GDS file and return (layout, top cell named name)."""
    # reject a missing, empty or foreign file before the reader sees it
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"GDS file {path} is empty")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file (no HEADER record at the start)")

    # read the file and find its top cell
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from None

    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"{path} has no top cell {name} (top cells: {tops})")
    return layout, cell


def extract(layout, cell):
    """Extract devices and nets from the flattened cell.

    Returns the devices, display names of the nets, and the tap and well regions.
    """
    # flatten so that every device and net lands in the top circuit
    cell.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    texts = {metal: l2n.make_text_layer(layout.layer(*number), metal + "_label")
             for metal, number in LABELS.items()}
    substrate = l2n.make_polygon_layer(layout.layer(), "substrate")

    # derive device and tap layers
    nwell, diff, tap, poly = (drawn[name] for name in ("nwell", "diff", "tap", "poly"))
    nsdm, psdm = drawn["nsdm"], drawn["psdm"]
    ndiff = (diff & nsdm) - nwell
    pdiff = (diff & psdm) & nwell
    ngate = ndiff & poly
    pgate = pdiff & poly
    nsd = ndiff - ngate
    psd = pdiff - pgate
    ptap = (tap & psdm) - nwell
    ntap = (tap & nsdm) & nwell
    derived = {"ngate": ngate, "pgate": pgate, "nsd": nsd, "psd": psd, "ptap": ptap, "ntap": ntap}
    for name, region in derived.items():
        l2n.register(region, name)

    # extract MOS4 devices
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("nfet"),
                        {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("pfet"),
                        {"SD": psd, "G": pgate, "P": poly, "W": nwell})

    # connect the stack, the diffusions and the labels
    conductors = [drawn[name] for name in STACK] + [nsd, psd, ptap, ntap, nwell]
    for region in conductors:
        l2n.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for region in (nsd, psd, ptap, ntap):
        l2n.connect(region, drawn["licon"])
    l2n.connect(ntap, nwell)
    for metal, text in texts.items():
        l2n.connect(drawn[metal], text)
    l2n.connect_global(ptap, "VSUB")
    l2n.connect_global(substrate, "VSUB")
    l2n.extract_netlist()

    # fail on any extraction error and find the top circuit
    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity == kdb.Severity.Error]
    if errors:
        raise CheckError("extraction errors: " + "; ".join(errors))

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"extraction gave no circuit for {cell.name}")
    names = unique_names({net.cluster_id: net.expanded_name() for net in circuit.each_net()})
    devices = _devices(l2n, circuit, layout.dbu)
    regions = ring_layers(layout, cell)
    return devices, names, regions


def ring_layers(layout, cell):
    """Flat tap and well regions, read from the drawn layers.

    They are read again here because the extraction adds bulk terminal shapes
    to the n-well layer that it is given.
    """
    def drawn(name):
        return draw.region_of(cell, layout.layer(*LAYERS[name]))

    nwell = drawn("nwell")
    tap = drawn("tap")
    return {
        "ptap": (tap & drawn("psdm")) - nwell,
        "ntap": (tap & drawn("nsdm")) & nwell,
        "nwell": nwell,
    }


def _devices(l2n, circuit, dbu):
    # collect the gate shapes through each gate terminal
    gates = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            device = reference.device()
            if reference.terminal_id() != device.device_class().terminal_id("G"):
                continue
            region = gates.setdefault(device.id(), kdb.Region())
            for shapes in l2n.shapes_of_terminal(reference).values():
                region += shapes

    # read each device's size and terminal nets
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = {}
        for terminal in ("S", "D", "G"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            if net is None:
                raise CheckError(f"{kind} {device.expanded_name()} has no net on {terminal}")
            terminals[terminal] = net.cluster_id
        region = gates.get(device.id(), kdb.Region()).merged()
        if region.is_empty():
            raise CheckError(f"{kind} {device.expanded_name()} has no gate shape")
        box = region.bbox()
        devices.append(Device(
            name=device.expanded_name(),
            kind=kind,
            width=round(device.parameter("W") / dbu),
            length=round(device.parameter("L") / dbu),
            diffusion=(terminals["S"], terminals["D"]),
            gate=terminals["G"],
            gate_region=region,
            area=region.area(),
            centre=((box.left + box.right) / 2, (box.bottom + box.top) / 2),
        ))
    return devices


def check_substrate(result, devices, ptap, dbu):
    # list every hole of the merged p+ tap and the gates inside it
    enclosed = set()
    for polygon in ptap.merged().each():
        for hole in holes_of(polygon):
            inner = [device.name for device in devices if inside(device.gate_region, hole)]
            enclosed.update(inner)
            result.say(f"  substrate ring {box_um(polygon.bbox(), dbu)}: "
                       f"{len(inner)} devices inside")
    # fail every device outside all of them
    for device in devices:
        if device.name not in enclosed:
            result.fail(f"{device.kind} {device.name} at {device_at(device, dbu)} "
                        f"is not inside a closed substrate ring")


def check_wells(result, devices, ntap, nwell, dbu):
    pfets = [device for device in devices if device.kind == "pfet"]
    for well in nwell.merged().each():
        area = kdb.Region(well)
        held = [device for device in pfets if inside(device.gate_region, area)]
        if not held:
            continue

        # find the n+ tap rings inside this well
        closed = False
        for polygon in (ntap & area).merged().each():
            for hole in holes_of(polygon):
                inner = [device for device in held if inside(device.gate_region, hole)]
                result.say(f"  n-well ring {box_um(polygon.bbox(), dbu)}: "
                           f"{len(inner)} of {len(held)} pfets inside")
                closed = closed or len(inner) == len(held)
        if not closed:
            result.fail(f"n-well {box_um(well.bbox(), dbu)} holds {len(held)} pfets "
                        f"but no closed n-well ring encloses them all")


def device_at(device, dbu):
    return f"({device.centre[0] * dbu:.3f}, {device.centre[1] * dbu:.3f}) um"


def matched_groups(devices, names):
    """Group the devices that are not dummies by size and source net.

    Returns a list of (size, source, branches) for groups with two or more drain nets.
    """
    # count the devices of each size on every diffusion net
    touches = {}
    for device in devices:
        if device.dummy:
            continue
        counts = touches.setdefault(device.size, {})
        for net in set(device.diffusion):
            counts[net] = counts.get(net, 0) + 1

    # split each device into source and drain, then file it by drain
    groups = {}
    for device in devices:
        if device.dummy:
            continue
        source, drain = pick_source(device.diffusion, touches[device.size], names)
        branches = groups.setdefault((device.size, source), {})
        branch = branches.setdefault(drain, Branch(drain))
        branch.devices.append(device)
        branch.diode = branch.diode or drain == device.gate

    # keep the groups with two or more branches
    matched = []
    for (size, source), branches in sorted(groups.items(),
                                           key=lambda item: (item[0][0], names[item[0][1]])):
        if len(branches) < 2:
            continue
        for branch in branches.values():
            branch.centroid = centroid([(*device.centre, device.area) for device in branch.devices])
        ordered = sorted(branches.values(), key=lambda branch: names[branch.net])
        matched.append((size, source, ordered))
    return matched


def check_groups(result, devices, names, dbu):
    nm = dbu * 1000
    for size, source, branches in matched_groups(devices, names):
        kind, width, length = size
        reference = pick_reference(branches, names)
        rule = "diode-connected" if reference.diode else "first by name"
        result.say(f"  matched {kind} W {width * dbu:g} L {length * dbu:g} source "
                   f"{names[source]}: {len(branches)} branches, reference "
                   f"{names[reference.net]} ({rule})")

        # compare each centroid with the reference
        for branch in branches:
            offset = tuple((value - base) * nm
                           for value, base in zip(branch.centroid, reference.centroid))
            result.say(f"    branch {names[branch.net]}: {len(branch.devices)} devices, centroid "
                       f"({branch.centroid[0] * dbu:.4f}, {branch.centroid[1] * dbu:.4f}) um, "
                       f"offset ({offset[0]:+.1f}, {offset[1]:+.1f}) nm")
            if not within_limit(offset):
                result.fail(f"branch {names[branch.net]} centroid is off the reference "
                            f"{names[reference.net]} by ({offset[0]:+.1f}, {offset[1]:+.1f}) nm, "
                            f"limit {LIMIT_NM:g} nm")

        check_rows(result, branches, devices, size, dbu)


def check_rows(result, branches, devices, size, dbu):
    """Every row that holds a device of the group must end in a dummy on each side.

    A row is every device of the group or dummy of its size at one gate-centre y.
    """
    members = {device.name for branch in branches for device in branch.devices}
    dummies = [device for device in devices if device.dummy and device.size == size]
    rows = {}
    for device in [device for branch in branches for device in branch.devices] + dummies:
        rows.setdefault(device.centre[1], []).append(device)

    # look at both ends of each row
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda device: device.centre[0])
        if not any(device.name in members for device in row):
            continue
        ends = []
        for side, device in (("left", row[0]), ("right", row[-1])):
            if device.dummy:
                ends.append(f"{side} end dummy {device.name}")
            else:
                ends.append(f"{side} end {device.name} is not a dummy")
                result.fail(f"row at y {y * dbu:.3f} um: missing dummy at the {side} end "
                            f"({device.kind} {device.name} is at that end)")
        result.say(f"    row y {y * dbu:.3f} um, {len(row)} devices: {', '.join(ends)}")


def check_cell(path, name, groups=True):
    """Check one cell's GDS and return its Result; never raises.

    A block's devices of one size are copies of a reference drawn elsewhere, not
    a pair or a mirror row, so groups=False leaves out the centroid and dummy check.
    """
    result = Result(name)
    result.say(f"{name}: {path}")
    try:
        layout, cell = read_top(path, name)
        dbu = layout.dbu
        devices, names, regions = extract(layout, cell)
        # count the devices, then check rings, wells and groups
        counts = {kind: sum(device.kind == kind for device in devices) for kind in ("nfet", "pfet")}
        result.say(f"  devices: {counts['nfet']} nfet, {counts['pfet']} pfet")
        if not devices:
            result.fail("no devices found")
        check_substrate(result, devices, regions["ptap"], dbu)
        check_wells(result, devices, regions["ntap"], regions["nwell"], dbu)
        if groups:
            check_groups(result, devices, names, dbu)
        else:
            result.say("  matched groups: not checked, a block holds no pair or mirror row")
    except CheckError as error:
        result.fail(str(error))
    except Exception as error:
        message = (str(error).splitlines() or [""])[0]
        result.fail(f"check crashed: {type(error).__name__}: {message}")

    if result.passed:
        result.say(f"{name}: PASS")
    else:
        result.say(f"{name}: FAIL")
        for reason in result.reasons:
            result.say(f"  {reason}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.checks.layout_check")
    parser.add_argument("--gds", required=True, help="folder that holds CELL.gds")
    parser.add_argument("cells", nargs="*", help="library cells (default: all)")
    options = parser.parse_args(argv)

    known = list(library.CELLS) + list(views.LAYOUTS)
    cells = options.cells or known
    if not cells:
        print("layout check: FAIL (no cells to check)", flush=True)
        return 1

    # check each cell, failing the names that the library doesn't hold
    failed = 0
    for name in cells:
        if name not in known:
            print(f"{name}: FAIL\n  {name} is not a library cell; allowed: "
                  f"{', '.join(known)}", flush=True)
            failed += 1
            continue
        result = check_cell(pathlib.Path(options.gds) / f"{name}.gds", name,
                            groups=name in library.CELLS)
        failed += not result.passed

    # summarise
    if failed:
        print(f"layout check: FAIL ({failed} of {len(cells)} cells)", flush=True)
        return 1
    print(f"layout check: PASS ({len(cells)} cells)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
