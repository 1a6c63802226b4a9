# MOS-capacitor array

import klayout.db as kdb

from .. import draw, netlist, params, tech
from ..draw import um
from ..tech import rule
from . import Primitive
from .guard_ring import RING_MARGIN, guard_ring, ring_width
from .mos import diffusion_shares, mos_unit

DEVICE = "pfet_01v8"
PORTS = ("GATE", "SD")
MAX_W = 25.0
MAX_ROWS = 32
MAX_COLUMNS = 32

# Magic's LU.3 check grows the ring's contacts by 14.915 um, not 15 um, so the
# diffusion is kept within 14.9 um of them.
LATCHUP_HOLDBACK = 0.1


def array_name(w, l, rows, columns):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"pfet_cap_w{text(w)}_l{text(l)}_{rows}x{columns}"


class Outline:
    """The boxes of one drawn unit that an array is planned from, in dbu."""

    def __init__(self, unit):
        layout = unit.layout
        self.box = unit.cell.bbox()
        self.diff = unit.cell.bbox(layout.layer(*tech.layer("diff")))
        self.gate = unit.ports["G"]
        self.source = unit.ports["S"]
        self.drain = unit.ports["D"]

        # find the top of the unit's met1 apart from its gate pad
        metal = layout.layer(*tech.layer("met1"))
        self.metal_top = max(shape.bbox().top for shape in unit.cell.shapes(metal).each()
                             if shape.bbox() != self.gate)


class Floorplan:
    """Unit origins, metal and ring of an array, in dbu; row 0 and column 0 at the origin."""

    def __init__(self, outline, rows, columns):
        space = um(rule("m1.2"))
        implant = um(rule("nsd.5a"))
        self.outline = outline
        self.pitch_x = max(outline.diff.width() + 2 * implant + um(rule("nsd.1")),
                           outline.box.width() + space)
        self.pitch_y = outline.box.height() + space
        self.origins = [kdb.Vector(column * self.pitch_x, row * self.pitch_y)
                        for row in range(rows) for column in range(columns)]
        top_row = kdb.Vector(0, (rows - 1) * self.pitch_y)
        last_column = kdb.Vector((columns - 1) * self.pitch_x, 0)

        # put the gate spine left of the units, with the GATE pad at its foot
        gate = outline.gate
        spine_right = min(gate.left, outline.source.left) - space
        spine_left = spine_right - gate.width()
        self.gate_pad = kdb.Box(spine_left, outline.box.bottom,
                                spine_right, outline.box.bottom + gate.height())

        # run a tooth along each row's gate pads, clear of the drain strips
        tooth_bottom = max(gate.bottom, outline.metal_top + space)
        tooth = kdb.Box(spine_left, tooth_bottom, gate.right + last_column.x, gate.top)
        comb = kdb.Region(kdb.Box(spine_left, self.gate_pad.bottom, spine_right,
                                  gate.top + top_row.y))
        for row in range(rows):
            comb.insert(tooth.moved(kdb.Vector(0, row * self.pitch_y)))
        self.gate_strap = list(comb.merged().each())[0]

        # fit the ring just outside the units, the spine and the pad
        content = self.gate_pad + self.gate_strap.bbox()
        for origin in self.origins:
            content += outline.box.moved(origin)
        self.inner = content.enlarged(RING_MARGIN, RING_MARGIN)

        # drop the source pads to the drain bus and run the bus into the ring's met1
        source, drain = outline.source, outline.drain
        self.source_drop = kdb.Box(source.left, drain.bottom, source.right, source.top)
        bar_right = self.inner.right + ring_width() // 2
        self.bars = [kdb.Box(source.left, drain.bottom + row * self.pitch_y,
                             bar_right, drain.top + row * self.pitch_y) for row in range(rows)]

    def tap_distance(self):
        """Largest distance in um from a unit's diffusion to the ring's nearest contact row."""
        enclosure = um(rule("licon.7"))
        contacts = self.inner.enlarged(enclosure, enclosure)
        worst = max(farthest(self.outline.diff.moved(origin), contacts) for origin in self.origins)
        return worst * tech.DBU


