# Mirror rows

from fractions import Fraction

from .. import params, tech
from ..draw import um
from ..netlist import number
from .rows import MAX_UNITS, matched_rows


def parse_ratio(ratio):
    """A ratio list such as "1:1:4" or [1, 1, 4]; the first entry is the reference."""
    if isinstance(ratio, str):
        parts = [part.strip() for part in ratio.split(":")]
        values = []
        for part in parts:
            if not part.isdigit():
                raise ValueError(f"ratio {ratio!r} must be whole numbers joined by ':', "
                                 f"such as 1:1:4")
            values.append(int(part))
    elif isinstance(ratio, (list, tuple)):
        values = list(ratio)
    else:
        raise ValueError(f"ratio must be a list of whole numbers or a text such as 1:1:4; "
                         f"got {ratio!r}")
    if len(values) < 2:
        raise ValueError(f"ratio {ratio!r} needs at least two branches, such as 1:4")
    for value in values:
        params.count("ratio entry", value, 1, MAX_UNITS)
    return values


def branch_units(ratio, w):
    """Units of each branch and the unit width; odd entries split every unit in half."""
    values = parse_ratio(ratio)
    if all(value % 2 == 0 for value in values):
        counts, width = values, w
    else:
        counts = [2 * value for value in values]
        width = w / 2
        if um(w) % (2 * um(tech.GRID)):
            raise ValueError(f"w = {w} um can't be halved on the {tech.GRID} um grid; "
                             f"the ratio {ratio!r} needs half units, so w must be a "
                             f"multiple of {2 * tech.GRID:g} um")
        if width < tech.rule("difftap.2"):
            raise ValueError(f"w = {w} um gives half units of {width:g} um; the ratio "
                             f"{ratio!r} needs half units, so w must be at least "
                             f"{2 * tech.rule('difftap.2'):g} um")
    if sum(counts) > MAX_UNITS:
        raise ValueError(f"ratio {ratio!r} needs {sum(counts)} units; allowed up to {MAX_UNITS}")
    return counts, round(width, 6)


def mirror_pattern(counts):
    """Two rows, the second the first reversed, so every centroid lies at the centre."""
    per_row = [count // 2 for count in counts]
    total = sum(per_row)
    placed = [0] * len(counts)
    row = []
    for position in range(total):
        lead = [Fraction(per_row[branch] * (position + 1), total) - placed[branch]
                for branch in range(len(counts))]
        branch = max(range(len(counts)), key=lambda index: (lead[index], -index))
        placed[branch] += 1
        row.append(branch)
    return [row, row[::-1]]


def mirror_row(layout, device, w, l, ratio, dummies=1, ring=False, name=None, labels=True):
    """A mirror of equal units with one drain per branch (D1 is the reference), gate G, source S."""
    params.choice("device", device, tuple(tech.DEVICES))
    params.size("w", w, tech.rule("difftap.2"), tech.MAX_W)
    counts, width = branch_units(ratio, w)
    drains = {branch: f"D{branch + 1}" for branch in range(len(counts))}
    ports = list(drains.values()) + ["G", "S", "B"]
    if name is None:
        short = device.split("_")[0]
        text = "_".join(str(value) for value in parse_ratio(ratio))
        name = (f"{short}_mirror_{text}_w{number(w)}_l{number(l)}_d{dummies}"
                f"{'_ring' if ring else ''}").replace(".", "p")
    gates = {branch: "G" for branch in drains}
    return matched_rows(layout, name, device, width, l, mirror_pattern(counts),
                        drains, gates, dummies, ring, ports, labels)
