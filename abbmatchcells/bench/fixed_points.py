# Fixed points of the VCO ring

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy

from .. import spice
from . import vco, wires

STAGES = 3
# coarse sweep step, and the fine window of each stage around a crossing
COARSE = 10e-3
FINE = 0.5e-3
WINDOW_POINTS = 40
# a stage solved alone must pass within TOLERANCE of its output within RESOLUTION of
# its input, in VALIDATION_POINTS steps that N1 crosses without jumping branch
TOLERANCE = 1e-3
RESOLUTION = 0.5e-3
VALIDATION_POINTS = 20
JUMP = 0.01
# candidates of two searches further apart than this are taken for different points
MATCH_WINDOW = 0.02
# Newton settings of the stage sweeps
VNTOL = 1e-12
ITERATIONS = 1000
# solver of a sweep's second run where the first leaves a point unsolved
FALLBACK = "klu"
# presets of N1 and N2 at the start of each sweep, as shares of VDD
PRESETS = {"up": (1.0, 0.0), "down": (0.0, 1.0)}

RING_NET = re.compile(r"ring([1-3])(?:__\d+)?", re.IGNORECASE)
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)
STEPPING = re.compile(r"(dynamic gmin|true gmin|source) stepping (failed|completed)", re.IGNORECASE)


class FixedPointError(RuntimeError):
    pass


def stage_input(k):
    """The open netlist's input port of stage k, which takes RING(k-1) in the ring."""
    return f"FPIN{(k - 2) % STAGES + 1}"


def open_netlist(text):
    """The vco subcircuit as vco_open, with every gate on a ring net moved to a port of its own.

    Port FPINj takes the gates that RINGj drives (the next stage's input, and the
    buffer for RING1), so each stage can be driven alone while its output stays
    loaded by nothing but its own drains. A schematic's delay_stage instances
    take FPINj on their IN pin.
    """
    match = SUBCKT.search(text)
    if not match:
        raise FixedPointError("the netlist holds no subcircuit vco")
    ports = match.group(1).split()
    body = re.sub(r"\n\+", " ", match.group(2))
    moved = {j: 0 for j in range(1, STAGES + 1)}
    lines = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
            lines.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model.lower() == "delay_stage":
            pin = 0
        elif MOS_MODEL.fullmatch(model) and len(nodes) == 4:
            pin = 1
        else:
            lines.append(line)
            continue
        net = RING_NET.fullmatch(nodes[pin])
        if net:
            j = int(net.group(1))
            nodes[pin] = f"FPIN{j}"
            moved[j] += 1
        params = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([words[0]] + nodes + [model] + params))
    missing = [f"RING{j}" for j, count in moved.items() if not count]
    if missing:
        raise FixedPointError(f"no gate on {', '.join(missing)} in the vco subcircuit")
    opened = f".subckt vco_open {' '.join(ports + [f'FPIN{j}' for j in range(1, STAGES + 1)])}\n" \
        + "\n".join(lines) + "\n.ends vco_open\n"
    flat = vco._flat(text)
    for k in range(1, STAGES + 1):
        if flat and not re.search(rf"\bxstage{k}_n[12]\b", body, re.IGNORECASE):
            raise FixedPointError(f"the flat vco has no net xstage{k}_n1 or xstage{k}_n2")
    return opened, flat


def write_open(netlist, folder):
    """Write the netlist with its wire resistors merged, and its opened vco, into a folder.

    Returns the merged netlist's path, the opened vco's path and whether the vco is
    flat. The stage sweeps run on the merged copy, because on an RC-extracted
    netlist gmin and source stepping fail at some points with either solver, and
    Sparse's fallback points are no solutions.
    """
    try:
        merged = wires.write_merged(netlist, folder)
    except wires.WireError as error:
        raise FixedPointError(str(error)) from None
    opened_text, flat = open_netlist(merged.read_text())
    opened = pathlib.Path(folder) / "vco_open.spice"
    opened.write_text(f"* Written by abbmatchcells.bench.fixed_points from {merged.name}\n" + opened_text)
    return merged, opened, flat


