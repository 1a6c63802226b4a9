# Interdigitated and common-centroid pairs

from .. import params
from ..netlist import number
from .rows import MAX_UNITS, matched_rows

GATES = ("shared", "separate")


def _check(units, rows, gates):
    params.count("units", units, 2, MAX_UNITS // 2)
    params.count("rows", rows, 1, 2)
    params.choice("gates", gates, GATES)
    if units % 2:
        raise ValueError(f"units = {units} is odd; a pair whose centroids coincide needs an "
                         f"even count on each side, from 2 to {MAX_UNITS // 2}")


def interdigitated_pattern(units, rows=1):
    """ABAB...BABA in one row, or ABAB over BABA in two rows."""
    _check(units, rows, "shared")
    if rows == 1:
        half = units // 2
        return [list("AB" * half + "BA" * half)]
    first = list("AB" * (units // 2))
    return [first, _swap(first)]


def common_centroid_pattern(units, rows=1):
    """ABBA repeated in one row, or ABBA over BAAB in two rows."""
    _check(units, rows, "shared")
    if rows == 1:
        return [list("ABBA" * (units // 2))]
    per_row = units // 2
    if per_row % 2:
        first = list("AB" * per_row)
    else:
        first = list("ABBA" * (per_row // 2))
    return [first, _swap(first)]


def _swap(row):
    return ["B" if key == "A" else "A" for key in row]


def _pair(layout, kind, pattern, device, w, l, units, rows, dummies, gates, ring, name, labels):
    _check(units, rows, gates)
    if gates == "shared":
        gate_nets = {"A": "G", "B": "G"}
        ports = ["DA", "DB", "G", "S", "B"]
    else:
        gate_nets = {"A": "GA", "B": "GB"}
        ports = ["DA", "DB", "GA", "GB", "S", "B"]
    if name is None:
        short = device.split("_")[0]
        name = (f"{short}_{kind}_w{number(w)}_l{number(l)}_u{units}_r{rows}_d{dummies}"
                f"{'_sg' if gates == 'separate' else ''}{'_ring' if ring else ''}").replace(".", "p")
    return matched_rows(layout, name, device, w, l, pattern(units, rows),
                        {"A": "DA", "B": "DB"}, gate_nets, dummies, ring, ports, labels)


def interdigitated_pair(layout, device, w, l, units, rows=1, dummies=1, gates="shared",
                        ring=False, name=None, labels=True):
    """Two devices of units single-finger units each, interleaved, with dummies at both ends."""
    return _pair(layout, "id", interdigitated_pattern, device, w, l, units, rows, dummies,
                 gates, ring, name, labels)


def common_centroid_pair(layout, device, w, l, units, rows=1, dummies=1, gates="separate",
                         ring=False, name=None, labels=True):
    """Two devices of units single-finger units each, in ABBA order, with dummies at both ends."""
    return _pair(layout, "cc", common_centroid_pattern, device, w, l, units, rows, dummies,
                 gates, ring, name, labels)
