# Channel router and floor rings

import klayout.db as kdb
import pytest

from abbmatchcells import draw, tech
from abbmatchcells.blocks import channels, delay_stage, vco
from abbmatchcells.checks import layout_check
from abbmatchcells.primitives.guard_ring import ring_width

CALM = ("VSS",)


@pytest.fixture(scope="module")
def sizes():
    return vco.load()


def packed(stubs, quiet=(), calm=CALM, edges=()):
    """Slots of a channel with stubs (net, x, rising)."""
    channel = channels.Channel(("nfet", 1))
    for net, x, rising in stubs:
        channel.add(net, x, rising)
    channel.edges = list(edges)
    channel.pack(quiet, calm)
    return {net: track.slot for net, track in channel.tracks.items()}


# Stub order in a shared channel
@pytest.mark.parametrize("distance, low", [(channels.STUB_CLEAR - 5, "B"), (channels.STUB_CLEAR, "A")])
def test_rising_stub_beside_a_falling_one_takes_the_lower_track(distance, low):
    # A falls from the row above at 1000, B rises from the row below to its right; by
    # left edge alone A would take slot 0
    slots = packed([("A", 1000, False), ("B", 1000 + distance, True)])
    print(f"stubs {distance} dbu apart: slots {slots}")
    assert min(slots, key=slots.get) == low
    assert slots["A"] != slots["B"]


@pytest.mark.parametrize("rising, falling", [("A", "B"), ("B", "A")])
def test_the_order_follows_which_row_rises(rising, falling):
    slots = packed([(rising, 1000, True), (falling, 1100, False)])
    print(f"{rising} rises, {falling} falls: slots {slots}")
    assert slots[rising] < slots[falling]


def test_stubs_that_need_each_other_below_are_refused():
    with pytest.raises(ValueError, match="each need a track under another's"):
        packed([("A", 1000, True), ("B", 1100, False), ("B", 5000, True), ("A", 5100, False)])


def test_far_apart_nets_share_a_slot():
    slots = packed([("A", 1000, True), ("B", 3000, False)])
    print(f"slots {slots}")
    assert slots == {"A": 0, "B": 0}


# Quiet net
def test_switching_net_beside_a_quiet_one_is_moved_off():
    slots = packed([("N1", 1000, True), ("N1", 5000, True), ("X", 3000, True), ("X", 8000, True)], quiet=("N1",))
    print(f"slots {slots}")
    assert abs(slots["X"] - slots["N1"]) >= 2


def test_calm_net_may_lie_beside_a_quiet_one():
    slots = packed([("N1", 1000, True), ("N1", 5000, True), ("VSS", 3000, True), ("VSS", 8000, True)],
                   quiet=("N1",))
    print(f"slots {slots}")
    assert abs(slots["VSS"] - slots["N1"]) == 1


@pytest.mark.parametrize("short, beside", [(0, True), (5, False)])
def test_switching_net_that_ends_short_of_a_quiet_one(short, beside):
    # N1 spans 5000 - REACH to 9000 + REACH; X ends QUIET_CLEAR before it, or 5 dbu nearer
    start = 5000 - channels.REACH
    x = start - channels.QUIET_CLEAR - channels.REACH + short
    slots = packed([("N1", 5000, True), ("N1", 9000, True), ("X", x - 2000, True), ("X", x, True)],
                   quiet=("N1",))
    print(f"X ends {start - x - channels.REACH} dbu short of N1: slots {slots}")
    assert (abs(slots["X"] - slots["N1"]) == 1) == beside


def test_edge_pair_that_overlaps_is_refused():
    channel = channels.Channel(("pfet", 1))
    channel.add("IN", 3000, True)
    channel.add("OUT", 2000, True)
    channel.tracks["IN"].left = -10 ** 9
    channel.tracks["OUT"].right = 10 ** 9
    channel.edges = [("IN", "OUT")]
    with pytest.raises(ValueError, match="can't share one track"):
        channel.pack()


def test_plate_rail_away_from_the_band_is_refused(sizes, monkeypatch):
    rails = dict(delay_stage.STAGE_RAILS, VCON=("nfet", 1, "above"))
    monkeypatch.setattr(delay_stage, "STAGE_RAILS", rails)
    print(f"VCON's rail moved to {rails['VCON']}")
    with pytest.raises(ValueError, match="needs a rail in the nfet channel above the capacitor band"):
        delay_stage.stage_floor(sizes)


# Latch-up distance and the tap rung
def region(layout, cell, *names):
    found = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(names[0]))))
    for name in names[1:]:
        found &= kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    return found


def uncovered(floor, reach):
    """The nfet diffusion of a drawn floor that lies beyond reach (dbu) of the inner edges
    of every substrate tap, grown from the drawn shapes."""
    layout, cell = floor.layout, floor.drawing.cell
    ndiff = region(layout, cell, "diff", "nsdm")
    taps = region(layout, cell, "tap", "psdm")
    return ndiff - taps.sized(reach)