def probes(flat, k):
    """Names of N1 and N2 of stage k under the bench's instance xdut."""
    join = "_" if flat else "."
    return f"xdut.xstage{k}{join}n1", f"xdut.xstage{k}{join}n2"


def failed_points(log):
    """The logged stepping lines of every point whose last fallback failed, one list a point.

    ngspice falls back to gmin stepping, then true gmin stepping, then source
    stepping, where Newton alone does not converge; a point has a solution once one
    of them completes. A failure that no completion follows before the next point's
    attempt, or the end of the log, leaves a point with no solution. ngspice's last
    fallback, a transient op of 10 us, is not taken for one: the ring's nodes settle
    in milliseconds, so the state it leaves need not be a DC solution.
    """
    failed, pending = [], []
    for line in log.splitlines():
        match = STEPPING.search(line)
        if re.search(r"starting dynamic gmin stepping", line, re.IGNORECASE) and pending:
            failed.append(pending)
            pending = []
        if not match:
            continue
        if match.group(2).lower() == "completed":
            pending = []
        elif match.group(1).lower() == "source":
            failed.append(pending + [line.strip()])
            pending = []
        else:
            pending.append(line.strip())
    return failed + ([pending] if pending else [])


def failed_stepping(log):
    """Log lines of every point whose last fallback failed, as failed_points gives them."""
    return [line for point in failed_points(log) for line in point]


def _deck(header, netlist, opened, vdd, share, presets, flat, sweeps, tied=False):
    """A run deck that sweeps stage inputs, writing each sweep to sweepK.txt.

    presets maps stage k to (N1, N2) in V; sweeps lists (k, start, stop, step). With
    tied, one source drives all three inputs and one sweep writes every stage.
    """
    lines = ["ring fixed points, stage sweeps", f".include {pathlib.Path(header).resolve()}",
             f".include {pathlib.Path(netlist).resolve()}", f".include {pathlib.Path(opened).resolve()}",
             "VDD vdd 0 {vdd}", f"VCON vcon 0 {share * vdd:.12g}",
             "VSW swsupply 0 {vdd}", "RSW swsupply sw 30meg"]
    inputs = {k: f"in{k}" for k in range(1, STAGES + 1)}
    for k in inputs:
        if tied and k > 1:
            lines.append(f"VTIE{k} in{k} in1 0")
        else:
            lines.append(f"VIN{k} in{k} 0 0")
    order = {stage_input(k): inputs[k] for k in inputs}
    lines.append(f"XDUT vdd 0 vcon out sw 0 {' '.join(order[f'FPIN{j}'] for j in range(1, STAGES + 1))} vco_open")
    held = []
    for k, (n1, n2) in sorted(presets.items()):
        names = probes(flat, k)
        held.append(f"v({names[0]})={n1:.12g} v({names[1]})={n2:.12g}")
    lines.append(".nodeset " + " ".join(held))
    lines.append(f".option vntol={VNTOL:g} itl1={ITERATIONS} itl2={ITERATIONS}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    saved = []
    for k in inputs:
        saved += [f"in{k}", f"xdut.ring{k}", *probes(flat, k)]
    lines.append("save " + " ".join(saved))
    for k, start, stop, step in sweeps:
        source = "vin1" if tied else f"vin{k}"
        lines.append(f"dc {source} {start:.15g} {stop:.15g} {step:.15g}")
        columns = []
        for stage in (range(1, STAGES + 1) if tied else [k]):
            columns += [f"v(xdut.ring{stage})", *(f"v({name})" for name in probes(flat, stage))]
        lines.append(f"wrdata sweep{k} {' '.join(columns)}")
        lines.append("destroy")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, columns, count):
    """Rows of a wrdata file with a header line, each of `columns` numbers; exactly `count` rows."""
    path = pathlib.Path(path)
    try:
        rows = spice.read_rows(path, columns, skip=1)
    except OSError as error:
        raise FixedPointError(f"no sweep written: {error}") from error
    except ValueError as error:
        raise FixedPointError(str(error)) from None
    if len(rows) != count:
        raise FixedPointError(f"{path.name}: {len(rows)} rows where the sweep has {count} points")
    return numpy.array(rows)


