# Rows of MOS units routed in channels

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..draw import um
from ..primitives.guard_ring import RING_MARGIN, guard_ring, ring_width
from ..primitives.mos import UNIT_GAP, mos_unit

# Track and trunk geometry in dbu. A met2 track holds a via of either kind with its
# end enclosure; a met3 trunk encloses via2 by 80 nm.
TRACK = 300
TRACK_PITCH = 460
TRACK_GAP = 200
TRACK_SPACE = 200
VIA = 150
VIA2 = 200
REACH = VIA2 // 2 + 85
TRUNK = 360
TRUNK_PITCH = 700
TRUNK_STEP = 50
STUB = VIA + 2 * 55
STUB_END = VIA // 2 + 85
DRAIN_STRIP = um(tech.rule("m1.4")) + um(tech.rule("ct.1")) // 2

# Clearance from the nfet rows to the n-well ring's well, and from a capacitor's
# well to the rows beside it: n+ diffusion keeps 0.34 um from any n-well.
WELL_GAP = 600
CAPACITOR_GAP = 600
WELL_SPACE = um(tech.rule("nwell.2a"))
WELL_ENCLOSURE = um(tech.rule("difftap.10"))

REGIONS = ("nfet", "pfet")
SIDES = ("below", "above")


@dataclass
class Part:
    """One drawn unit: a role's fingers on one gate, with the nets of D, G and S."""

    name: str
    device: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    flip: bool = False


@dataclass
class Capacitor:
    """A MOS-capacitor array beside the nfet rows, its gate on a trunk, its ring on a rail."""

    array: object
    gate: str
    plate: str
    align: str = "bottom"
    beside: tuple = None


@dataclass
class Track:
    net: str
    xs: list = field(default_factory=list)
    left: int = None
    right: int = None
    slot: int = 0
    y: int = 0
    edge: str = ""
    extent: kdb.Box = None

    def span(self):
        low = self.left if self.left is not None else min(self.xs) - REACH
        high = self.right if self.right is not None else max(self.xs) + REACH
        return low, high


