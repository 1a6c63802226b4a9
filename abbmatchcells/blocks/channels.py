# Rows of MOS units routed in shared channels

from dataclasses import dataclass, field, replace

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
# A stub rising from the row below a channel and one falling from the row above
# that lie closer than this must reach tracks in that order.
STUB_CLEAR = STUB + um(tech.rule("m1.2"))
# A switching net's track beside a quiet one ends at least this far short of it
QUIET_CLEAR = 1000
DRAIN_STRIP = um(tech.rule("m1.4")) + um(tech.rule("ct.1")) // 2

# Clearance from the nfet rows to the n-well ring's well, and from the capacitor's
# well to the rows above it: n+ diffusion keeps 0.34 um from any n-well.
WELL_GAP = 600
CAPACITOR_GAP = 600
WELL_ENCLOSURE = um(tech.rule("difftap.10"))

# Magic grows the tap contacts by a little under 15 um in its latch-up checks, and a
# contact lies 0.12 um inside its tap, so every nfet diffusion is kept this far from
# the inner edge of a substrate tap. Past it a tap rung is drawn across the cell
# above the nfet rows, spaced from the n-well by difftap.11.
LATCHUP = um(tech.rule("LU.2") - 0.2) - um(tech.rule("licon.7"))
RUNG_GAP = um(tech.rule("difftap.11"))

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
class Row:
    """One row of units, all drawn gate up, or all gate down with flip."""

    parts: list
    flip: bool = False


def oriented(parts, flip):
    """A row of the parts, each turned to the row's orientation."""
    return Row([replace(part, flip=flip) for part in parts], flip)