def farthest(box, frame):
    """Largest distance from a point of box to the nearest side of frame, which holds box.

    The distance to a side is taken square to it, as Magic grows the tap contacts
    in its latch-up check.
    """
    def along(low, high, start, end):
        nearest = min(max((start + end) / 2, low), high)
        return min(nearest - start, end - nearest)
    return min(along(box.left, box.right, frame.left, frame.right),
               along(box.bottom, box.top, frame.bottom, frame.top))


def check(w, l, rows, columns):
    """Check an array's parameters against the kit, the drawing and the latch-up rule."""
    params.size("w", w, rule("difftap.2"), MAX_W)
    params.size("l", l, rule("poly.1a"), tech.MAX_L)
    params.count("rows", rows, 1, MAX_ROWS)
    params.count("columns", columns, 1, MAX_COLUMNS)

    # plan the array from a unit drawn aside
    outline = Outline(mos_unit(draw.new_layout(), DEVICE, w, l, 1, tap=False, labels=False))
    limit = rule("LU.3") - LATCHUP_HOLDBACK

    def fits(rows, columns):
        return Floorplan(outline, rows, columns).tap_distance() <= limit + 1e-9

    distance = Floorplan(outline, rows, columns).tap_distance()
    if distance <= limit + 1e-9:
        return
    most_rows = _run(lambda count: fits(count, columns), MAX_ROWS)
    most_columns = _run(lambda count: fits(rows, count), MAX_COLUMNS)
    allowed = [f"rows 1 to {most_rows} at columns = {columns}"]
    if most_columns:
        allowed.append(f"columns 1 to {most_columns} at rows = {rows}")
    raise ValueError(
        f"rows = {rows} by columns = {columns} of w {w:g} um, l {l:g} um units puts p+ "
        f"diffusion {distance:.3f} um from the ring's contacts, beyond {limit:g} um (LU.3); "
        f"allowed {', or '.join(allowed)}")


def _run(fits, most):
    """Largest count from 1 up for which fits holds all the way; 0 when 1 fails."""
    count = 0
    while count < most and fits(count + 1):
        count += 1
    return count


def moscap_array(layout, w, l, rows, columns, name=None, labels=True):
    """Draw rows by columns of pfet_01v8 MOS capacitors in an n-well ring; ports GATE and SD."""
    params.choice("labels", labels, (True, False))
    check(w, l, rows, columns)
    name = name or array_name(w, l, rows, columns)
    subcircuit = subcircuit_of(name, w, l, rows, columns)
    unit = mos_unit(layout, DEVICE, w, l, 1, tap=False, labels=False)
    plan = Floorplan(Outline(unit), rows, columns)
    drawing = draw.Drawing(layout, name)

    # place the units and drop each source pad to the drain bus
    for origin in plan.origins:
        drawing.place(unit.cell, origin.x, origin.y)
        drop = plan.source_drop.moved(origin)
        drawing.box("met1", drop.left, drop.bottom, drop.right, drop.top)

    # run the drain buses into the ring
    for bar in plan.bars:
        drawing.box("met1", bar.left, bar.bottom, bar.right, bar.top)

    # draw the GATE pad
    pad = plan.gate_pad
    drawing.box("met1", pad.left, pad.bottom, pad.right, pad.top)

    # gate strap
    drawing.polygon("met1", plan.gate_strap)

    # ring the array with n-well tap, joined to SD by the buses
    ring = guard_ring(layout, "nwell", plan.inner, labels=False)
    drawing.place(ring.cell)
    well = ring.ports["VWELL"]
    drawing.box("met1", well.left, well.bottom, well.right, well.top)

    # label the ports
    ports = {"GATE": pad, "SD": well}
    if labels:
        for port, box in ports.items():
            drawing.pin("met1", port, box.left, box.bottom, box.right, box.top)
    return Primitive(layout, drawing.cell, subcircuit, ports)


def subcircuit_of(name, w, l, rows, columns):
    """One device line for each unit: the gate on GATE, source, drain and body on SD.

    A unit has one finger, so both of its strips are end strips, with the same
    area and perimeter convention as the MOS unit.
    """
    model = tech.DEVICES[DEVICE]["model"]
    subcircuit = netlist.Subcircuit(name, list(PORTS))
    shares = diffusion_shares(w, l, 1)[0]
    for index in range(rows * columns):
        subcircuit.mos(f"M{index + 1}", "SD", "GATE", "SD", "SD", model, w, l, **shares)
    return subcircuit
