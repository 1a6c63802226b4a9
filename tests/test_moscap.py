# MOS-capacitor array

import klayout.db as kdb
import pytest

from abbmatchcells import draw, tech
from abbmatchcells.draw import um
from abbmatchcells.primitives import moscap
from abbmatchcells.primitives.moscap import Floorplan, farthest, moscap_array, subcircuit_of

from conftest import Flat, spice_lines


def array(**changes):
    settings = {"w": 0.42, "l": 0.15, "rows": 1, "columns": 1}
    settings.update(changes)
    return moscap_array(draw.new_layout(), **settings)


class ArrayFlat(Flat):
    """A capacitor array read back, with its gate contacts and units."""

    def gate_contacts(self):
        """The mcon of each unit's gate: on the li that holds the licons on poly."""
        poly_licons = self.region("licon").interacting(self.region("poly"))
        gate_li = self.region("li").merged().interacting(poly_licons)
        return self.region("mcon").interacting(gate_li)

    def units(self):
        return [instance for instance in self.top.each_inst()
                if instance.cell.name.startswith("pfet_01v8_")]


ARRAYS = [
    ("four_by_two", {"w": 2, "l": 4, "rows": 4, "columns": 2}),
    ("one", {"w": 0.42, "l": 0.15, "rows": 1, "columns": 1}),
    ("three_by_three", {"w": 1, "l": 0.5, "rows": 3, "columns": 3}),
    ("two_by_five", {"w": 5, "l": 2, "rows": 2, "columns": 5}),
]

ONE_SHAPE_CASES = [
    pytest.param(*case, marks=pytest.mark.xfail(
        strict=False, reason="a lone unit's gate pad touches its gate contact too"))
    if case[0] == "one" else case
    for case in ARRAYS
]


def drawn(name, settings):
    return array(**settings), settings["rows"] * settings["columns"]


# just past each limit, then just inside it
@pytest.mark.parametrize("parameter, bad, good", [
    ("w", 0.415, 0.42),
    ("w", 25.005, 25.0),
    ("l", 0.145, 0.15),
    ("l", 100.005, 100.0),
    ("rows", 0, 1),
    ("rows", 33, 32),
    ("columns", 0, 1),
    ("columns", 33, 32),
    ("w", 0.4225, 0.425),
    ("l", 0.152, 0.155),
])
def test_limit(parameter, bad, good):
    print(f"{parameter}: {bad} must fail, {good} must pass")
    with pytest.raises(ValueError, match=parameter):
        array(**{parameter: bad})
    assert array(**{parameter: good}).cell.name


def test_range_in_message():
    with pytest.raises(ValueError, match=r"w .*0\.42 to 25"):
        array(w=0.41)
    with pytest.raises(ValueError, match=r"l .*0\.15 to 100"):
        array(l=0.1)
    with pytest.raises(ValueError, match=r"rows .*1 to 32"):
        array(rows=0)
    with pytest.raises(ValueError, match=r"columns .*1 to 32"):
        array(columns=33)


@pytest.mark.parametrize("parameter, value", [
    ("rows", 2.0), ("rows", True), ("rows", None), ("columns", "2"), ("columns", False),
    ("w", "1"), ("w", True), ("l", None), ("labels", "yes"), ("labels", 1),
])
def test_wrong_type(parameter, value):
    with pytest.raises(ValueError, match=parameter):
        array(**{parameter: value})


def test_bad_name():
    with pytest.raises(ValueError, match="SPICE identifier"):
        array(name="1cap")


def test_default_name():
    assert array(w=1, l=0.5, rows=2, columns=1).name == "pfet_cap_w1_l0p5_2x1"


# latch-up reach just inside and just past, along rows and along columns
@pytest.mark.parametrize("rows, columns, fits", [
    (8, 6, True), (9, 6, False), (9, 5, True), (32, 5, True), (32, 6, False),
])
def test_latchup_limit(rows, columns, fits):
    print(f"w 2 l 4, {rows} by {columns}: {'fits' if fits else 'must fail'}")
    if fits:
        moscap.check(2, 4, rows, columns)
    else:
        with pytest.raises(ValueError, match="LU.3"):
            moscap.check(2, 4, rows, columns)


def test_latchup_message():
    with pytest.raises(ValueError, match=r"rows 1 to 8 at columns = 6, or columns 1 to 5 at rows = 9"):
        moscap.check(2, 4, 9, 6)

    # a second row of the widest, longest units is too far whatever the columns
    with pytest.raises(ValueError, match=r"allowed rows 1 to 1 at columns = 1$"):
        moscap.check(25, 100, 2, 1)


def test_single_row_of_widest_units_fits():
    moscap.check(25, 100, 1, 32)
    moscap.check(25, 0.15, 32, 1)


@pytest.mark.parametrize("box, distance", [
    (kdb.Box(10, 25, 20, 35), 20),     # near the left side
    (kdb.Box(80, 25, 90, 35), 20),     # near the right side
    (kdb.Box(40, 2, 60, 8), 8),        # near the bottom
    (kdb.Box(40, 52, 60, 58), 8),      # near the top
    (kdb.Box(45, 25, 55, 35), 30),     # over the centre
    (kdb.Box(0, 0, 100, 60), 30),      # the whole frame
])
def test_farthest(box, distance):
    assert farthest(box, kdb.Box(0, 0, 100, 60)) == distance


