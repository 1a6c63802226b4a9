# Regions read from a layout outlive it

import gc

import klayout.db as kdb

from abbmatchcells import draw, tech
from abbmatchcells.checks import layout_check
from abbmatchcells.primitives.mos import mos_unit

from conftest import Flat

# child boxes and where the two instances put them
CHILD_BOXES = [kdb.Box(0, 0, 1000, 840), kdb.Box(1500, 0, 2500, 840)]
PLACES = [kdb.Trans(0, 0), kdb.Trans(kdb.Trans.R90, 6000, 0)]
TOP_BOX = kdb.Box(-3000, -3000, -2000, -2000)


def write_known(path):
    """A top cell with a box of its own and two placed copies of a child; returns the flat boxes."""
    layout = draw.new_layout()
    top = layout.create_cell("known")
    child = layout.create_cell("known_child")
    layer = layout.layer(*tech.layer("nwell"))
    for box in CHILD_BOXES:
        child.shapes(layer).insert(box)
    for place in PLACES:
        top.insert(kdb.CellInstArray(child.cell_index(), place))
    top.shapes(layer).insert(TOP_BOX)
    layout.write(str(path))
    boxes = [place * box for place in PLACES for box in CHILD_BOXES] + [TOP_BOX]
    return sorted(points(kdb.Polygon(box)) for box in boxes)


def points(polygon):
    return tuple((point.x, point.y) for point in polygon.each_point_hull())


def polygons(region):
    return sorted(points(polygon) for polygon in region.each())


def churn(tmp_path):
    """Collect garbage, then draw and read other layouts into the freed memory."""
    gc.collect()
    kept = []
    for index in range(5):
        unit = mos_unit(draw.new_layout(), "pfet_01v8", 1 + 0.5 * index, 0.5, 2)
        kept.append(Flat(unit, tmp_path / f"churn{index}.gds"))
    return kept


def test_region_of_outlives_its_layout(tmp_path):
    expected = write_known(tmp_path / "known.gds")

    def read():
        layout = kdb.Layout()
        layout.read(str(tmp_path / "known.gds"))
        return draw.region_of(layout.top_cell(), layout.find_layer(*tech.layer("nwell")))

    regions = [read() for _ in range(10)]
    churn(tmp_path)
    found = [polygons(region) for region in regions]
    print(f"{sum(shapes == expected for shapes in found)} of {len(found)} regions hold their shapes")
    assert all(shapes == expected for shapes in found)


def test_ring_layers_outlive_their_layout(tmp_path):
    expected = write_known(tmp_path / "known.gds")

    def read():
        layout, cell = layout_check.read_top(tmp_path / "known.gds", "known")
        return layout_check.ring_layers(layout, cell)["nwell"]

    regions = [read() for _ in range(10)]
    churn(tmp_path)
    print(f"n-well shapes: {[region.count() for region in regions]}")
    assert all(polygons(region) == expected for region in regions)


def test_test_reader_outlives_its_layout(tmp_path):
    unit = mos_unit(draw.new_layout(), "pfet_01v8", 0.42, 0.5, 1, tap=False)
    flat = Flat(unit, tmp_path / "unit.gds")
    expected = polygons(flat.region("nwell"))
    del flat

    regions = [Flat(unit, tmp_path / f"unit{index}.gds").region("nwell") for index in range(10)]
    churn(tmp_path)
    print(f"well boxes: {[str(region.bbox()) for region in regions]}")
    assert expected
    assert all(polygons(region) == expected for region in regions)