def _points(start, stop, step):
    return int(round(abs(stop - start) / abs(step))) + 1


def _failures(solver, points):
    shown = "; ".join([line for point in points for line in point][:6])
    return f"{len(points)} point{'s' if len(points) != 1 else ''} with no solution after stepping with {solver}: " \
        + shown


def run_sweeps(place, header, netlist, opened, vdd, share, presets, flat, sweeps, tied=False, matrix=None,
               log=None):
    """Run one sweep deck in its own folder; returns {k: rows} of in, out, n1, n2.

    A deck that the default solver leaves with points of no solution runs once more
    with FALLBACK, whose sweep is taken where it solves every point. Sparse's
    gmin and source stepping failed at the first point of a sweep of the merged
    stand-in at ss, where KLU solved it. A forced matrix has no fallback.
    """
    place = pathlib.Path(place)
    place.mkdir(parents=True, exist_ok=True)
    deck = _deck(header, netlist, opened, vdd, share, presets, flat, sweeps, tied)
    spice.run(deck, place, "sweeps", matrix=matrix)
    failures = failed_points((place / "sweeps.out").read_text())
    chosen = matrix or spice.solver(deck, place)
    shown = _failures(chosen, failures)
    if failures and matrix is None and chosen != FALLBACK:
        if log:
            log(f"{place.name}: {shown}; running the sweeps again with {FALLBACK}")
        spice.run(deck, place, f"sweeps_{FALLBACK}", matrix=FALLBACK)
        again = failed_points((place / f"sweeps_{FALLBACK}.out").read_text())
        if again:
            raise FixedPointError(f"{place}: {shown}, and {_failures(FALLBACK, again)}")
        if log:
            log(f"{place.name}: {FALLBACK} solved every point")
    elif failures:
        raise FixedPointError(f"{place}: {shown}")
    found = {}
    for k, start, stop, step in sweeps:
        count = _points(start, stop, step)
        if tied:
            rows = read_sweep(place / f"sweep{k}", 1 + 3 * STAGES, count)
            for stage in range(1, STAGES + 1):
                found[stage] = rows[:, [0, 3 * stage - 2, 3 * stage - 1, 3 * stage]]
        else:
            found[k] = read_sweep(place / f"sweep{k}", 4, count)
    return found


class Branch:
    """One stage's curve from one sweep: input, output, N1 and N2, in rising input."""

    def __init__(self, rows, name):
        rows = numpy.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 2:
            raise FixedPointError(f"{name}: a curve needs two rows or more of input, output, N1 and N2")
        rows = rows[numpy.argsort(rows[:, 0], kind="stable")]
        if numpy.any(numpy.diff(rows[:, 0]) <= 0):
            raise FixedPointError(f"{name}: the input repeats")
        self.rows, self.name = rows, name
        self.low, self.high = rows[0, 0], rows[-1, 0]

    def at(self, x, column=1):
        """Interpolated column at inputs x; nan outside the swept span."""
        x = numpy.asarray(x, dtype=float)
        value = numpy.interp(x, self.rows[:, 0], self.rows[:, column])
        return numpy.where((x >= self.low) & (x <= self.high), value, numpy.nan)