def test_worst_unit_in_any_order():
    layout = draw.new_layout()
    unit = moscap.mos_unit(layout, "pfet_01v8", 2, 4, 1, tap=False, labels=False)
    plan = Floorplan(moscap.Outline(unit), 3, 7)
    worst = plan.tap_distance()
    middle = plan.origins[1 * 7 + 3]
    contacts = plan.inner.enlarged(um(tech.rule("licon.7")), um(tech.rule("licon.7")))
    assert worst == pytest.approx(farthest(plan.outline.diff.moved(middle), contacts) * tech.DBU)
    plan.origins.reverse()
    assert plan.tap_distance() == worst
    plan.origins = [middle]
    assert plan.tap_distance() == worst
    plan.origins = [kdb.Vector(0, 0)]
    assert plan.tap_distance() < worst


def test_hand_written_subcircuit(case_lines):
    expected = case_lines("pfet_cap_w1_l0p5_2x1.spice")
    assert spice_lines(subcircuit_of("pfet_cap_w1_l0p5_2x1", 1, 0.5, 2, 1).text()) == expected
    assert spice_lines(array(w=1, l=0.5, rows=2, columns=1).subcircuit.text()) == expected


def test_one_line_a_unit():
    text = array(w=2, l=4, rows=3, columns=2).subcircuit.text()
    assert " m=" not in text.lower()
    assert text.count("\nXM") == 6
    assert ".subckt pfet_cap_w2_l4_3x2 GATE SD\n" in text


@pytest.mark.parametrize("name, settings", ONE_SHAPE_CASES)
def test_one_shape_touches_every_gate(name, settings, tmp_path):
    primitive, count = drawn(name, settings)
    flat = ArrayFlat(primitive, tmp_path / "array.gds")
    contacts = flat.gate_contacts()
    print(f"{name}: {contacts.count()} gate contacts for {count} units")
    assert contacts.count() == count
    reaching = [cell for polygon, cell in flat.shapes("met1")
                if contacts.interacting(kdb.Region(polygon)).count() == count]
    assert reaching == [flat.top.cell_index()]


@pytest.mark.parametrize("name, settings", ARRAYS)
def test_gates_float_without_the_strap(name, settings, tmp_path):
    primitive, count = drawn(name, settings)
    flat = ArrayFlat(primitive, tmp_path / "array.gds")
    contacts = flat.gate_contacts()
    assert contacts.count() == count

    # the strap is the one shape of the top cell that touches every gate contact
    reaching = [polygon for polygon, cell in flat.shapes("met1")
                if cell == flat.top.cell_index()
                and contacts.interacting(kdb.Region(polygon)).count() == count]
    print(f"{name}: {len(reaching)} strap in the top cell")
    assert len(reaching) == 1
    strap = reaching[0]

    # GATE reaches every gate on met1 with the strap, and none without it
    metal = kdb.Region([polygon for polygon, _ in flat.shapes("met1")]).merged()
    gate_net = metal.interacting(flat.label("GATE"))
    assert contacts.interacting(gate_net).count() == count
    assert contacts.interacting(metal.interacting(flat.label("SD"))).is_empty()
    opened = kdb.Region([polygon for polygon, _ in flat.shapes("met1") if polygon != strap]).merged()
    assert contacts.interacting(opened.interacting(flat.label("GATE"))).is_empty()
    assert not opened.interacting(flat.label("GATE")).is_empty()


@pytest.mark.parametrize("name, settings", ARRAYS)
def test_well_holds_units_and_ring(name, settings, tmp_path):
    primitive, count = drawn(name, settings)
    flat = ArrayFlat(primitive, tmp_path / "array.gds")
    well = flat.region("nwell").merged()
    units = flat.units()
    print(f"{name}: {well.count()} n-well, {len(units)} units")
    assert well.count() == 1
    assert len(units) == count
    for unit in units:
        assert (kdb.Region(unit.bbox()) - well).is_empty()

    # diffusion and the ring's tap, each with its enclosure
    diff = flat.region("diff")
    tap = flat.region("tap")
    assert diff.merged().count() == count
    assert tap.merged().count() == 1
    assert (diff.sized(um(tech.rule("difftap.8"))) - well).is_empty()
    assert (tap.sized(um(tech.rule("difftap.10"))) - well).is_empty()


@pytest.mark.parametrize("name, settings", ARRAYS)
def test_no_other_p_junction(name, settings, tmp_path):
    primitive, _ = drawn(name, settings)
    flat = ArrayFlat(primitive, tmp_path / "array.gds")
    tap = flat.region("tap")
    assert (tap - flat.region("nsdm")).is_empty()
    assert (tap & flat.region("psdm")).is_empty()
    assert (flat.region("diff") - flat.region("psdm")).is_empty()


def test_no_labels(tmp_path):
    flat = ArrayFlat(array(labels=False), tmp_path / "array.gds")
    index = flat.index("met1_label")
    assert index is None or flat.top.shapes(index).is_empty()


def test_polygon_off_grid():
    drawing = draw.Drawing(draw.new_layout(), "cell")
    with pytest.raises(ValueError, match="grid"):
        drawing.polygon("met1", kdb.Polygon(kdb.Box(0, 0, 502, 500)))
    assert drawing.polygon("met1", kdb.Polygon(kdb.Box(0, 0, 500, 500))).area() == 250000
