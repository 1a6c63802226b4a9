# Library cells

import klayout.db as kdb

from . import draw, netlist
from .primitives import Primitive
from .primitives.guard_ring import RING_MARGIN, guard_ring
from .primitives.mirror_row import mirror_row
from .primitives.mos import UNIT_GAP, mos_unit
from .primitives.moscap import moscap_array
from .primitives.pairs import common_centroid_pair, interdigitated_pair

# A unit's own tap row and the ring beside it carry the same implant, whose shapes
# must stay 0.38 um apart, so a ring round tapped units keeps this larger margin.
TAPPED_MARGIN = 510

# Clearance from an n-well ring's well to the substrate ring outside it
WELL_CLEARANCE = RING_MARGIN


def _label(drawing, ports, metals):
    for port, box in ports.items():
        metal = metals.get(port, "met1")
        drawing.box(metal, box.left, box.bottom, box.right, box.top)
        drawing.pin(metal, port, box.left, box.bottom, box.right, box.top)


def _ring_around(layout, drawing, kind, margin=RING_MARGIN):
    """Draw a ring round everything in the drawing; returns the ring and its inner box."""
    content = drawing.cell.bbox()
    inner = kdb.Box(draw.snap_down(content.left - margin), draw.snap_down(content.bottom - margin),
                    draw.snap_up(content.right + margin), draw.snap_up(content.top + margin))
    ring = guard_ring(layout, kind, inner, labels=False)
    drawing.place(ring.cell)
    return ring, inner


def substrate_ringed(layout, name, inner):
    """Place a primitive built without labels inside a substrate ring (port VSUB)."""
    drawing = draw.Drawing(layout, name)
    drawing.place(inner.cell)
    ring, _ = _ring_around(layout, drawing, "substrate", WELL_CLEARANCE)
    ports = dict(inner.ports)
    ports.update(ring.ports)
    _label(drawing, ports, inner.metals)
    subcircuit = netlist.Subcircuit(name, inner.subcircuit.ports + ["VSUB"])
    subcircuit.instance("X1", inner.subcircuit.ports, inner.subcircuit)
    return Primitive(layout, drawing.cell, subcircuit, ports, children=[inner],
                     metals=dict(inner.metals))


def ringed(layout, name, kind, units, body):
    """Place units in a row inside a guard ring; units is a list of (suffix, Primitive).

    A unit with its own tap row has its B bus strapped to the ring on met1. Pfets
    sit in an n-well ring, which a substrate ring surrounds in turn.
    """
    drawing = draw.Drawing(layout, name)
    x = 0
    placed = []
    for suffix, unit in units:
        box = unit.cell.bbox()
        dx = x - box.left
        drawing.place(unit.cell, dx, 0)
        placed.append((suffix, unit, dx))
        x += box.width() + UNIT_GAP
    content = drawing.cell.bbox()
    tapped = any("B" in unit.ports for _, unit in units)
    ring, inner = _ring_around(layout, drawing, kind, TAPPED_MARGIN if tapped else RING_MARGIN)

    # strap each tap row to the ring's met1 beside it
    for suffix, unit, dx in placed:
        if "B" not in unit.ports:
            continue
        bus = unit.ports["B"].moved(kdb.Vector(dx, 0))
        if bus.center().y < content.center().y:
            drawing.box("met1", bus.left, inner.bottom - 200, bus.left + 300, bus.top)
        else:
            drawing.box("met1", bus.left, bus.bottom, bus.left + 300, inner.top + 200)

    ports = {}
    for suffix, unit, dx in placed:
        for port in ("D", "G", "S"):
            ports[port + suffix] = unit.ports[port].moved(kdb.Vector(dx, 0))
    ports.update(ring.ports)
    order = [port + suffix for suffix, _ in units for port in ("D", "G", "S")] + [body]

    # pfets: a substrate ring around the n-well ring
    if kind == "nwell":
        outer, _ = _ring_around(layout, drawing, "substrate", WELL_CLEARANCE)
        ports.update(outer.ports)
        order.append("VSUB")
    _label(drawing, ports, {})

    subcircuit = netlist.Subcircuit(name, order)
    for suffix, unit in units:
        subcircuit.instance(f"U{suffix or 1}", [f"D{suffix}", f"G{suffix}", f"S{suffix}", body],
                            unit.subcircuit)
    return Primitive(layout, drawing.cell, subcircuit, ports, children=[unit for _, unit in units])


def _nfet_min(layout):
    unit = mos_unit(layout, "nfet_01v8", 0.42, 0.15, 1, labels=False)
    return ringed(layout, "nfet_min", "substrate", [("", unit)], "VSUB")


def _pfet_min(layout):
    unit = mos_unit(layout, "pfet_01v8", 0.42, 0.15, 1, labels=False)
    return ringed(layout, "pfet_min", "nwell", [("", unit)], "VWELL")


def _nfet_long(layout):
    unit = mos_unit(layout, "nfet_01v8", 2, 4, 4, labels=False)
    return ringed(layout, "nfet_long", "substrate", [("", unit)], "VSUB")


def _pfet_long(layout):
    unit = mos_unit(layout, "pfet_01v8", 2, 4, 4, gate="bottom", labels=False)
    return ringed(layout, "pfet_long", "nwell", [("", unit)], "VWELL")


def _pfet_ring(layout):
    unit = mos_unit(layout, "pfet_01v8", 1, 1, 2, tap=False, labels=False)
    return ringed(layout, "pfet_ring", "nwell", [("", unit)], "VWELL")


def _nfet_group_ring(layout):
    unit = mos_unit(layout, "nfet_01v8", 1, 1, 2, tap=False, labels=False)
    return ringed(layout, "nfet_group_ring", "substrate", [("A", unit), ("B", unit)], "VSUB")


def _nfet_cc_pair(layout):
    return common_centroid_pair(layout, "nfet_01v8", 1, 1, 4, rows=2, gates="separate",
                                ring=True, name="nfet_cc_pair")


def _pfet_id_pair(layout):
    pair = interdigitated_pair(layout, "pfet_01v8", 1, 1, 4, rows=1, gates="shared",
                               ring=True, labels=False)
    return substrate_ringed(layout, "pfet_id_pair", pair)


def _nfet_mirror_114(layout):
    return mirror_row(layout, "nfet_01v8", 2, 2, "1:1:4", ring=True, name="nfet_mirror_114")


def _pfet_cap_4x2(layout):
    array = moscap_array(layout, 2, 4, 4, 2, labels=False)
    return substrate_ringed(layout, "pfet_cap_4x2", array)


CELLS = {
    "nfet_min": _nfet_min,
    "pfet_min": _pfet_min,
    "nfet_long": _nfet_long,
    "pfet_long": _pfet_long,
    "pfet_ring": _pfet_ring,
    "nfet_group_ring": _nfet_group_ring,
    "nfet_cc_pair": _nfet_cc_pair,
    "pfet_id_pair": _pfet_id_pair,
    "nfet_mirror_114": _nfet_mirror_114,
    "pfet_cap_4x2": _pfet_cap_4x2,
}


def build(name):
    """Draw one library cell in a layout of its own."""
    if name not in CELLS:
        raise ValueError(f"cell {name!r} is not in the library; allowed: {', '.join(CELLS)}")
    return CELLS[name](draw.new_layout())
