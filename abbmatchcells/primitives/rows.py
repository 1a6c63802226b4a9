# Matched rows of equal units

import klayout.db as kdb

from .. import draw, netlist, params, tech
from ..draw import um
from ..tech import rule
from . import Primitive
from .guard_ring import RING_MARGIN, guard_ring, ring_width
from .mos import UNIT_GAP, mos_unit
from .mos import check as check_unit

DUMMY = None
MAX_DUMMIES = 4
MAX_UNITS = 64

# Spacing of the met2 tracks and the join columns, in dbu
TRACK = 300
TRACK_PITCH = 460
TRACK_GAP = 200
JOIN_GAP = 400
JOIN_PITCH = 460


class _Via:
    """A via with its met1 and met2 enclosures, in dbu."""

    def __init__(self):
        self.size = um(rule("via.1a"))
        self.enclosure = um(rule("via.4a"))
        self.end = um(rule("via.5a"))
        self.stub = self.size + 2 * self.enclosure


def check_pattern(pattern):
    if not pattern or any(not row for row in pattern):
        raise ValueError("a matched row needs at least one unit in every row")
    if len(pattern) > 2:
        raise ValueError(f"rows = {len(pattern)} is out of range; allowed 1 or 2")


def matched_rows(layout, name, device, w, l, pattern, drains, gates, dummies, ring, ports,
                 labels=True):
    """Draw rows of equal single-finger units with dummies at both ends.

    pattern holds one list of branch keys for each row; the second row is turned
    half round, with its gates facing the first row's across a shared channel.
    drains and gates map each branch to its drain and gate nets, the source net
    is S and the dummies' gate, source and drain are tied to the bulk net B.
    """
    check_unit(device, w, l, 1, "top", tap=False)
    params.count("dummies", dummies, 1, MAX_DUMMIES)
    params.choice("ring", ring, (True, False))
    check_pattern(pattern)
    units = sum(len(row) for row in pattern)
    if units > MAX_UNITS:
        raise ValueError(f"{units} units is out of range; allowed up to {MAX_UNITS}")

    unit = mos_unit(layout, device, w, l, 1, "top", tap=False, labels=False)
    drawing = draw.Drawing(layout, name)
    via = _Via()
    box = unit.cell.bbox()
    pitch = box.width() + UNIT_GAP
    gate_nets = list(dict.fromkeys(gates[key] for row in pattern for key in row))
    channel_nets = gate_nets + ["B"]

    # place the rows: the first gate up, the second turned half round above the
    # channel, so that the two rows' gate stubs never share a column
    channel_bottom = box.top + TRACK_GAP
    channel_top = channel_bottom + len(channel_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK)
    rows = []
    for index, keys in enumerate(pattern):
        rotation = kdb.Trans.R180 if index == 1 else kdb.Trans.R0
        oriented = kdb.Trans(rotation, 0, 0) * box
        dy = channel_top + TRACK_GAP - oriented.bottom if index == 1 else 0
        sequence = [DUMMY] * dummies + list(keys) + [DUMMY] * dummies
        placed = []
        for column, key in enumerate(sequence):
            trans = kdb.Trans(rotation, column * pitch - oriented.left, dy)
            drawing.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), trans))
            placed.append((key, trans))
        rows.append(placed)

    # channel tracks, shared by both rows
    tracks = {}
    for slot, net in enumerate(channel_nets):
        centre = channel_bottom + slot * TRACK_PITCH + TRACK // 2
        tracks.setdefault(net, []).append(_Track(net, centre))

    # drain tracks outside each row, the dummies' track outermost
    for index, placed in enumerate(rows):
        direction = 1 if index == 1 else -1
        edge = placed[0][1] * box
        start = edge.top if direction > 0 else edge.bottom
        nets = list(dict.fromkeys(drains[key] for key, _ in placed if key is not DUMMY)) + ["B"]
        for slot, net in enumerate(nets):
            offset = TRACK_GAP + slot * TRACK_PITCH + TRACK // 2
            tracks.setdefault(net, []).append(_Track(net, start + direction * offset, row=index))

    # source track across each row at the source pads
    for index, placed in enumerate(rows):
        pad = placed[0][1] * unit.ports["S"]
        tracks.setdefault("S", []).append(_Track("S", pad.center().y, row=index))

    def track_of(net, row=None):
        for track in tracks[net]:
            if row is None and track.row is None or track.row == row:
                return track
        raise KeyError(net)

    # stubs and vias of every unit
    for index, placed in enumerate(rows):
        for key, trans in placed:
            pads = {port: trans * value for port, value in unit.ports.items()}
            drain_net = "B" if key is DUMMY else drains[key]
            gate_net = "B" if key is DUMMY else gates[key]
            _stub(drawing, via, pads["D"], track_of(drain_net, index))
            _stub(drawing, via, pads["G"], track_of(gate_net))
            if key is DUMMY:
                _tie(drawing, pads["S"], pads["D"])
            else:
                _source_via(drawing, via, pads["S"], track_of("S", index))

    # join tracks of one net on met1 columns left of the rows
    left = min((trans * box).left for placed in rows for _, trans in placed)
    joins = [net for net in tracks if len(tracks[net]) > 1 and not (ring and net == "B")]
    join_x = {}
    for slot, net in enumerate(joins):
        centre = left - JOIN_GAP - via.stub // 2 - slot * JOIN_PITCH
        join_x[net] = centre
        low = min(track.y for track in tracks[net])
        high = max(track.y for track in tracks[net])
        half = via.size // 2 + via.end
        drawing.box("met1", centre - via.stub // 2, low - half, centre + via.stub // 2, high + half)
        for track in tracks[net]:
            track.vias.append(centre)

    # guard ring around the rows, tracks and joins
    ring_cell = None
    if ring:
        content = kdb.Box()
        for track_list in tracks.values():
            for track in track_list:
                content += track.extent(via)
        for placed in rows:
            for _, trans in placed:
                content += trans * box
        for centre in join_x.values():
            content += kdb.Box(centre - via.stub // 2, content.bottom, centre + via.stub // 2, content.top)
        kind = "nwell" if tech.DEVICES[device]["well"] else "substrate"
        inner = content.enlarged(RING_MARGIN, RING_MARGIN)
        inner = kdb.Box(draw.snap_down(inner.left), draw.snap_down(inner.bottom),
                        draw.snap_up(inner.right), draw.snap_up(inner.top))
        ring_cell = guard_ring(layout, kind, inner, labels=False)
        drawing.place(ring_cell.cell)

        # land the bulk tracks on the ring's met1 at both sides
        sides = (inner.left - ring_width() // 2, inner.right + ring_width() // 2)
        for track in tracks["B"]:
            for x in sides:
                half = via.size // 2
                drawing.box("met1", x - via.stub // 2, track.y - half - via.end,
                            x + via.stub // 2, track.y + half + via.end)
                track.vias.append(x)

    # one n-well over every pfet unit
    if tech.DEVICES[device]["well"]:
        wells = kdb.Box()
        for placed in rows:
            for _, trans in placed:
                wells += trans * box
        drawing.box("nwell", wells.left, wells.bottom, wells.right, wells.top)

    # tracks with their vias
    for track_list in tracks.values():
        for track in track_list:
            track.draw(drawing, via)

    # ports: the first track of each net, and the ring or join column for B
    port_boxes = {}
    for net in ports:
        if net == "B":
            if ring_cell:
                port_boxes[net] = ("met1", list(ring_cell.ports.values())[0])
            else:
                port_boxes[net] = ("met1", _join_box(drawing, join_x["B"], tracks["B"], via))
        else:
            port_boxes[net] = ("met2", tracks[net][0].extent(via))
    if labels:
        for net, (metal, port) in port_boxes.items():
            drawing.pin(metal, net, port.left, port.bottom, port.right, port.top)

    # subcircuit: one unit instance for each placed unit, dummies included
    subcircuit = netlist.Subcircuit(name, ports)
    counts = {}
    for placed in rows:
        for key, _ in placed:
            label = "DUMMY" if key is DUMMY else drains[key]
            counts[label] = counts.get(label, 0) + 1
            nets = ["B", "B", "B", "B"] if key is DUMMY else [drains[key], gates[key], "S", "B"]
            subcircuit.instance(f"{label}_{counts[label]}", nets, unit.subcircuit)

    return Primitive(layout, drawing.cell, subcircuit,
                     {net: box for net, (_, box) in port_boxes.items()}, children=[unit],
                     metals={net: metal for net, (metal, _) in port_boxes.items()})


class _Track:
    """A horizontal met2 track of one net; row is None for the shared channel."""

    def __init__(self, net, y, row=None):
        self.net = net
        self.y = y
        self.row = row
        self.vias = []

    def extent(self, via):
        half = via.size // 2
        left = min(self.vias) - half - via.end
        right = max(self.vias) + half + via.end
        return kdb.Box(left, self.y - TRACK // 2, right, self.y + TRACK // 2)

    def draw(self, drawing, via):
        extent = self.extent(via)
        drawing.box("met2", extent.left, extent.bottom, extent.right, extent.top)
        half = via.size // 2
        for x in self.vias:
            drawing.box("via", x - half, self.y - half, x + half, self.y + half)


def _stub(drawing, via, pad, track):
    """A met1 stub from a port pad to a track, with its via on the track."""
    x = pad.center().x
    x = x - x % draw.GRID_DBU
    half = via.size // 2
    reach = half + via.end
    if track.y < pad.bottom:
        bottom, top = track.y - reach, pad.top
    else:
        bottom, top = pad.bottom, track.y + reach
    drawing.box("met1", x - via.stub // 2, bottom, x + via.stub // 2, top)
    track.vias.append(x)


def _source_via(drawing, via, pad, track):
    """Widen the source pad toward the unit's edge and drop a via on the track."""
    grow = via.size + 2 * via.end - pad.width()
    left, right = (pad.left - grow, pad.right) if grow > 0 else (pad.left, pad.right)
    drawing.box("met1", left, pad.bottom, right, pad.top)
    x = (left + right) // 2
    track.vias.append(x - x % draw.GRID_DBU)


def _tie(drawing, source, drain):
    """Join a dummy's source pad to its drain bus on met1."""
    drawing.box("met1", min(source.left, drain.left), drain.bottom,
                max(source.right, drain.right), drain.top)
    drawing.box("met1", source.left, min(source.bottom, drain.bottom),
                source.right, max(source.top, drain.top))


def _join_box(drawing, x, tracks, via):
    low = min(track.y for track in tracks)
    high = max(track.y for track in tracks)
    half = via.size // 2 + via.end
    return kdb.Box(x - via.stub // 2, low - half, x + via.stub // 2, high + half)
