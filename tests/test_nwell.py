# n-well width of every primitive, measured on the drawn layout

import klayout.db as kdb
import pytest

from abbmatchcells import draw, library, tech
from abbmatchcells.primitives.guard_ring import guard_ring
from abbmatchcells.primitives.mirror_row import mirror_row
from abbmatchcells.primitives.mos import mos_unit
from abbmatchcells.primitives.moscap import moscap_array
from abbmatchcells.primitives.pairs import common_centroid_pair, interdigitated_pair

from conftest import Flat

NWELL_1 = tech.to_dbu(tech.rule("nwell.1"))
ENCLOSURE = tech.to_dbu(tech.rule("difftap.8"))

# the untapped unit's well is w + 2 difftap.8 high, so it first meets nwell.1 here
THRESHOLD_W = tech.rule("nwell.1") - 2 * tech.rule("difftap.8")


def wells(flat):
    """Merged n-well shapes of a cell read back, its children's included; none is an error."""
    region = flat.region("nwell").merged()
    if region.is_empty():
        raise ValueError(f"{flat.top.name} draws no n-well")
    return region


def narrow_parts(region):
    """Parts of the shapes narrower than nwell.1, as edge pairs."""
    return list(region.width_check(NWELL_1).each())


def narrowest_side(region):
    """Shortest side of the box-shaped wells, in um; a well that is not a box is an error."""
    sides = []
    for polygon in region.each():
        if not polygon.is_box():
            raise ValueError(f"n-well {polygon} is not a box")
        box = polygon.bbox()
        sides.append(min(box.width(), box.height()) * tech.DBU)
    return min(sides)


# the measurement itself: a box just under the rule fails, one at the rule passes
@pytest.mark.parametrize("height, narrow", [(NWELL_1 - 5, True), (NWELL_1, False),
                                            (780, True)])
def test_measure_box(height, narrow):
    region = kdb.Region(kdb.Box(0, 0, 2000, height))
    print(f"box 2.0 by {height * tech.DBU:g} um")
    assert bool(narrow_parts(region)) is narrow
    assert narrowest_side(region) == pytest.approx(height * tech.DBU)


def test_measure_needs_a_well(tmp_path):
    nfet = mos_unit(draw.new_layout(), "nfet_01v8", 1, 0.5, 1)
    with pytest.raises(ValueError, match="no n-well"):
        wells(Flat(nfet, tmp_path / "nfet.gds"))


def test_measure_needs_a_box():
    region = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(2000, 0), kdb.Point(2000, 2000),
                                     kdb.Point(1000, 2000), kdb.Point(1000, 1000),
                                     kdb.Point(0, 1000)]))
    with pytest.raises(ValueError, match="not a box"):
        narrowest_side(region)


UNIT_SIZES = [
    # w, l, fingers
    (0.42, 0.15, 1),
    (0.42, 0.5, 1),
    (0.42, 2, 3),
    (0.43, 0.5, 1),
    (0.475, 0.5, 1),
    (THRESHOLD_W, 0.5, 1),
    (THRESHOLD_W + tech.GRID, 0.5, 1),
    (1, 1, 2),
    (2, 4, 4),
    (5, 0.15, 8),
]


@pytest.mark.parametrize("tap", [True, False], ids=["tap", "no_tap"])
@pytest.mark.parametrize("gate", ["top", "bottom"])
@pytest.mark.parametrize("w, l, fingers", UNIT_SIZES)
def test_unit_well(w, l, fingers, gate, tap, tmp_path):
    unit = mos_unit(draw.new_layout(), "pfet_01v8", round(w, 3), l, fingers, gate, tap)
    flat = Flat(unit, tmp_path / "unit.gds")
    region = wells(flat)
    side = narrowest_side(region)
    print(f"pfet w {w:g} l {l:g} f{fingers} gate {gate} tap {tap}: "
          f"{region.count()} n-well, narrowest side {side:.3f} um")
    assert region.count() == 1
    assert not narrow_parts(region)

    # the well still encloses the diffusion and tap by difftap.8, evenly where grown
    well = region.bbox()
    active = (flat.region("diff") + flat.region("tap")).bbox()
    margins = [active.left - well.left, well.right - active.right,
               active.bottom - well.bottom, well.top - active.top]
    assert min(margins) >= ENCLOSURE
    assert margins[2] == margins[3]


def test_narrow_unit_well_is_grown(tmp_path):
    # w 0.42 without a tap: 0.78 um of difftap.8 enclosure, grown to 0.84 um
    unit = mos_unit(draw.new_layout(), "pfet_01v8", 0.42, 0.5, 1, tap=False)
    box = wells(Flat(unit, tmp_path / "unit.gds")).bbox()
    print(f"well {box.width() * tech.DBU:.3f} by {box.height() * tech.DBU:.3f} um")
    assert box.height() == NWELL_1


def test_off_grid_growth_snaps_up(tmp_path):
    # w 0.425 leaves 0.055 um to grow, 0.0275 a side, which snaps up to 0.030
    unit = mos_unit(draw.new_layout(), "pfet_01v8", 0.425, 0.5, 1, tap=False)
    box = wells(Flat(unit, tmp_path / "unit.gds")).bbox()
    print(f"well height {box.height() * tech.DBU:.3f} um")
    assert box.height() == 845
    assert box.bottom % 5 == 0 and box.top % 5 == 0


def test_wide_unit_well_is_not_grown(tmp_path):
    unit = mos_unit(draw.new_layout(), "pfet_01v8", 1, 0.5, 1, tap=False)
    flat = Flat(unit, tmp_path / "unit.gds")
    well = wells(flat).bbox()
    diff = flat.region("diff").bbox()
    assert well == diff.enlarged(ENCLOSURE, ENCLOSURE)


def _rows(layout):
    return mirror_row(layout, "pfet_01v8", 0.84, 0.5, "1:1:4")


def _id_pair(layout):
    return interdigitated_pair(layout, "pfet_01v8", 0.42, 0.5, 2)


def _cc_pair(layout):
    return common_centroid_pair(layout, "pfet_01v8", 0.42, 0.5, 4, rows=2)


def _cc_pair_ringed(layout):
    return common_centroid_pair(layout, "pfet_01v8", 0.42, 0.5, 2, ring=True)


def _moscap(layout):
    return moscap_array(layout, 0.42, 0.5, 1, 1)


def _ring(layout):
    return guard_ring(layout, "nwell", kdb.Box(0, 0, NWELL_1, NWELL_1))


PRIMITIVES = {
    "mirror_row_w0p84": _rows,
    "interdigitated_pair_w0p42": _id_pair,
    "common_centroid_pair_w0p42": _cc_pair,
    "common_centroid_pair_w0p42_ring": _cc_pair_ringed,
    "moscap_w0p42_1x1": _moscap,
    "guard_ring_smallest": _ring,
}


@pytest.mark.parametrize("name", list(PRIMITIVES))
def test_primitive_wells(name, tmp_path):
    primitive = PRIMITIVES[name](draw.new_layout())
    region = wells(Flat(primitive, tmp_path / f"{name}.gds"))
    narrow = narrow_parts(region)
    print(f"{name}: {region.count()} n-well shapes, {len(narrow)} narrower than nwell.1")
    assert not narrow


@pytest.mark.parametrize("name", [name for name in library.CELLS if name.startswith("pfet")])
def test_library_wells(name, tmp_path):
    region = wells(Flat(library.build(name), tmp_path / f"{name}.gds"))
    print(f"{name}: {region.count()} n-well shapes")
    assert not narrow_parts(region)