def _then(pieces, branch):
    """The piecewise-linear function branch(pieces(x)), as pieces of knots over x.

    pieces is a list of (x, y) knot arrays, each over a span where it is defined.
    Each segment is split where its y passes a knot of the branch, so the result is
    exact between knots; a span where y leaves the branch's input span ends a piece.
    """
    knots = branch.rows[:, 0]
    found = []
    for xs, ys in pieces:
        piece_x, piece_y = [], []
        for x0, x1, y0, y1 in zip(xs[:-1], xs[1:], ys[:-1], ys[1:]):
            low, high = min(y0, y1), max(y0, y1)
            inner = knots[(knots > low) & (knots < high)]
            shares = numpy.concatenate(([0.0], numpy.sort((inner - y0) / (y1 - y0)) if y1 != y0 else [], [1.0]))
            x = x0 + shares * (x1 - x0)
            y = y0 + shares * (y1 - y0)
            for a in range(len(shares) - 1):
                middle = 0.5 * (y[a] + y[a + 1])
                if branch.low <= middle <= branch.high and branch.low <= y[a] <= branch.high \
                        and branch.low <= y[a + 1] <= branch.high:
                    if not piece_x or piece_x[-1] != x[a]:
                        if piece_x:
                            found.append((numpy.array(piece_x), numpy.array(piece_y)))
                        piece_x, piece_y = [x[a]], [float(branch.at(y[a]))]
                    piece_x.append(x[a + 1])
                    piece_y.append(float(branch.at(y[a + 1])))
                elif piece_x:
                    found.append((numpy.array(piece_x), numpy.array(piece_y)))
                    piece_x, piece_y = [], []
        if len(piece_x) > 1:
            found.append((numpy.array(piece_x), numpy.array(piece_y)))
    return [(x, y) for x, y in found if len(x) > 1]


def compose(branches):
    """Crossings of RING3 -> stage 1 -> stage 2 -> stage 3 -> RING3 over three curves.

    The curves are piecewise linear between their samples, so the composition is
    too, and each crossing is solved exactly on its segment. Returns each crossing
    as the three stage inputs.
    """
    first = branches[0]
    pieces = [(first.rows[:, 0], first.rows[:, 1])]
    for branch in branches[1:]:
        pieces = _then(pieces, branch)
    crossings = []
    for xs, ys in pieces:
        gap = ys - xs
        for a in range(len(xs) - 1):
            if gap[a] == 0 or (gap[a] > 0) != (gap[a + 1] > 0) and gap[a + 1] != 0:
                share = gap[a] / (gap[a] - gap[a + 1]) if gap[a] != gap[a + 1] else 0.0
                point = xs[a] + share * (xs[a + 1] - xs[a])
                if crossings and abs(crossings[-1][0] - point) <= 1e-15:
                    continue
                inputs = [float(point)]
                for branch in branches[:-1]:
                    inputs.append(float(branch.at(inputs[-1])))
                crossings.append(inputs)
        if gap[-1] == 0 and not (crossings and crossings[-1][0] == xs[-1]):
            inputs = [float(xs[-1])]
            for branch in branches[:-1]:
                inputs.append(float(branch.at(inputs[-1])))
            crossings.append(inputs)
    return crossings


def candidates(curves):
    """Every crossing over the eight choices of sweep for the three stages, once each.

    curves maps (stage, direction) to a Branch. Returns (inputs, directions) pairs;
    a crossing that two choices share within RESOLUTION on every input is kept once.
    """
    found = []
    for code in range(2 ** STAGES):
        directions = tuple("down" if code >> (k - 1) & 1 else "up" for k in range(1, STAGES + 1))
        branches = [curves[(k, directions[k - 1])] for k in range(1, STAGES + 1)]
        for inputs in compose(branches):
            if any(max(abs(a - b) for a, b in zip(inputs, seen)) <= RESOLUTION for seen, _ in found):
                continue
            found.append((inputs, directions))
    return found


