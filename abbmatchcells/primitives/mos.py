# MOS unit

import klayout.db as kdb

from .. import draw, netlist, params, tech
from ..draw import um
from ..tech import rule
from . import Primitive

MAX_FINGERS = 64

# Gap between the boxes of neighbouring units, in dbu. It keeps 0.27 um between
# diffusions and 0.38 um between the units' implants.
UNIT_GAP = 400
GATE_SIDES = ("top", "bottom")


def check(device, w, l, fingers, gate="top", tap=True):
    """Check a unit's parameters against the kit and the drawing."""
    params.choice("device", device, tuple(tech.DEVICES))
    params.size("w", w, rule("difftap.2"), tech.MAX_W_TAPPED if tap else tech.MAX_W)
    params.size("l", l, rule("poly.1a"), tech.MAX_L)
    params.count("fingers", fingers, 1, MAX_FINGERS)
    params.choice("gate", gate, GATE_SIDES)


def unit_name(device, w, l, fingers, gate="top", tap=True):
    def text(value):
        return f"{value:g}".replace(".", "p")
    name = f"{device}_w{text(w)}_l{text(l)}_f{fingers}"
    if gate == "bottom":
        name += "_gb"
    if not tap:
        name += "_nt"
    return name


class Geometry:
    """Positions of a unit's strips and buses, in dbu, with the gate on top."""

    def __init__(self, w, l, fingers):
        cut = um(rule("licon.1"))
        to_gate = um(rule("licon.11"))
        end_enclosure = um(rule("licon.5c"))
        self.cut = cut
        self.w = um(w)
        self.l = um(l)
        self.fingers = fingers
        self.strip_inner = 2 * to_gate + cut
        self.strip_end = max(to_gate + cut + end_enclosure, um(rule("poly.7")))
        self.pitch = self.l + self.strip_inner
        self.width = 2 * self.strip_end + fingers * self.l + (fingers - 1) * self.strip_inner
        self.gates = [self.strip_end + k * self.pitch for k in range(fingers)]

        # licon column of each source or drain strip
        self.strips = [end_enclosure]
        for gate in self.gates:
            self.strips.append(gate + self.l + to_gate)

    def is_source(self, strip):
        return strip % 2 == 0

    def strip_share(self, strip):
        """Diffusion length of a strip and the number of fingers that share it."""
        if strip in (0, self.fingers):
            return self.strip_end, 1
        return self.strip_inner, 2


def mos_unit(layout, device, w, l, fingers=1, gate="top", tap=True, labels=True, name=None):
    """Draw one MOS unit; returns a Primitive with ports D, G, S and B."""
    params.choice("tap", tap, (True, False))
    check(device, w, l, fingers, gate, tap)
    spec = tech.DEVICES[device]
    name = name or unit_name(device, w, l, fingers, gate, tap)
    geometry = Geometry(w, l, fingers)
    drawing = draw.Drawing(layout, name)
    ports = _draw(drawing, geometry, spec, tap)

    # flip so that the gate strap is at the bottom
    if gate == "bottom":
        flip = kdb.Trans(kdb.Trans.M0, 0, 0)
        for index in layout.layer_indexes():
            drawing.cell.shapes(index).transform(flip)
        ports = {port: box.transformed(flip) for port, box in ports.items()}

    if labels:
        for port, box in ports.items():
            drawing.pin("met1", port, box.left, box.bottom, box.right, box.top)

    subcircuit = subcircuit_of(name, device, w, l, fingers)
    return Primitive(layout, drawing.cell, subcircuit, ports)


def subcircuit_of(name, device, w, l, fingers):
    """One device line for each finger, with its share of the drawn diffusion.

    A shared strip's area and perimeter are split evenly between the two fingers
    beside it, and the perimeter counts the gate edge, as Magic's extraction does.
    """
    model = tech.DEVICES[device]["model"]
    subcircuit = netlist.Subcircuit(name, ["D", "G", "S", "B"])
    for finger, shares in enumerate(diffusion_shares(w, l, fingers)):
        subcircuit.mos(f"M{finger + 1}", "D", "G", "S", "B", model, w, l, **shares)
    return subcircuit


