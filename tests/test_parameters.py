# Bad input to the MOS unit and the guard rings

import klayout.db as kdb
import pytest

from abbmatchcells import draw
from abbmatchcells.primitives.guard_ring import guard_ring
from abbmatchcells.primitives.mos import mos_unit


def unit(**changes):
    settings = {"device": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1}
    settings.update(changes)
    return mos_unit(draw.new_layout(), **settings)


# just past each limit, then just inside it
@pytest.mark.parametrize("parameter, bad, good", [
    ("w", 0.415, 0.42),
    ("w", 13.005, 13.0),
    ("l", 0.145, 0.15),
    ("l", 100.005, 100.0),
    ("fingers", 0, 1),
    ("fingers", 65, 64),
    ("w", 0.4225, 0.425),
    ("l", 0.152, 0.155),
])
def test_limit(parameter, bad, good):
    with pytest.raises(ValueError, match=parameter):
        unit(**{parameter: bad})
    assert unit(**{parameter: good}).cell.name


def test_range_in_message():
    with pytest.raises(ValueError, match=r"0\.42 to 13"):
        unit(w=0.41)
    with pytest.raises(ValueError, match=r"0\.15 to 100"):
        unit(l=0.1)
    with pytest.raises(ValueError, match=r"1 to 64"):
        unit(fingers=0)


def test_grid_in_message():
    with pytest.raises(ValueError, match="grid"):
        unit(w=0.4225)


def test_unknown_device():
    with pytest.raises(ValueError, match=r"device.*nokit.*nfet_01v8, pfet_01v8"):
        unit(device="nokit")


@pytest.mark.parametrize("parameter, value", [
    ("fingers", 2.0), ("fingers", True), ("w", "1"), ("l", None), ("gate", "left"),
])
def test_wrong_type_or_choice(parameter, value):
    with pytest.raises(ValueError, match=parameter):
        unit(**{parameter: value})


def test_untapped_width():
    with pytest.raises(ValueError, match=r"w.*0\.42 to 100"):
        unit(w=100.005, tap=False)
    assert unit(w=100.0, tap=False).cell.name
    with pytest.raises(ValueError, match="tap"):
        unit(tap="yes")


def test_pfet_accepts_the_same_limits():
    assert unit(device="pfet_01v8", w=0.42, l=0.15).cell.name
    with pytest.raises(ValueError, match="w"):
        unit(device="pfet_01v8", w=0.415)


def test_ring_kind():
    with pytest.raises(ValueError, match=r"kind.*nokit"):
        guard_ring(draw.new_layout(), "nokit", kdb.Box(0, 0, 2000, 2000))


def test_ring_box_size():
    with pytest.raises(ValueError, match=r"inner box.*0\.84"):
        guard_ring(draw.new_layout(), "substrate", kdb.Box(0, 0, 835, 2000))
    assert guard_ring(draw.new_layout(), "substrate", kdb.Box(0, 0, 840, 840)).cell.name


def test_ring_box_grid():
    with pytest.raises(ValueError, match="grid"):
        guard_ring(draw.new_layout(), "nwell", kdb.Box(0, 0, 2002, 2000))


def test_ring_empty_box():
    with pytest.raises(ValueError, match="inner"):
        guard_ring(draw.new_layout(), "nwell", kdb.Box())