def test_latchup_distance_against_the_drawn_taps(sizes):
    floor = delay_stage.stage_floor(sizes)
    reach = floor.latchup()
    print(f"delay_stage: farthest nfet diffusion {reach} dbu from a substrate tap")
    assert not floor.rung
    assert uncovered(floor, reach + 5).is_empty()
    assert not uncovered(floor, reach - 5).is_empty()


@pytest.mark.parametrize("below, rung", [(0, False), (1, True)])
def test_rung_drawn_just_past_the_latchup_limit(sizes, monkeypatch, below, rung):
    reach = delay_stage.stage_floor(sizes).latchup()
    monkeypatch.setattr(channels, "LATCHUP", reach - below)
    floor = delay_stage.stage_floor(sizes)
    print(f"limit {reach - below} dbu against {reach}: rung {floor.rung}")
    assert bool(floor.rung) == rung
    if rung:
        assert floor.latchup() < reach
        assert uncovered(floor, floor.latchup() + 5).is_empty()


def test_rung_keeps_the_cell_closed(sizes, monkeypatch, tmp_path):
    monkeypatch.setattr(channels, "LATCHUP", delay_stage.stage_floor(sizes).latchup() - 1)
    primitive = delay_stage.stage_layout(sizes)
    path = tmp_path / "delay_stage.gds"
    draw.write_gds(primitive.layout, primitive.cell, path)
    result = layout_check.check_cell(path, "delay_stage", groups=False)
    print("\n".join(result.lines))
    assert result.passed, "\n".join(result.reasons)


def test_too_far_even_with_a_rung_is_refused(sizes, monkeypatch):
    monkeypatch.setattr(channels, "LATCHUP", 1000)
    with pytest.raises(ValueError, match="even with a tap rung"):
        delay_stage.stage_floor(sizes)


# Rows of cells that overlap by one ring band
def test_pitch_from_the_drawn_ring(sizes):
    floor = delay_stage.stage_floor(sizes)
    taps = region(floor.layout, floor.drawing.cell, "tap", "psdm").bbox()
    print(f"substrate taps {taps}, pitch {floor.pitch()} dbu")
    assert floor.pitch() == taps.width() - ring_width()
    assert floor.added_area() == floor.pitch() * floor.drawing.cell.bbox().height()


def test_stages_at_the_pitch_share_one_band_and_their_tracks(sizes):
    primitive = delay_stage.stage_layout(sizes)
    floor_pitch = delay_stage.stage_floor(sizes).pitch()
    layout = primitive.layout
    top = layout.create_cell("row")
    top.insert(kdb.CellInstArray(primitive.cell.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(primitive.cell.cell_index(), kdb.Trans(floor_pitch, 0)))

    # the taps of the two stages overlap in exactly one band
    tap = layout.layer(*tech.layer("tap"))
    first = kdb.Region(primitive.cell.begin_shapes_rec(tap))
    second = first.moved(floor_pitch, 0)
    shared = (first & second).bbox()
    print(f"shared tap {shared}")
    assert shared.width() == ring_width()
    assert shared.height() == first.bbox().height()

    # OUT of the first meets IN of the second, and every rail meets itself
    ports = primitive.ports
    reach = ports["OUT"].moved(0, 0) & ports["IN"].moved(floor_pitch, 0)
    print(f"OUT {ports['OUT']}, IN moved {ports['IN'].moved(floor_pitch, 0)}")
    assert not reach.empty() and reach.width() > 0
    metal = kdb.Region(primitive.cell.begin_shapes_rec(layout.layer(*tech.layer("met2"))))
    joined = metal & metal.moved(floor_pitch, 0)
    for net in ("VSS", "VCON", "VBN", "VDD", "VBP"):
        pin = ports[net]
        assert joined.interacting(kdb.Region(kdb.Box(pin.left, pin.bottom, pin.left + 10, pin.top).moved(
            floor_pitch, 0))).count() == 1, net


# Trunks beside the quiet net
def test_switching_trunks_keep_clear_of_n1(sizes):
    floor = delay_stage.stage_floor(sizes)
    quiet = floor.trunks["N1"]
    gaps = {net: abs(x - quiet) for net, x in floor.trunks.items()
            if net not in delay_stage.CALM and net not in delay_stage.QUIET}
    print(f"N1's trunk at {quiet} dbu, switching trunks off it by {gaps}")
    assert gaps and min(gaps.values()) >= channels.TRUNK_PITCH + channels.QUIET_CLEAR


def test_calm_trunks_may_sit_beside_n1(sizes, monkeypatch):
    # with every net counted calm, the trunks keep only the trunk pitch
    monkeypatch.setattr(delay_stage, "CALM", tuple(delay_stage.CALM) + ("S2", "T1", "N2", "OUT"))
    floor = delay_stage.stage_floor(sizes)
    quiet = floor.trunks["N1"]
    nearest = min(abs(x - quiet) for net, x in floor.trunks.items() if net != "N1")
    print(f"nearest trunk {nearest} dbu from N1's")
    assert channels.TRUNK_PITCH <= nearest < channels.TRUNK_PITCH + channels.QUIET_CLEAR
