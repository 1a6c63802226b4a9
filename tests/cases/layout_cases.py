# Layout cases for the layout check

import pathlib
import random

import klayout.db as kdb

from abbmatchcells import draw, tech
from abbmatchcells.primitives.guard_ring import guard_ring
from abbmatchcells.primitives.mos import mos_unit

# Placement and routing in dbu
PITCH = 2500
ROW_PITCH = 6000
TRACK_PITCH = 600
TRACK_GAP = 400
TRACK_WIDTH = 290
COLUMN_PITCH = 1000
COLUMN_WIDTH = 300
VIA = 150
VIA2 = 200
RING_MARGIN = 1000
WELL_RING_MARGIN = 500

# Nets of each unit role, by port
PAIR = {
    "A": {"D": "DA", "G": "G", "S": "S"},
    "B": {"D": "DB", "G": "G", "S": "S"},
}

# The reference sorts last by name, so only the diode rule can pick it
DIODE = {
    "A": {"D": "REF", "G": "REF", "S": "S"},
    "B": {"D": "OUT", "G": "REF", "S": "S"},
}

ONE_ROW = ["dABBAd"]
TWO_ROWS = ["dABBAd", "dBAABd"]


def via(drawing, layer, size, x, y):
    half = size // 2
    drawing.box(layer, x - half, y - half, x + half, y + half)