class Channel:
    """The tracks on one side of one row; slot 0 lies nearest the row."""

    def __init__(self, key):
        self.key = key
        self.tracks = {}
        self.rails = []
        self.edge = None
        self.slots = 0

    def add(self, net, x):
        self.tracks.setdefault(net, Track(net)).xs.append(x)

    def pack(self, quiet=()):
        """A quiet net first, with an empty slot beyond it, then rails one slot each,
        the edge pair, and the rest by left edge."""
        slot = 0
        for net in quiet:
            if net in self.tracks and net not in self.rails and not self.tracks[net].edge:
                self.tracks[net].slot = slot
                slot += 2
        for net in self.rails:
            self.tracks[net].slot = slot
            slot += 1
        if self.edge:
            left, right = (self.tracks[net] for net in self.edge)
            if left.span()[1] + TRACK_SPACE > right.span()[0]:
                raise ValueError(f"{left.net} and {right.net} can't share one track: "
                                 f"{left.net} reaches past the start of {right.net}")
            left.slot = right.slot = slot
            slot += 1
        fixed = set(self.rails) | set(self.edge or ()) | {net for net in quiet if net in self.tracks}
        ends = []
        for track in sorted((t for t in self.tracks.values() if t.net not in fixed),
                            key=lambda t: (t.span()[0], t.net)):
            low, high = track.span()
            for index, end in enumerate(ends):
                if end + TRACK_SPACE <= low:
                    track.slot = slot + index
                    ends[index] = high
                    break
            else:
                track.slot = slot + len(ends)
                ends.append(high)
        self.slots = slot + len(ends)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _stub_x(box):
    """Centre of a stub on a port pad, on the grid."""
    return draw.snap_down((box.left + box.right) // 2)


class Floor:
    """Rows of units with their channels, rings, trunks and rails, drawn into one cell."""

    def __init__(self, layout, name, rows, rails, edge=None, capacitor=None, ring_nets=None, quiet=()):
        self.layout = layout
        self.drawing = draw.Drawing(layout, name)
        self.rows = rows
        self.rails = rails
        self.edge = edge
        self.capacitor = capacitor
        self.quiet = tuple(quiet)
        self.ring_nets = ring_nets or {"substrate": "VSS", "nwell": "VDD"}
        self.units = {}
        self.channels = {}
        self.trunks = {}
        self.ports = {}
        self._check()

    def _check(self):
        for region in REGIONS:
            if not self.rows.get(region):
                raise ValueError(f"a floor needs at least one {region} row")
            for row in self.rows[region]:
                if not row:
                    raise ValueError(f"an empty {region} row")
        for net, (region, row, side) in self.rails.items():
            if region not in REGIONS or side not in SIDES or not 0 <= row < len(self.rows[region]):
                raise ValueError(f"rail {net}: no channel {region} row {row} {side}")
        for kind, net in self.ring_nets.items():
            region = "pfet" if kind == "nwell" else "nfet"
            if net not in self.rails or self.rails[net][0] != region:
                raise ValueError(f"the {kind} ring's net {net} needs a rail in the {region} rows")

    def unit(self, part):
        key = (part.device, part.w, part.l, part.fingers, part.flip)
        if key not in self.units:
            self.units[key] = mos_unit(self.layout, part.device, part.w, part.l, part.fingers,
                                       gate="bottom" if part.flip else "top", tap=False, labels=False)
        return self.units[key]

    def channel(self, region, row, side):
        key = (region, row, side)
        if key not in self.channels:
            self.channels[key] = Channel(key)
        return self.channels[key]

    def build(self):
        self._place_x()
        self._collect()
        self._assign_trunks()
        for channel in self.channels.values():
            channel.pack(self.quiet)
        self._place_y()
        self._rings()
        self._draw()
        return self

    # place each row's units left to right
    def _place_x(self):
        left = 0
        if self.capacitor:
            # mirror the array so that its gate spine faces the rows
            box = self.capacitor.array.cell.bbox()
            self.capacitor_dx = box.right
            left = box.width() + CAPACITOR_GAP
        self.placed = {}
        self.core = kdb.Box()
        beside = self._beside()
        for region in REGIONS:
            for index, parts in enumerate(self.rows[region]):
                x = left if region == "nfet" and index in beside else 0
                placed = []
                for part in parts:
                    unit = self.unit(part)
                    box = unit.cell.bbox()
                    placed.append((part, unit, x - box.left))
                    self.core += kdb.Box(x, 0, x + box.width(), 1)
                    x += box.width() + UNIT_GAP
                self.placed[(region, index)] = placed

    # stubs of every unit into the channels beside its row
    def _collect(self):
        self.stubs = []
        for (region, index), placed in self.placed.items():
            below = self.channel(region, index, "below")
            above = self.channel(region, index, "above")
            for part, unit, dx in placed:
                # a flipped unit has its gate below and its source and drain above
                pads, gates = (above, below) if part.flip else (below, above)
                for port, net, channel in (("D", part.drain, pads), ("S", part.source, pads),
                                           ("G", part.gate, gates)):
                    pad = unit.ports[port].moved(kdb.Vector(dx, 0))
                    # the drain stub sits on the first drain strip
                    x = pad.left + DRAIN_STRIP if port == "D" else _stub_x(pad)
                    channel.add(net, x)
                    self.stubs.append((channel.key, port, net, x, pad, dx))

        # rails and the edge pair
        for net, key in self.rails.items():
            channel = self.channel(*key)
            channel.tracks.setdefault(net, Track(net))
            channel.rails.append(net)
        if self.edge:
            key, left, right = self.edge
            channel = self.channel(*key)
            for net, side in ((left, "left"), (right, "right")):
                channel.tracks.setdefault(net, Track(net)).edge = side
            channel.edge = (left, right)

    # one met3 trunk for every net in more than one channel
    def _assign_trunks(self):
        places = {}
        for channel in self.channels.values():
            for net, track in channel.tracks.items():
                places.setdefault(net, []).append((channel, track))
        fixed = {}
        if self.capacitor:
            fixed[self.capacitor.gate] = self._capacitor_spine_x()
        taken = list(fixed.values())
        self.trunks = dict(fixed)
        low = self.core.left + TRUNK // 2
        high = self.core.right - TRUNK // 2
        for net in sorted(places, key=lambda n: (-len(places[n]), n)):
            if net in fixed:
                continue
            if len(places[net]) < 2:
                continue
            xs = sorted(x for _, track in places[net] for x in track.xs) or [low]
            want = xs[len(xs) // 2]
            options = range(draw.snap_down(low), high + 1, TRUNK_STEP)
            free = [x for x in options if all(abs(x - other) >= TRUNK_PITCH for other in taken)]
            if not free:
                raise ValueError(f"no room for a trunk of {net} in {self.core.width() * tech.DBU:g} um")
            x = min(free, key=lambda value: (abs(value - want), value))
            self.trunks[net] = x
            taken.append(x)
        for net, x in self.trunks.items():
            for _, track in places.get(net, []):
                track.xs.append(x)
        for channel in self.channels.values():
            for net, track in channel.tracks.items():
                if not track.xs and net not in channel.rails and not track.edge:
                    raise ValueError(f"net {net} has nothing to join in channel {channel.key}")

        # rails and edge nets run to the cell's edges, drawn later
        for channel in self.channels.values():
            for net in channel.rails:
                track = channel.tracks[net]
                track.left, track.right = -10 ** 9, 10 ** 9
            for net, track in channel.tracks.items():
                if track.edge == "left":
                    track.left = -10 ** 9
                if track.edge == "right":
                    track.right = 10 ** 9

    def _beside(self):
        """The nfet rows that sit beside the capacitor; the others may run under it."""
        if not self.capacitor:
            return ()
        if self.capacitor.beside is None:
            return tuple(range(len(self.rows["nfet"])))
        return tuple(self.capacitor.beside)

    def _capacitor_trans(self):
        return kdb.Trans(kdb.Trans.M90, self.capacitor_dx, getattr(self, "capacitor_dy", 0))

    def _capacitor_spine_x(self):
        return _stub_x(self._capacitor_trans() * self.capacitor.array.ports["GATE"])

    # stack rows and channels from the bottom up
    def _place_y(self):
        y = 0
        self.row_y = {}
        self.unit_y = {}
        self._diff = self.layout.layer(*tech.layer("diff"))
        self.region_y = {}
        self.spans = []
        for region in REGIONS:
            if region == "pfet":
                y = self._well_bottom(y)
            start = y
            for index in range(len(self.rows[region])):
                below = self.channels.get((region, index, "below"))
                above = self.channels.get((region, index, "above"))
                first = y
                count = below.slots if below else 0
                if count:
                    y += TRACK_GAP
                    for track in below.tracks.values():
                        track.y = y + (count - 1 - track.slot) * TRACK_PITCH + TRACK // 2
                    y += (count - 1) * TRACK_PITCH + TRACK
                y += TRACK_GAP
                self.spans.append((f"{region} row {index}, channel below ({_count(count, 'track')})", first, y))

                # line up every unit's diffusion bottom on the row
                placed = self.placed[(region, index)]
                for _, unit, dx in placed:
                    self.unit_y[(region, index, dx)] = -unit.cell.bbox(self._diff).bottom
                bottom = min(unit.cell.bbox().bottom + self.unit_y[(region, index, dx)] for _, unit, dx in placed)
                top = max(unit.cell.bbox().top + self.unit_y[(region, index, dx)] for _, unit, dx in placed)
                self.row_y[(region, index)] = y - bottom
                self.spans.append((f"{region} row {index} ({_count(len(placed), 'unit')})", y, y + top - bottom))
                y += top - bottom + TRACK_GAP
                count = above.slots if above else 0
                for track in (above.tracks.values() if above else []):
                    track.y = y + track.slot * TRACK_PITCH + TRACK // 2
                if count:
                    y += (count - 1) * TRACK_PITCH + TRACK + TRACK_GAP
                self.spans.append((f"{region} row {index}, channel above ({_count(count, 'track')})",
                                   self.spans[-1][2], y))
            self.region_y[region] = (start, y)

    def _well_bottom(self, nfet_top):
        """Bottom of the pfet rows' content, clear of the nfet rows and any capacitor well."""
        ring = ring_width()
        outside = RING_MARGIN + ring + WELL_ENCLOSURE
        bottom = nfet_top + WELL_GAP + outside
        if self.capacitor:
            box = self.capacitor.array.cell.bbox()
            if self.capacitor.align == "top":
                self.capacitor_dy = nfet_top - box.top
            else:
                self.capacitor_dy = -box.bottom
            bottom = max(bottom, self.capacitor_dy + box.top + WELL_SPACE + outside)
        return bottom

    # rings: an n-well ring round the pfet rows, a substrate ring round everything
    def _rings(self):
        content = {region: kdb.Box() for region in REGIONS}
        for (region, index), placed in self.placed.items():
            for _, unit, dx in placed:
                content[region] += unit.cell.bbox().moved(
                    kdb.Vector(dx, self.row_y[(region, index)] + self.unit_y[(region, index, dx)]))
        for key, channel in self.channels.items():
            for track in channel.tracks.values():
                content[key[0]] += kdb.Box(content[key[0]].left, track.y - TRACK // 2 - TRACK_GAP,
                                           content[key[0]].right, track.y + TRACK // 2 + TRACK_GAP)
        self.well_inner = self._snap(content["pfet"].enlarged(RING_MARGIN, RING_MARGIN))
        self.well_ring = guard_ring(self.layout, "nwell", self.well_inner, labels=False)

        whole = content["nfet"] + self.well_ring.cell.bbox()
        if self.capacitor:
            self.capacitor_box = self._capacitor_trans() * self.capacitor.array.cell.bbox()
            whole += self.capacitor_box
            clear = self.capacitor_box.enlarged(CAPACITOR_GAP, CAPACITOR_GAP)
            for index in range(len(self.rows["nfet"])):
                if index in self._beside():
                    continue
                for _, unit, dx in self.placed[("nfet", index)]:
                    box = unit.cell.bbox().moved(
                        kdb.Vector(dx, self.row_y[("nfet", index)] + self.unit_y[("nfet", index, dx)]))
                    if box.overlaps(clear):
                        raise ValueError(f"nfet row {index} runs into the capacitor; "
                                         f"seat it beside the capacitor")
        for x in self.trunks.values():
            whole += kdb.Box(x - TRUNK // 2, whole.bottom, x + TRUNK // 2, whole.top)
        self.outer_inner = self._snap(whole.enlarged(RING_MARGIN, RING_MARGIN))
        self.outer_ring = guard_ring(self.layout, "substrate", self.outer_inner, labels=False)
        self.edges = self.outer_inner.enlarged(ring_width(), ring_width())

    def bands(self):
        """Horizontal bands of the drawn cell from the bottom up: (what, bottom, top) in dbu.
        The space between the rows' bands is the rings and their spacing."""
        cell = self.drawing.cell.bbox()
        bands, y = [], cell.bottom
        for name, bottom, top in self.spans:
            if bottom > y:
                bands.append(("rings and well spacing", y, bottom))
            bands.append((name, bottom, top))
            y = top
        if cell.top > y:
            bands.append(("rings and well spacing", y, cell.top))
        return bands

    def row_widths(self):
        """Width in dbu of each row's units, and of the capacitor beside the nfet rows."""
        widths = {}
        for (region, index), placed in self.placed.items():
            left = min(dx + unit.cell.bbox().left for _, unit, dx in placed)
            right = max(dx + unit.cell.bbox().right for _, unit, dx in placed)
            widths[f"{region} row {index}"] = (left, right)
        if self.capacitor:
            widths["capacitor"] = (self.capacitor_box.left, self.capacitor_box.right)
        return widths

    def box_areas(self):
        """Area in dbu2 of the units' boxes, dummies included, and of the capacitor array's box."""
        units = sum(unit.cell.bbox().area() for placed in self.placed.values() for _, unit, _ in placed)
        return {"units": units, "capacitor": self.capacitor_box.area() if self.capacitor else 0}

    def _snap(self, box):
        return kdb.Box(draw.snap_down(box.left), draw.snap_down(box.bottom),
                       draw.snap_up(box.right), draw.snap_up(box.top))

    def _draw(self):
        drawing = self.drawing
        for (region, index), placed in self.placed.items():
            for _, unit, dx in placed:
                drawing.place(unit.cell, dx, self.row_y[(region, index)] + self.unit_y[(region, index, dx)])
        drawing.place(self.well_ring.cell)
        drawing.place(self.outer_ring.cell)
        if self.capacitor:
            drawing.cell.insert(kdb.CellInstArray(self.capacitor.array.cell.cell_index(),
                                                  self._capacitor_trans()))

        # stubs from the pads to their tracks, with a via on the track
        for (region, index, side), port, net, x, pad, dx in self.stubs:
            track = self.channels[(region, index, side)].tracks[net]
            pad = pad.moved(kdb.Vector(0, self.row_y[(region, index)] + self.unit_y[(region, index, dx)]))
            if side == "above":
                bottom, top = pad.bottom, track.y + STUB_END
            else:
                bottom, top = track.y - STUB_END, pad.top
            drawing.box("met1", x - STUB // 2, bottom, x + STUB // 2, top)
            drawing.box("via", x - VIA // 2, track.y - VIA // 2, x + VIA // 2, track.y + VIA // 2)

        # tracks, cut at the cell's edges
        for channel in self.channels.values():
            for track in channel.tracks.values():
                low, high = track.span()
                low, high = max(low, self.edges.left), min(high, self.edges.right)
                drawing.box("met2", low, track.y - TRACK // 2, high, track.y + TRACK // 2)
                track.extent = kdb.Box(low, track.y - TRACK // 2, high, track.y + TRACK // 2)

        # trunks with a via2 on each of their tracks
        for net, x in self.trunks.items():
            ys = [t.y for c in self.channels.values() for t in c.tracks.values() if t.net == net]
            if self.capacitor and net == self.capacitor.gate:
                ys.append(self._capacitor_gate(x, ys))
            for y in ys:
                drawing.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
            end = VIA2 // 2 + 80
            drawing.box("met3", x - TRUNK // 2, min(ys) - end, x + TRUNK // 2, max(ys) + end)

        # rails onto the rings of their nets
        landings = {self.ring_nets["substrate"]: self.outer_inner,
                    self.ring_nets["nwell"]: self.well_inner}
        if self.capacitor:
            landings[self.capacitor.plate] = None
        for channel in self.channels.values():
            for net in channel.rails:
                track = channel.tracks[net]
                if net not in landings:
                    continue
                if landings[net] is None:
                    xs = [self._capacitor_ring_x(track.y)]
                else:
                    inner = landings[net]
                    if not inner.bottom < track.y < inner.top:
                        raise ValueError(f"rail {net} misses its ring")
                    half = ring_width() // 2
                    xs = [inner.left - half, inner.right + half]
                for x in xs:
                    x = draw.snap_down(x)
                    drawing.box("met1", x - STUB // 2, track.y - STUB_END, x + STUB // 2, track.y + STUB_END)
                    drawing.box("via", x - VIA // 2, track.y - VIA // 2, x + VIA // 2, track.y + VIA // 2)

        # pins at the edges, on the tracks
        for channel in self.channels.values():
            for net, track in channel.tracks.items():
                if net in channel.rails or track.edge == "left":
                    box = kdb.Box(self.edges.left, track.extent.bottom, self.edges.left + 500, track.extent.top)
                elif track.edge == "right":
                    box = kdb.Box(self.edges.right - 500, track.extent.bottom, self.edges.right, track.extent.top)
                else:
                    continue
                self.ports[net] = box
                drawing.pin("met2", net, box.left, box.bottom, box.right, box.top)

    def _capacitor_gate(self, x, ys):
        """Drop a via pair on the capacitor's gate spine, clear of every track; returns the via2's y."""
        trans = self._capacitor_trans()
        spine = [box for box in (trans * shape.bbox() for shape in self._met1_of(self.capacitor.array.cell))
                 if box.left <= x - VIA // 2 and box.right >= x + VIA // 2 and box.height() > 4 * TRACK_PITCH]
        if not spine:
            raise ValueError("the capacitor has no gate spine under its trunk")
        spine = spine[0]
        obstacles = [t.extent for c in self.channels.values() for t in c.tracks.values()
                     if t.net != self.capacitor.gate and t.extent.left <= x + 300 and t.extent.right >= x - 300]
        # take the free place nearest the gate net's tracks
        target = sum(ys) // len(ys) if ys else spine.center().y
        places = range(draw.snap_up(spine.bottom + STUB_END), spine.top - STUB_END - TRACK_PITCH, TRUNK_STEP)
        free = []
        for y in places:
            patch = kdb.Box(x - TRACK // 2, y - REACH, x + TRACK // 2, y + TRACK_PITCH + REACH)
            if not any(patch.enlarged(TRACK_SPACE, TRACK_SPACE).overlaps(o) for o in obstacles):
                free.append(y)
        if not free:
            raise ValueError("no room on the capacitor's gate spine for its via")
        y = min(free, key=lambda value: (abs(value + TRACK_PITCH // 2 - target), value))
        patch = kdb.Box(x - TRACK // 2, y - REACH, x + TRACK // 2, y + TRACK_PITCH + REACH)
        self.drawing.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.drawing.box("met2", patch.left, patch.bottom, patch.right, patch.top)
        return y + TRACK_PITCH

    def _capacitor_ring_x(self, y):
        """Centre of the capacitor ring's outer met1 side, which the plate rail must cross."""
        box = self.capacitor_box
        ring = self._capacitor_trans() * self.capacitor.array.ports["SD"]
        top = box.top - (ring.bottom - box.bottom)
        if not ring.top + TRACK_PITCH < y < top - ring.height() - TRACK_PITCH:
            raise ValueError(f"the capacitor's plate rail at {y * tech.DBU:g} um misses its ring")
        return ring.left + ring.height() // 2

    def _met1_of(self, cell):
        layer = self.layout.layer(*tech.layer("met1"))
        return list(cell.shapes(layer).each())
