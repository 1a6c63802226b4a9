# Shared test helpers

import pathlib

import klayout.db as kdb
import pytest

from abbmatchcells import draw, tech

CASES = pathlib.Path(__file__).parent / "cases"


def spice_lines(text):
    """Subcircuit lines without comments or blank lines."""
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


@pytest.fixture
def case_lines():
    def read(name):
        return spice_lines((CASES / name).read_text())
    return read


class Flat:
    """A primitive written to GDS and read back, with its layers flattened."""

    def __init__(self, primitive, path):
        draw.write_gds(primitive.layout, primitive.cell, path)
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def index(self, name):
        return self.layout.find_layer(*tech.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return kdb.Region()
        return draw.region_of(self.top, index)

    def shapes(self, name):
        """Every shape of a layer in the hierarchy: (polygon in top coordinates, cell index)."""
        found = []
        iterator = self.top.begin_shapes_rec(self.index(name))
        while not iterator.at_end():
            polygon = iterator.shape().polygon.transformed(iterator.trans())
            found.append((polygon, iterator.cell_index()))
            iterator.next()
        return found

    def label(self, text):
        index = self.index("met1_label")
        for shape in self.top.shapes(index).each():
            if shape.is_text() and shape.text.string == text:
                point = shape.text.trans.disp
                return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        raise AssertionError(f"no met1 label {text}")