def centre(box):
    return draw.snap_down((box.left + box.right) // 2), draw.snap_down((box.bottom + box.top) // 2)


def tie_dummy(drawing, ports):
    """Short a dummy's drain, gate and source on met1."""
    source, drain, gate = ports["S"], ports["D"], ports["G"]
    drawing.box("met1", source.left, drain.bottom, drain.right, drain.top)
    drawing.box("met1", source.left, drain.bottom, source.right, gate.top)


def array(layout, name, device, rows, nets, shifts=None):
    """Place units in rows and join their nets.

    rows holds one string a row, with d for a dummy and a role of nets for
    every other unit. shifts maps (row, column) to an x shift in dbu. Gates and
    sources join on met2 rails over their pads, drains on met2 tracks below the
    row, and the rails of one net join on a met3 column at the left.
    """
    shifts = shifts or {}
    drawing = draw.Drawing(layout, name)
    unit = mos_unit(layout, device, 1, 0.5, 1, tap=False, labels=False)
    names = sorted({net for role in nets.values() for net in role.values()})
    columns = {net: -1500 - index * COLUMN_PITCH for index, net in enumerate(names)}
    rails = {net: [] for net in names}

    for row, pattern in enumerate(rows):
        y = row * ROW_PITCH

        # place the units and tie the dummies
        pads = {}
        for column, role in enumerate(pattern):
            dx = column * PITCH + shifts.get((row, column), 0)
            drawing.place(unit.cell, dx, y)
            ports = {port: box.moved(kdb.Vector(dx, y)) for port, box in unit.ports.items()}
            if role == "d":
                tie_dummy(drawing, ports)
                continue
            for port in ("G", "S", "D"):
                pads.setdefault((port, nets[role][port]), []).append(ports[port])

        # run gate and source rails over their pads
        for (port, net), boxes in pads.items():
            if port == "D":
                continue
            band = boxes[0]
            right = max(box.right for box in boxes)
            rails[net].append(drawing.box("met2", columns[net] - COLUMN_WIDTH, band.bottom,
                                          right, band.top))
            for box in boxes:
                via(drawing, "via", VIA, *centre(box))

        # drop drains onto tracks below the row
        drains = sorted(net for port, net in pads if port == "D")
        for index, net in enumerate(drains):
            boxes = pads[("D", net)]
            top = boxes[0].bottom - TRACK_GAP - index * TRACK_PITCH
            bottom = top - TRACK_WIDTH
            right = max(box.right for box in boxes)
            rails[net].append(drawing.box("met2", columns[net] - COLUMN_WIDTH, bottom, right, top))
            for box in boxes:
                drawing.box("met1", box.left, bottom, box.right, box.top)
                via(drawing, "via", VIA, centre(box)[0], top - TRACK_WIDTH // 2)

    # join each net's rails on its column and label it
    for net, boxes in rails.items():
        if not boxes:
            continue
        x = columns[net] - COLUMN_WIDTH // 2
        drawing.box("met3", x - COLUMN_WIDTH // 2, min(box.bottom for box in boxes),
                  x + COLUMN_WIDTH // 2, max(box.top for box in boxes))
        for box in boxes:
            via(drawing, "via2", VIA2, x, centre(box)[1])
        first = boxes[0]
        drawing.pin("met2", net, first.left, first.bottom, first.right, first.top)
    return drawing


def ring_around(layout, drawing, kind, margin):
    inner = drawing.cell.bbox().enlarged(margin, margin)
    ring = guard_ring(layout, kind, inner, labels=False)
    drawing.place(ring.cell)
    return ring


def cut_gap(layout, ring, width=1000):
    """Open a gap across the left side of a ring's tap."""
    tap = layout.layer(*tech.layer("tap"))
    shapes = ring.cell.shapes(tap)
    region = kdb.Region(shapes)
    box = region.bbox()
    middle = draw.snap_down((box.bottom + box.top) // 2)
    gap = kdb.Box(box.left - 100, middle - width // 2, box.left + 1000, middle + width // 2)
    shapes.clear()
    shapes.insert(region - kdb.Region(gap))


# ---------------------------------------------------------------- cases

def nfet_array(rows, nets=PAIR, shifts=None):
    def draw_case(layout, name):
        drawing = array(layout, name, "nfet_01v8", rows, nets, shifts)
        ring_around(layout, drawing, "substrate", RING_MARGIN)
        return drawing
    return draw_case


def ring_gap(layout, name):
    drawing = array(layout, name, "nfet_01v8", ONE_ROW, PAIR)
    ring = ring_around(layout, drawing, "substrate", RING_MARGIN)
    cut_gap(layout, ring)
    return drawing


def pfet_array(well_ring):
    def draw_case(layout, name):
        drawing = array(layout, name, "pfet_01v8", ONE_ROW, PAIR)
        if well_ring:
            ring_around(layout, drawing, "nwell", WELL_RING_MARGIN)
        ring_around(layout, drawing, "substrate", RING_MARGIN)
        return drawing
    return draw_case


def ring_only(layout, name):
    drawing = draw.Drawing(layout, name)
    ring = guard_ring(layout, "substrate", kdb.Box(0, 0, 4000, 3000), labels=False)
    drawing.place(ring.cell)
    return drawing


CASES = {
    "pair_row": nfet_array(ONE_ROW),
    "pair_two_rows": nfet_array(TWO_ROWS),
    "shift_a": nfet_array(ONE_ROW, shifts={(0, 1): -100}),
    "shift_b": nfet_array(ONE_ROW, shifts={(0, 2): -100}),
    "shift_a_two_rows": nfet_array(TWO_ROWS, shifts={(1, 2): -100}),
    "shift_10nm": nfet_array(ONE_ROW, shifts={(0, 1): -10}),
    "shift_15nm": nfet_array(ONE_ROW, shifts={(0, 1): -15}),
    "no_left_dummy": nfet_array(["ABBAd"]),
    "no_right_dummy": nfet_array(["dABBA"]),
    "ring_gap": ring_gap,
    "pfet_no_well_ring": pfet_array(well_ring=False),
    "pfet_well_ring": pfet_array(well_ring=True),
    "diode_row": nfet_array(ONE_ROW, nets=DIODE),
    "diode_shift_reference": nfet_array(ONE_ROW, nets=DIODE, shifts={(0, 1): -100}),
    "diode_shift_other": nfet_array(ONE_ROW, nets=DIODE, shifts={(0, 2): -100}),
    "ring_only": ring_only,
}


def build(case, folder, cell=None):
    """Write a case as folder/cell.gds with its top cell named cell; returns the path."""
    cell = cell or case
    path = pathlib.Path(folder) / f"{cell}.gds"
    layout = draw.new_layout()
    drawing = CASES[case](layout, cell)
    draw.write_gds(layout, drawing.cell, path)
    return path


def build_empty(folder, cell):
    path = pathlib.Path(folder) / f"{cell}.gds"
    path.write_bytes(b"")
    return path


def build_garbled(folder, cell, seed=7):
    path = pathlib.Path(folder) / f"{cell}.gds"
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


def build_truncated(folder, cell):
    """A good case cut to half its length, so it starts as a GDS file."""
    path = build("pair_row", folder, cell)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def build_renamed(folder, cell, top="other"):
    """A good case in cell.gds whose top cell has another name."""
    source = build("pair_row", folder, top)
    path = pathlib.Path(folder) / f"{cell}.gds"
    source.rename(path)
    return path
