# Guard rings

import klayout.db as kdb

from .. import draw, netlist, params, tech
from ..draw import um
from ..tech import rule
from . import Primitive

# Clearance from a ring's content to the ring's inner edge, in dbu. It keeps the
# tap 0.27 um from any diffusion, the ring's implant off the content's and a
# substrate ring's tap 0.13 um from an n-well.
RING_MARGIN = 300

KINDS = {
    "substrate": {"implant": "psdm", "port": "VSUB", "well": False},
    "nwell": {"implant": "nsdm", "port": "VWELL", "well": True},
}


def ring_width():
    """Tap ring width: a licon with the tap enclosure on both sides."""
    return um(rule("licon.1")) + 2 * um(rule("licon.7"))


def _ring(box, inset, width):
    """A closed ring whose outer edge lies inset inside box."""
    outer = kdb.Region(box.enlarged(-inset, -inset))
    inner = kdb.Region(box.enlarged(-inset - width, -inset - width))
    return outer - inner


def guard_ring(layout, kind, inner, name=None, labels=True):
    """Draw a closed contacted tap ring outside the box inner (dbu).

    The substrate ring is p+ tap in the substrate (port VSUB); the n-well ring is
    n+ tap in an n-well that also fills the ring's inside (port VWELL).
    """
    params.choice("kind", kind, tuple(KINDS))
    if not isinstance(inner, kdb.Box) or inner.empty():
        raise ValueError(f"inner must be a non-empty box; got {inner!r}")
    minimum = um(rule("nwell.1"))
    if inner.width() < minimum or inner.height() < minimum:
        raise ValueError(f"inner box {inner.width() * tech.DBU:g} by "
                         f"{inner.height() * tech.DBU:g} um is too small; "
                         f"allowed {rule('nwell.1')} um or more on each side")
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        if value % draw.GRID_DBU:
            raise ValueError(f"inner box edge {value * tech.DBU:g} um is off the "
                             f"{tech.GRID} um grid")

    spec = KINDS[kind]
    width = ring_width()
    cut = um(rule("licon.1"))
    tap_enclosure = um(rule("licon.7"))
    mcon = um(rule("ct.1"))
    m1_enclosure = um(rule("m1.4"))
    outer = inner.enlarged(width, width)
    name = name or f"ring_{kind}_{outer.width()}x{outer.height()}"
    drawing = draw.Drawing(layout, name)

    # tap, implant and well
    drawing.region("tap", _ring(outer, 0, width))
    implant = um(rule("nsd.5a"))
    drawing.region(spec["implant"], _ring(outer.enlarged(implant, implant), 0, width + 2 * implant))
    if spec["well"]:
        enclosure = um(rule("difftap.10"))
        drawing.box("nwell", outer.left - enclosure, outer.bottom - enclosure,
                    outer.right + enclosure, outer.top + enclosure)

    # licons and mcons along each side, clear of the corners
    for layer, size, space in (("licon", cut, um(rule("licon.2"))),
                               ("mcon", mcon, um(rule("ct.2")))):
        near = tap_enclosure
        far = tap_enclosure + size
        corner = far + space
        drawing.cuts(layer, outer.left + corner, outer.bottom + near,
                     outer.right - corner, outer.bottom + far, size, space)
        drawing.cuts(layer, outer.left + corner, outer.top - far,
                     outer.right - corner, outer.top - near, size, space)
        drawing.cuts(layer, outer.left + near, outer.bottom + corner,
                     outer.left + far, outer.top - corner, size, space)
        drawing.cuts(layer, outer.right - far, outer.bottom + corner,
                     outer.right - near, outer.top - corner, size, space)

    # li and met1 rings over the cuts
    drawing.region("li", _ring(outer, tap_enclosure, cut))
    drawing.region("met1", _ring(outer, tap_enclosure - m1_enclosure, cut + 2 * m1_enclosure))

    port = kdb.Box(outer.left + tap_enclosure - m1_enclosure, outer.bottom + tap_enclosure - m1_enclosure,
                   outer.right - tap_enclosure + m1_enclosure, outer.bottom + tap_enclosure + cut + m1_enclosure)
    if labels:
        drawing.pin("met1", spec["port"], port.left, port.bottom, port.right, port.top)
    subcircuit = netlist.Subcircuit(name, [spec["port"]])
    return Primitive(layout, drawing.cell, subcircuit, {spec["port"]: port})