@dataclass
class Capacitor:
    """A MOS-capacitor array in a band under the nfet rows, its gate on a trunk, its
    ring reached by a stub from the plate's rail in the channel above it."""

    array: object
    gate: str
    plate: str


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
    """The tracks between two rows of a region, or below its first row or above its
    last; slot 0 lies lowest."""

    def __init__(self, key):
        self.key = key
        self.tracks = {}
        self.rails = []
        self.edges = []
        self.stubs = []
        self.slots = 0

    def add(self, net, x, rising):
        self.tracks.setdefault(net, Track(net)).xs.append(x)
        self.stubs.append((net, x, rising))

    def order(self):
        """Pairs (low, high) of nets whose tracks must lie in that order: a stub of low
        rises from the row below where a stub of high falls from the row above."""
        rising = [(net, x) for net, x, up in self.stubs if up]
        falling = [(net, x) for net, x, up in self.stubs if not up]
        return {(low, high) for low, x in rising for high, other in falling
                if low != high and abs(x - other) < STUB_CLEAR}

    def pack(self, quiet=(), calm=()):
        """Fill the slots from the bottom, each with the nets whose lower neighbours
        are placed, by left edge. A rail takes a slot of its own and an edge pair
        shares one. A quiet net takes a slot alone, and the slots beside it hold only
        calm nets, or nets that end QUIET_CLEAR short of it."""
        groups = {net: (net,) for net in self.tracks}
        for pair in self.edges:
            left, right = (self.tracks[net] for net in pair)
            if left.span()[1] + TRACK_SPACE > right.span()[0]:
                raise ValueError(f"{left.net} and {right.net} can't share one track: "
                                 f"{left.net} reaches past the start of {right.net}")
            for net in pair:
                groups[net] = tuple(pair)
        items = sorted(set(groups.values()))
        below = {item: set() for item in items}
        for low, high in self.order():
            below[groups[high]].add(groups[low])

        def left_edge(item):
            return (min(self.tracks[net].span()[0] for net in item), item)

        def harmless(item, quiet_item):
            if set(item) <= set(calm):
                return True
            low, high = self.tracks[quiet_item[0]].span()
            return all(end + QUIET_CLEAR <= low or start >= high + QUIET_CLEAR
                       for start, end in (self.tracks[net].span() for net in item))

        slot, placed, top, hush = 0, {}, 0, None
        while len(placed) < len(items):
            ready = sorted((item for item in items if item not in placed and below[item] <= set(placed)),
                           key=left_edge)
            if not ready:
                stuck = sorted(net for item in items if item not in placed for net in item)
                raise ValueError(f"channel {self.key}: nets {', '.join(stuck)} each need a track "
                                 f"under another's; reorder the units of the rows beside it")
            waiting = [item for item in ready if item[0] in quiet]
            if waiting:
                if any(value == slot - 1 and not harmless(item, waiting[0]) for item, value in placed.items()):
                    slot += 1
                placed[waiting[0]] = slot
                top = slot
                slot += 1
                hush = waiting[0]
                continue
            if hush:
                ready = [item for item in ready if harmless(item, hush)]
                hush = None
            taken = []
            for item in ready:
                spans = [self.tracks[net].span() for net in item]
                if all(low > end + TRACK_SPACE or high + TRACK_SPACE < start
                       for low, high in spans for start, end in taken):
                    taken += spans
                    placed[item] = slot
                    top = slot
            slot += 1
        for item, value in placed.items():
            for net in item:
                self.tracks[net].slot = value
        self.slots = top + 1 if placed else 0


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _stub_x(box):
    """Centre of a stub on a port pad, on the grid."""
    return draw.snap_down((box.left + box.right) // 2)


class Floor:
    """Rows of units with their channels, rings, trunks and rails, drawn into one cell.

    rows maps each region to its Rows from the bottom up. Neighbouring rows share the
    channel between them, so rows that face each other with their pads, or with their
    gates, share the tracks of the nets they have in common. rails maps a net to the
    channel (region, row, "below" or "above") of its track across the cell, and edges
    lists (channel, left, right): two nets that reach the left and right edges on
    one track, or one net, with None for the other.
    """

    def __init__(self, layout, name, rows, rails, edges=(), capacitor=None, ring_nets=None, quiet=(),
                 calm=()):
        self.layout = layout
        self.drawing = draw.Drawing(layout, name)
        self.rows = rows
        self.rails = rails
        self.edge_tracks = list(edges)
        self.capacitor = capacitor
        self.quiet = tuple(quiet)
        self.calm = tuple(calm)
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
                if not isinstance(row, Row) or not row.parts:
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
        """The channel below or above a row; neighbouring rows share one."""
        key = (region, row + (side == "above"))
        if key not in self.channels:
            self.channels[key] = Channel(key)
        return self.channels[key]

    def build(self):
        self._place_x()
        self._collect()
        self._assign_trunks()
        for channel in self.channels.values():
            channel.pack(self.quiet, self.calm)
        self.rung = None
        self.rung_wanted = False
        self._place_y()
        self._rings()
        if self.latchup() > LATCHUP:
            self.rung_wanted = True
            self._place_y()
            self._rings()
            if self.latchup() > LATCHUP:
                raise ValueError(f"an nfet diffusion lies {self.latchup() * tech.DBU:.2f} um from the "
                                 f"substrate taps, beyond {LATCHUP * tech.DBU:g} um, even with a tap rung")
        self._draw()
        return self

    def latchup(self):
        """The largest distance in dbu from a point of nfet diffusion to the inner edge
        of the nearest substrate tap: the ring's sides and the rung.

        The distance to the nearest side is the lesser of the distances across and
        along the cell, so it is largest where each of them is, found apart.
        """
        ring = self.outer_inner
        bottom, top = ring.bottom, self.rung.bottom if self.rung else ring.top
        worst = 0
        for index in range(len(self.rows["nfet"])):
            for _, unit, dx in self.placed[("nfet", index)]:
                box = unit.cell.bbox(self._diff).moved(
                    kdb.Vector(dx, self.row_y[("nfet", index)] + self.unit_y[("nfet", index, dx)]))
                x = min(max((ring.left + ring.right) // 2, box.left), box.right)
                y = min(max((bottom + top) // 2, box.bottom), box.top)
                worst = max(worst, min(x - ring.left, ring.right - x, y - bottom, top - y))
        return worst

    # place each row's units left to right
    def _place_x(self):
        if self.capacitor:
            # mirror the array so that its gate spine lies on the right
            self.capacitor_dx = self.capacitor.array.cell.bbox().right
        self.placed = {}
        self.core = kdb.Box()
        for region in REGIONS:
            for index, row in enumerate(self.rows[region]):
                x = 0
                placed = []
                for part in row.parts:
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
                    rising = channel is above
                    channel.add(net, x, rising)
                    self.stubs.append((channel.key, (region, index), rising, net, x, pad, dx))

        # the plate of the capacitor band rises into the channel under the nfet rows
        if self.capacitor:
            channel = self.channel("nfet", 0, "below")
            if self.capacitor.plate not in [net for net, (region, row, side) in self.rails.items()
                                            if self.channel(region, row, side) is channel]:
                raise ValueError(f"the capacitor's plate {self.capacitor.plate} needs a rail in the "
                                 f"nfet channel above the capacitor band")
            self.plate_x = self._plate_x(channel)
            channel.add(self.capacitor.plate, self.plate_x, True)

        # rails and the edge pairs
        for net, key in self.rails.items():
            channel = self.channel(*key)
            channel.tracks.setdefault(net, Track(net))
            channel.rails.append(net)
        for key, left, right in self.edge_tracks:
            channel = self.channel(*key)
            for net, side in ((left, "left"), (right, "right")):
                if net:
                    channel.tracks.setdefault(net, Track(net)).edge = side
            if left and right:
                channel.edges.append((left, right))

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
        for net in sorted(places, key=lambda n: (n not in self.quiet, -len(places[n]), n)):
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

            # keep a switching net's trunk off a quiet net's where the width allows
            if net not in self.calm and net not in self.quiet:
                quiet = [self.trunks[name] for name in self.quiet if name in self.trunks]
                clear = [x for x in free if all(abs(x - other) >= TRUNK_PITCH + QUIET_CLEAR for other in quiet)]
                free = clear or free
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

    def _plate_side(self):
        """The array's upper ring side as placed; the SD port is its lower side, and the
        ring lies evenly in the array's box."""
        side = self._capacitor_trans() * self.capacitor.array.ports["SD"]
        box = self._capacitor_trans() * self.capacitor.array.cell.bbox()
        return kdb.Box(side.left, box.top - (side.top - box.bottom), side.right, box.top - (side.bottom - box.bottom))

    def _plate_x(self, channel):
        """Place of the plate stub on the array's ring side, as far from the stubs that
        fall from the row above as it can be."""
        side = self._capacitor_trans() * self.capacitor.array.ports["SD"]
        low, high = draw.snap_up(side.left + STUB), draw.snap_down(side.right - STUB)
        falling = [x for net, x, up in channel.stubs if not up and net != self.capacitor.plate]
        places = range(low, high + 1, TRUNK_STEP)
        return max(places, key=lambda x: (min([abs(x - other) for other in falling] or [high]), -x))

    def _capacitor_trans(self):
        return kdb.Trans(kdb.Trans.M90, self.capacitor_dx, getattr(self, "capacitor_dy", 0))

    def _capacitor_spine_x(self):
        return _stub_x(self._capacitor_trans() * self.capacitor.array.ports["GATE"])

    # stack rows and channels from the bottom up
    def _place_y(self):
        self._diff = self.layout.layer(*tech.layer("diff"))
        y = 0
        self.row_y = {}
        self.unit_y = {}
        self.region_y = {}
        self.spans = []
        # The plate's rail lies in the channel over the band, so that channel alone
        # keeps the first nfet row CAPACITOR_GAP or more above the band.
        if self.capacitor:
            box = self.capacitor.array.cell.bbox()
            self.capacitor_dy = -box.bottom
            self.spans.append(("capacitor band", 0, box.height()))
            y = box.height()
        for region in REGIONS:
            if region == "pfet":
                y = self._well_bottom(y)
            start = y
            rows = len(self.rows[region])
            for gap in range(rows + 1):
                channel = self.channels.get((region, gap))
                count = channel.slots if channel else 0
                first = y
                if count:
                    y += TRACK_GAP
                    for track in channel.tracks.values():
                        track.y = y + track.slot * TRACK_PITCH + TRACK // 2
                    y += (count - 1) * TRACK_PITCH + TRACK + TRACK_GAP
                else:
                    y += TRACK_GAP if gap in (0, rows) else 2 * TRACK_GAP
                self.spans.append((self._channel_name(region, gap, rows, count), first, y))
                if gap == rows:
                    break

                # line up every unit's diffusion bottom on the row
                placed = self.placed[(region, gap)]
                for _, unit, dx in placed:
                    self.unit_y[(region, gap, dx)] = -unit.cell.bbox(self._diff).bottom
                bottom = min(unit.cell.bbox().bottom + self.unit_y[(region, gap, dx)] for _, unit, dx in placed)
                top = max(unit.cell.bbox().top + self.unit_y[(region, gap, dx)] for _, unit, dx in placed)
                self.row_y[(region, gap)] = y - bottom
                self.spans.append((f"{region} row {gap} ({_count(len(placed), 'unit')})", y, y + top - bottom))
                y += top - bottom
            self.region_y[region] = (start, y)

    @staticmethod
    def _channel_name(region, gap, rows, count):
        tracks = _count(count, "track")
        if gap == 0:
            return f"{region} row 0, channel below ({tracks})"
        if gap == rows:
            return f"{region} row {rows - 1}, channel above ({tracks})"
        return f"{region} rows {gap - 1} and {gap}, shared channel ({tracks})"

    def row_box(self, region, index):
        """Box of a placed row's units, in dbu."""
        box = kdb.Box()
        for _, unit, dx in self.placed[(region, index)]:
            box += unit.cell.bbox().moved(kdb.Vector(dx, self.row_y[(region, index)]
                                                     + self.unit_y[(region, index, dx)]))
        return box

    def _well_bottom(self, nfet_top):
        """Bottom of the pfet rows' content, clear of the nfet rows."""
        ring = ring_width()
        outside = RING_MARGIN + ring + WELL_ENCLOSURE
        bottom = nfet_top + WELL_GAP + outside
        if self.rung_wanted:
            tap = draw.snap_up(nfet_top + RING_MARGIN)
            self.rung = kdb.Box(0, tap, 0, tap + ring)
            bottom = max(bottom, self.rung.top + RUNG_GAP + outside)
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
        for x in self.trunks.values():
            whole += kdb.Box(x - TRUNK // 2, whole.bottom, x + TRUNK // 2, whole.top)
        self.outer_inner = self._snap(whole.enlarged(RING_MARGIN, RING_MARGIN))
        self.outer_ring = guard_ring(self.layout, "substrate", self.outer_inner, labels=False)
        self.edges = self.outer_inner.enlarged(ring_width(), ring_width())

    def pitch(self):
        """Step in dbu between cells in a row that overlap by one substrate ring band."""
        return self.edges.width() - ring_width()

    def added_area(self):
        """Area in dbu2 that one more cell adds to such a row."""
        return self.pitch() * self.drawing.cell.bbox().height()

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
        """Width in dbu of each row's units, and of the capacitor's band."""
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
        if self.rung:
            self._draw_rung()
        if self.capacitor:
            drawing.cell.insert(kdb.CellInstArray(self.capacitor.array.cell.cell_index(),
                                                  self._capacitor_trans()))

        # stubs from the pads to their tracks, with a via on the track
        for key, (region, index), rising, net, x, pad, dx in self.stubs:
            track = self.channels[key].tracks[net]
            pad = pad.moved(kdb.Vector(0, self.row_y[(region, index)] + self.unit_y[(region, index, dx)]))
            if rising:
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
                    side = self._plate_side()
                    x = self.plate_x
                    drawing.box("met1", x - STUB // 2, side.bottom, x + STUB // 2, track.y + STUB_END)
                    drawing.box("via", x - VIA // 2, track.y - VIA // 2, x + VIA // 2, track.y + VIA // 2)
                    continue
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

    def _draw_rung(self):
        """A contacted substrate tap bar between the ring's sides, joined to them."""
        drawing = self.drawing
        cut = um(tech.rule("licon.1"))
        enclosure = um(tech.rule("licon.7"))
        metal = um(tech.rule("m1.4"))
        implant = um(tech.rule("nsd.5a"))
        left, right = self.outer_inner.left - ring_width(), self.outer_inner.right + ring_width()
        bottom, top = self.rung.bottom, self.rung.top
        drawing.box("tap", left, bottom, right, top)
        drawing.box("psdm", left, bottom - implant, right, top + implant)
        inner_left, inner_right = self.outer_inner.left + enclosure + cut, self.outer_inner.right - enclosure - cut
        for layer, size, space in (("licon", cut, um(tech.rule("licon.2"))),
                                   ("mcon", um(tech.rule("ct.1")), um(tech.rule("ct.2")))):
            drawing.cuts(layer, inner_left, bottom + enclosure, inner_right, bottom + enclosure + size,
                         size, space)
        drawing.box("li", left + enclosure, bottom + enclosure, right - enclosure, bottom + enclosure + cut)
        drawing.box("met1", left + enclosure - metal, bottom + enclosure - metal,
                    right - enclosure + metal, bottom + enclosure + cut + metal)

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

    def _met1_of(self, cell):
        layer = self.layout.layer(*tech.layer("met1"))
        return list(cell.shapes(layer).each())