def diffusion_shares(w, l, fingers):
    """ad, as, pd and ps of each finger, in um and um2."""
    geometry = Geometry(w, l, fingers)

    def share(strip):
        length, owners = geometry.strip_share(strip)
        length *= tech.DBU
        return length * w / owners, 2 * (length + w) / owners

    shares = []
    for finger in range(fingers):
        left, right = finger, finger + 1
        drain, source = (right, left) if geometry.is_source(left) else (left, right)
        ad, pd = share(drain)
        as_, ps = share(source)
        shares.append({"ad": ad, "as_": as_, "pd": pd, "ps": ps})
    return shares


def _draw(drawing, g, spec, tap):
    cut = g.cut
    li_enclosure = um(rule("li.5"))
    li_space = um(rule("li.3"))
    mcon = um(rule("ct.1"))
    mcon_space = um(rule("ct.2"))
    m1_enclosure = um(rule("m1.4"))
    m1_end = um(rule("m1.5"))
    m1_space = um(rule("m1.2"))
    implant = um(rule("nsd.5a"))
    poly_ext = um(rule("poly.8"))
    ports = {}

    # diffusion and implant
    drawing.box("diff", 0, 0, g.width, g.w)
    drawing.box(spec["implant"], -implant, -implant, g.width + implant, g.w + implant)

    # source and drain contacts
    edge = um(rule("licon.5c"))
    li_min = draw.length_for_area(rule("li.6"), cut)
    li_strips = []
    for strip, x in enumerate(g.strips):
        licons = drawing.cuts("licon", x, edge, x + cut, g.w - edge, cut, um(rule("licon.2")))
        bottom = min(box.bottom for box in licons) - li_enclosure
        top = max(box.top for box in licons) + li_enclosure
        if top - bottom < li_min:
            grow = draw.snap_up((li_min - (top - bottom) + 1) // 2)
            bottom, top = bottom - grow, top + grow
        li_strips.append((x, bottom, top))

    # source strips run down to an li bus
    bus_top = min(bottom for _, bottom, _ in li_strips) - li_space
    bus_bottom = bus_top - cut
    sources = [strip for strip in range(len(g.strips)) if g.is_source(strip)]
    drains = [strip for strip in range(len(g.strips)) if not g.is_source(strip)]
    for strip, (x, bottom, top) in enumerate(li_strips):
        if g.is_source(strip):
            drawing.box("li", x, bus_bottom, x + cut, top)
        else:
            drawing.box("li", x, bottom, x + cut, top)
    first, last = g.strips[sources[0]], g.strips[sources[-1]]
    drawing.box("li", first, bus_bottom, last + cut, bus_top)

    # source pad on met1 above the first strip
    drawing.box("mcon", first, bus_bottom, first + mcon, bus_top)
    source_pad = kdb.Box(first - m1_end, bus_bottom - m1_end, first + mcon + m1_end, bus_top + m1_end)
    drawing.box("met1", source_pad.left, source_pad.bottom, source_pad.right, source_pad.top)
    ports["S"] = source_pad

    # drain strips on met1 down to a drain bus
    drain_top = source_pad.bottom - m1_space
    drain_bottom = drain_top - (mcon + 2 * m1_enclosure)
    for strip in drains:
        x, bottom, top = li_strips[strip]
        contacts = drawing.cuts("mcon", x, bottom, x + cut, top, mcon, mcon_space)
        upper = max(box.top for box in contacts) + m1_end
        drawing.box("met1", x - m1_enclosure, drain_bottom, x + cut + m1_enclosure, upper)
    left = g.strips[drains[0]] - m1_enclosure
    right = g.strips[drains[-1]] + cut + m1_enclosure
    drain_bus = kdb.Box(left, drain_bottom, right, drain_top)
    drawing.box("met1", left, drain_bottom, right, drain_top)
    ports["D"] = drain_bus

    # gates and the poly strap with its contacts
    strap_bottom = g.w + um(rule("licon.9+nsd.5a")) - um(rule("licon.8a"))
    contact_bottom = g.w + um(rule("licon.9+nsd.5a"))
    contact_top = contact_bottom + cut
    strap_top = contact_top + um(rule("licon.8a"))
    contacts = []
    for x in g.gates:
        offset = x + draw.snap_down((g.l - cut) // 2)
        contacts.append(drawing.box("licon", offset, contact_bottom, offset + cut, contact_top))
        drawing.box("poly", x, -poly_ext, x + g.l, strap_bottom)
    poly_left = min(g.gates[0], contacts[0].left - um(rule("licon.8a")))
    poly_right = max(g.gates[-1] + g.l, contacts[-1].right + um(rule("licon.8a")))
    drawing.box("poly", poly_left, strap_bottom, poly_right, strap_top)
    npc = um(rule("licon.15"))
    drawing.box("npc", contacts[0].left - npc, contact_bottom - npc,
                contacts[-1].right + npc, contact_top + npc)

    # gate strap on li to a met1 pad above the first strip
    drawing.box("li", first, contact_bottom, contacts[-1].right + li_enclosure, contact_top)
    drawing.box("mcon", first, contact_bottom, first + mcon, contact_top)
    gate_pad = kdb.Box(first - m1_end, contact_bottom - m1_end,
                       first + mcon + m1_end, contact_top + m1_end)
    drawing.box("met1", gate_pad.left, gate_pad.bottom, gate_pad.right, gate_pad.top)
    ports["G"] = gate_pad

    # body tap row below the drain bus
    if tap:
        ports["B"] = _tap_row(drawing, spec, 0, g.width, drain_bottom - m1_space)

    # n-well around the p+ diffusion and its tap, at least nwell.1 wide each way
    if spec["well"]:
        well = well_box(drawing.bbox("diff", "tap"))
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    return ports


def well_box(active):
    """The n-well over a unit's diffusion and tap: difftap.8 round them, grown
    evenly on the grid to the nwell.1 width where a narrow unit leaves it short."""
    enclosure = um(rule("difftap.8"))
    minimum = um(rule("nwell.1"))
    well = active.enlarged(enclosure, enclosure)
    grow_x = draw.snap_up((max(0, minimum - well.width()) + 1) // 2)
    grow_y = draw.snap_up((max(0, minimum - well.height()) + 1) // 2)
    return well.enlarged(grow_x, grow_y)


def _tap_row(drawing, spec, left, right, metal_top):
    """A contacted tap strip whose met1 bus tops at metal_top; returns the bus."""
    cut = um(rule("licon.1"))
    tap_enclosure = um(rule("licon.7"))
    li_enclosure = um(rule("li.5"))
    m1_enclosure = um(rule("m1.4"))
    implant = um(rule("nsd.5a"))

    metal_bottom = metal_top - (cut + 2 * m1_enclosure)
    contact_bottom = metal_bottom + m1_enclosure
    contact_top = contact_bottom + cut
    tap = kdb.Box(left, contact_bottom - tap_enclosure, right, contact_top + tap_enclosure)
    drawing.box("tap", tap.left, tap.bottom, tap.right, tap.top)
    drawing.box(spec["tap_implant"], tap.left - implant, tap.bottom - implant,
                tap.right + implant, tap.top + implant)

    licons = drawing.cuts("licon", left + tap_enclosure, contact_bottom,
                          right - tap_enclosure, contact_top, cut, um(rule("licon.2")))
    li_left = licons[0].left - li_enclosure
    li_right = licons[-1].right + li_enclosure
    drawing.box("li", li_left, contact_bottom, li_right, contact_top)
    mcons = drawing.cuts("mcon", li_left, contact_bottom, li_right, contact_top,
                         um(rule("ct.1")), um(rule("ct.2")))
    bus = kdb.Box(min(left, mcons[0].left - um(rule("m1.5"))), metal_bottom,
                  max(right, mcons[-1].right + um(rule("m1.5"))), metal_top)
    drawing.box("met1", bus.left, bus.bottom, bus.right, bus.top)
    return bus