def validate(inputs, sweeps):
    """Whether each stage, swept alone over its input +/- RESOLUTION, passes within
    TOLERANCE of its output (the next stage's input) without N1 jumping branch.

    sweeps maps stage k to rows of input, output, N1 and N2. Returns {k: (passes, text)}.
    """
    checks = {}
    for k in range(1, STAGES + 1):
        rows = numpy.asarray(sweeps.get(k, []), dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 2 or not numpy.all(numpy.isfinite(rows)):
            raise FixedPointError(f"stage {k}: no usable validation sweep")
        target = inputs[k % STAGES]
        low, high = rows[:, 1].min(), rows[:, 1].max()
        nearest = float(numpy.abs(rows[:, 1] - target).min())
        jump = float(numpy.abs(numpy.diff(rows[:, 2])).max())
        passes = low - TOLERANCE <= target <= high + TOLERANCE and jump <= JUMP
        checks[k] = (passes, f"stage {k}: IN {inputs[k - 1]:.6f} V +/- {RESOLUTION * 1e3:g} mV gives OUT "
                             f"{low:.4f} to {high:.4f} V against {target:.6f} V (nearest {nearest * 1e3:.3f} mV "
                             f"off), N1 steps up to {jump * 1e3:.2f} mV")
    return checks


def _state(branches, inputs):
    """N1 and N2 of each stage at its input on its curve."""
    return {k: (float(branches[k - 1].at(inputs[k - 1], 2)), float(branches[k - 1].at(inputs[k - 1], 3)))
            for k in range(1, STAGES + 1)}


def search(header, netlist, vdd, folder, share=0.5, log=None, workers=1, matrix=None):
    """Every fixed point of the ring in a netlist, each validated stage by stage.

    The sweeps run on a copy of the netlist with its wire resistors merged, written
    into the folder. matrix forces ngspice's solver, as in spice.run.

    Returns a list of dicts: inputs (V at each stage's input), outputs, n1 and n2 of
    each stage, the directions of the curves it lies on, valid and the validation
    lines. log gets a line for every candidate and check as the search goes. Up to
    workers candidates are swept at once, each in a one-thread ngspice run.
    """
    log = log or (lambda text: print(f"fixed points: {text}", file=sys.stderr, flush=True))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    netlist, opened, flat = write_open(netlist, folder)

    # sweep every stage up and down, each preset to the branch its end holds
    steps = int(round(vdd / COARSE))
    curves = {}
    for direction, (n1, n2) in PRESETS.items():
        start, stop = (0.0, vdd) if direction == "up" else (vdd, 0.0)
        presets = {k: (n1 * vdd, n2 * vdd) for k in range(1, STAGES + 1)}
        rows = run_sweeps(folder / f"coarse_{direction}", header, netlist, opened, vdd, share, presets, flat,
                          [(1, start, stop, math.copysign(vdd / steps, stop - start))], tied=True,
                          matrix=matrix, log=log)
        for k in range(1, STAGES + 1):
            curves[(k, direction)] = Branch(rows[k], f"stage {k} {direction}")
    found = candidates(curves)
    log(f"{vdd:g} V: {len(found)} crossing{'s' if len(found) != 1 else ''} of the coarse curves")

    def examine(index, inputs, directions):
        label = f"candidate {index} ({'/'.join(directions)})"
        log(f"{label}: inputs {', '.join(f'{value:.6f}' for value in inputs)} V from the coarse curves")
        branches = [curves[(k, directions[k - 1])] for k in range(1, STAGES + 1)]
        try:
            # sweep each stage finely around its crossing, then alone over its input +/- RESOLUTION
            for level, (width, count) in enumerate(((FINE * WINDOW_POINTS / 2, WINDOW_POINTS),
                                                    (RESOLUTION, VALIDATION_POINTS))):
                sweeps, presets = [], {}
                for k, branch in enumerate(branches, 1):
                    sense = 1 if directions[k - 1] == "up" else -1
                    start, stop = inputs[k - 1] - sense * width, inputs[k - 1] + sense * width
                    sweeps.append((k, start, stop, sense * 2 * width / count))
                    edge = min(max(start, branch.low), branch.high)
                    presets[k] = (float(branch.at(edge, 2)), float(branch.at(edge, 3)))
                rows = run_sweeps(folder / f"point{index}" / ("fine", "validate")[level], header, netlist, opened,
                                  vdd, share, presets, flat, sweeps, matrix=matrix,
                                  log=lambda text: log(f"{label}: {text}"))
                if level == 1:
                    checks = validate(inputs, rows)
                    state = _state([Branch(rows[k], f"stage {k}") for k in range(1, STAGES + 1)], inputs)
                    break
                branches = [Branch(rows[k], f"stage {k} fine") for k in range(1, STAGES + 1)]
                crossings = compose(branches)
                if not crossings:
                    raise FixedPointError("the crossing left the fine windows")
                inputs = min(crossings, key=lambda point: max(abs(a - b) for a, b in zip(point, inputs)))
                log(f"{label}: inputs {', '.join(f'{value:.6f}' for value in inputs)} V from the fine curves")
        except (FixedPointError, spice.SimulationError) as error:
            raise FixedPointError(f"{label}: {error}") from error
        for passes, line in checks.values():
            log(f"{label}: {line}: {'valid' if passes else 'not a solution'}")
        outputs = [inputs[k % STAGES] for k in range(1, STAGES + 1)]
        return {"inputs": inputs, "outputs": outputs, "directions": directions,
                "n1": [state[k][0] for k in range(1, STAGES + 1)],
                "n2": [state[k][1] for k in range(1, STAGES + 1)],
                "valid": all(passes for passes, _ in checks.values()),
                "checks": [line for _, line in checks.values()]}

    # examine the candidates side by side; the first to fail, in order, fails the search
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(examine, index, inputs, directions)
                   for index, (inputs, directions) in enumerate(found, 1)]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def match(reference, other, window=MATCH_WINDOW):
    """Pair the candidates of two searches, nearest first, where every input lies within window.

    reference and other are lists of points as search() returns them. Returns the
    pairs as (index in reference, index in other, largest input difference in V),
    and the indices of each list that found no partner.
    """
    def inputs(points, name):
        found = []
        for index, point in enumerate(points):
            values = point.get("inputs") if isinstance(point, dict) else None
            if not isinstance(values, (list, tuple)) or len(values) != STAGES \
                    or not all(isinstance(value, float) and math.isfinite(value) for value in values):
                raise FixedPointError(f"{name} point {index + 1} has no {STAGES} inputs: {values!r}")
            found.append(values)
        return found

    first, second = inputs(reference, "reference"), inputs(other, "other")
    distances = sorted((max(abs(a - b) for a, b in zip(x, y)), i, j)
                       for i, x in enumerate(first) for j, y in enumerate(second))
    pairs, used_first, used_second = [], set(), set()
    for distance, i, j in distances:
        if distance <= window and i not in used_first and j not in used_second:
            pairs.append((i, j, distance))
            used_first.add(i)
            used_second.add(j)
    return (sorted(pairs), [i for i in range(len(first)) if i not in used_first],
            [j for j in range(len(second)) if j not in used_second])


