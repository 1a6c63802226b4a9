# Library cells

import klayout.db as kdb

from . import draw, netlist
from .primitives import Primitive
from .primitives.guard_ring import guard_ring
from .primitives.mos import mos_unit

# Clearance from a ring's content to the ring's inner edge, in dbu. It keeps the
# tap 0.27 um from any diffusion and the ring's implant off the content's.
RING_MARGIN = 300
UNIT_GAP = 400


def ringed(layout, name, kind, units, body):
    """Place units in a row inside a guard ring; units is a list of (suffix, Primitive)."""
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
    ring = guard_ring(layout, kind, content.enlarged(RING_MARGIN, RING_MARGIN), labels=False)
    drawing.place(ring.cell)

    # ports in the top cell, on met1 over the children's pads
    ports = {}
    for suffix, unit, dx in placed:
        for port, box in unit.ports.items():
            ports[port + suffix] = box.moved(kdb.Vector(dx, 0))
    ports.update(ring.ports)
    for port, box in ports.items():
        drawing.box("met1", box.left, box.bottom, box.right, box.top)
        drawing.pin("met1", port, box.left, box.bottom, box.right, box.top)

    order = [port + suffix for suffix, _ in units for port in ("D", "G", "S")]
    subcircuit = netlist.Subcircuit(name, order + [body])
    for suffix, unit in units:
        subcircuit.instance(f"U{suffix or 1}", [f"D{suffix}", f"G{suffix}", f"S{suffix}", body],
                            unit.subcircuit)
    return Primitive(layout, drawing.cell, subcircuit, ports, children=[unit for _, unit in units])


def _nfet_min(layout):
    return mos_unit(layout, "nfet_01v8", 0.42, 0.15, 1, name="nfet_min")


def _pfet_min(layout):
    return mos_unit(layout, "pfet_01v8", 0.42, 0.15, 1, name="pfet_min")


def _nfet_long(layout):
    return mos_unit(layout, "nfet_01v8", 2, 4, 4, name="nfet_long")


def _pfet_long(layout):
    return mos_unit(layout, "pfet_01v8", 2, 4, 4, gate="bottom", name="pfet_long")


def _pfet_ring(layout):
    unit = mos_unit(layout, "pfet_01v8", 1, 1, 2, tap=False, labels=False)
    return ringed(layout, "pfet_ring", "nwell", [("", unit)], "VWELL")


def _nfet_group_ring(layout):
    unit = mos_unit(layout, "nfet_01v8", 1, 1, 2, tap=False, labels=False)
    return ringed(layout, "nfet_group_ring", "substrate", [("A", unit), ("B", unit)], "VSUB")


CELLS = {
    "nfet_min": _nfet_min,
    "pfet_min": _pfet_min,
    "nfet_long": _nfet_long,
    "pfet_long": _pfet_long,
    "pfet_ring": _pfet_ring,
    "nfet_group_ring": _nfet_group_ring,
}


def build(name):
    """Draw one library cell in a layout of its own."""
    if name not in CELLS:
        raise ValueError(f"cell {name!r} is not in the library; allowed: {', '.join(CELLS)}")
    return CELLS[name](draw.new_layout())
