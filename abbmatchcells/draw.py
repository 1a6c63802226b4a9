# Drawing helpers on the 5 nm grid

import klayout.db as kdb

from . import tech

GRID_DBU = tech.to_dbu(tech.GRID)


def um(value):
    """Convert um to database units, which must fall on the 5 nm grid."""
    dbu = tech.to_dbu(value)
    if dbu % GRID_DBU:
        raise ValueError(f"{value} um is off the {tech.GRID} um grid")
    return dbu


def snap_down(dbu):
    return (dbu // GRID_DBU) * GRID_DBU


def snap_up(dbu):
    return -((-dbu) // GRID_DBU) * GRID_DBU


def length_for_area(area_um2, width_dbu):
    """Shortest length on the grid that gives a shape of this width more than the area."""
    area_dbu = area_um2 / tech.DBU ** 2
    return snap_up(int(area_dbu // width_dbu) + 1)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region_of(cell, layer):
    """Every shape of a layer under a cell, in its coordinates, copied into a flat region.

    A region made straight from a recursive shape iterator keeps reading the layout
    and reads freed memory once the layout is gone, so the shapes are copied here.
    """
    region = kdb.Region()
    region.insert(cell.begin_shapes_rec(layer))
    return region


class Drawing:
    """One cell and the layer indices that the generators use, in database units."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def index(self, name):
        if name not in self._layers:
            number, datatype = tech.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, name, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        for value in (left, bottom, right, top):
            if value % GRID_DBU:
                raise ValueError(f"{name} edge {value} dbu is off the grid")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def polygon(self, name, polygon):
        """Insert one polygon as one shape; every point must lie on the grid."""
        for point in polygon.each_point_hull():
            if point.x % GRID_DBU or point.y % GRID_DBU:
                raise ValueError(f"{name} point {point.x},{point.y} dbu is off the grid")
        self.cell.shapes(self.index(name)).insert(polygon)
        return polygon

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """Fill a box with square cuts, centred on the grid; at least one cut."""
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        pitch = size + space
        columns = max(1, (right - left + space) // pitch)
        rows = max(1, (top - bottom + space) // pitch)
        start_x = left + snap_down((right - left - (columns * pitch - space)) // 2)
        start_y = bottom + snap_down((top - bottom - (rows * pitch - space)) // 2)
        placed = []
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                placed.append(self.box(name, x, y, x + size, y + size))
        return placed

    def pin(self, metal, text, x0, y0, x1, y1):
        """Label a port on a metal with its text and a pin shape."""
        self.box(metal + "_pin", x0, y0, x1, y1)
        number, datatype = tech.layer(metal + "_label")
        label_layer = self.layout.layer(number, datatype)
        centre = kdb.Trans(kdb.Vector((x0 + x1) // 2 // GRID_DBU * GRID_DBU,
                                      (y0 + y1) // 2 // GRID_DBU * GRID_DBU))
        self.cell.shapes(label_layer).insert(kdb.Text(text, centre))

    def place(self, child, dx=0, dy=0, mirror_x=False):
        """Place a child cell; mirror_x flips it about the x axis first."""
        trans = kdb.Trans(kdb.Trans.M0 if mirror_x else kdb.Trans.R0, dx, dy)
        self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))

    def bbox(self, *names):
        """Bounding box of the named layers, or of the whole cell."""
        if not names:
            return self.cell.bbox()
        total = kdb.Box()
        for name in names:
            total += self.cell.bbox(self.index(name))
        return total


def write_gds(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