def switches(header, netlist, vdd, folder, share=0.5):
    """Whether every stage, swept up alone, swings from over 0.9 VDD to under 0.1 VDD."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, opened, flat = write_open(netlist, folder)
    steps = max(2, int(round(vdd / COARSE)))
    presets = {k: (vdd, 0.0) for k in range(1, STAGES + 1)}
    rows = run_sweeps(folder, header, netlist, opened, vdd, share, presets, flat,
                      [(1, 0.0, vdd, vdd / steps)], tied=True)
    return all(rows[k][0, 1] >= 0.9 * vdd and rows[k][-1, 1] <= 0.1 * vdd for k in range(1, STAGES + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.fixed_points",
                                     description="find and validate every fixed point of the VCO ring")
    parser.add_argument("--process", default="tt", choices=spice.CORNERS)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--netlist", default=str(vco.SCHEMATIC))
    parser.add_argument("--folder", default=str(spice.RUNS / "fixed_points"))
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(options.process, options.temp, options.vdd))
    try:
        points = search(header, options.netlist, options.vdd, folder)
    except (FixedPointError, spice.SimulationError, ValueError) as error:
        print(f"fixed points: {error}", file=sys.stderr)
        return 1
    for index, point in enumerate(points, 1):
        print(f"{index}: {'valid' if point['valid'] else 'invalid'} "
              f"inputs {', '.join(f'{value:.9f}' for value in point['inputs'])} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
