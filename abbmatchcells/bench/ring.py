# Ring of three delay stages from rest

import argparse
import math
import pathlib
import re
import sys

from .. import spice
from ..blocks import delay_stage
from . import compare, stage

DECK = spice.ROOT / "benches" / "ring.sp"
REST = spice.ROOT / "benches" / "rest.sp"

POINT = 4  # VCON at half VDD, as both decks set it
STAGES = 3
HEADROOM = 1.25
PERIODS = 3  # the ring deck reports period_ms over this many periods
SWING = 0.1
OUTPUTS = ("out1", "out2", "out3")
OPERATING_POINT = tuple(f"op_{name}" for name in OUTPUTS) + tuple(
    f"op_{node}_xs{k}" for k in range(1, STAGES + 1) for node in ("n1", "n2"))
FIGURES = OPERATING_POINT + ("kick_mv", "vdd_v", "window_ms", "tmax_us", "points") + tuple(
    f"{name}_{end}" for name in OUTPUTS for end in ("min", "max"))

EDGES = re.compile(r"^\s*edges\s*=(.*)$", re.MULTILINE | re.IGNORECASE)
FALLBACK = "Transient op started"


def bound(td_ms):
    """Period bound in s: Td of one stage in ms, times the stages, times the headroom."""
    return compare.positive("Td", td_ms, "number of ms") * 1e-3 * STAGES * HEADROOM


def _body(path):
    return path.read_text().split("\n", 1)[1]


def _cells(sizes):
    return "\n".join(s.text() for s in delay_stage.subcircuits(sizes))


def rest_deck(sizes, condition, **override):
    process, temp, vdd = stage.CONDITIONS[condition]
    return "\n".join([f"delay element rest point, {condition}",
                      spice.header(process, temp, vdd, **override).rstrip(),
                      _cells(sizes), _body(REST)])


def rest_point(found, label):
    """Node voltages of the stage in a loop of one: 'out' and every 'xs.' node."""
    nodes = {name: value for name, value in found.items() if name == "out" or name.startswith("xs.")}
    for name in ("out", "xs.n1", "xs.n2"):
        if name not in nodes:
            raise spice.SimulationError(f"ring {label}: no {name} in the rest point log")
    return nodes


def initial_conditions(rest):
    """One .ic line for each stage, holding every stage node at the rest point."""
    lines = ["* rest point of one stage in a loop of one"]
    for k in range(1, STAGES + 1):
        held = [f"v(out{k})={rest['out']:.12g}"]
        held += [f"v(xs{k}.{name[3:]})={value:.12g}" for name, value in sorted(rest.items())
                 if name.startswith("xs.")]
        lines.append(".ic " + " ".join(held))
    return "\n".join(lines)


def deck(sizes, condition, tbound, rest, **override):
    process, temp, vdd = stage.CONDITIONS[condition]
    body, count = re.subn(r"^\.param tbound=\S+", f".param tbound={tbound:.6g}", _body(DECK),
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK}: no '.param tbound=' line")
    return "\n".join([f"ring of three delay stages, {condition}",
                      spice.header(process, temp, vdd, **override).rstrip(),
                      _cells(sizes), initial_conditions(rest), body])


def settled(log, label):
    """Fail a run whose operating point came from ngspice's transient fallback."""
    if FALLBACK in log:
        raise spice.SimulationError(f"ring {label}: Newton found no operating point "
                                    "and ngspice fell back to its transient op")


def edge_count(log, label):
    """The count of the deck's only 'edges = N' line, a whole number."""
    lines = EDGES.findall(log)
    if not lines:
        raise spice.SimulationError(f"ring {label}: no 'edges =' line in the log")
    if len(lines) > 1:
        raise spice.SimulationError(f"ring {label}: {len(lines)} 'edges =' lines in the log")
    text = lines[0].strip()
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise spice.SimulationError(f"ring {label}: garbled edges line 'edges = {text}'")
    return int(value)


def collect(found, log, label):
    """Figures of one ring run; a missing one, a garbled edge count or a fallback op fails."""
    settled(log, label)
    figures = {"edges": edge_count(log, label)}
    for name in FIGURES:
        if name not in found:
            raise spice.SimulationError(f"ring {label}: no {name} in the log")
        figures[name] = found[name]
    if figures["edges"] >= PERIODS + 1:
        if "period_ms" not in found:
            raise spice.SimulationError(f"ring {label}: {figures['edges']} edges but no period_ms")
        figures["period_ms"] = found["period_ms"]
    return figures


def _number(figures, name):
    if name not in figures:
        raise ValueError(f"no {name} among the ring figures")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return value


def oscillates(figures, periods=PERIODS, swing=SWING):
    """Whether out1 made at least `periods` whole periods and every output reached both rails.

    A whole period lies between two falling edges, so it takes periods + 1 edges.
    Each output must come within swing * VDD of ground and of VDD.
    """
    edges = _number(figures, "edges")
    if edges < 0 or edges != int(edges):
        raise ValueError(f"edges must be a whole count, not {edges!r}")
    vdd = _number(figures, "vdd_v")
    if vdd <= 0:
        raise ValueError(f"vdd_v must be positive, not {vdd!r}")
    extremes = [(_number(figures, f"{name}_min"), _number(figures, f"{name}_max")) for name in OUTPUTS]
    if edges < periods + 1:
        return False
    if _number(figures, "period_ms") <= 0:
        raise ValueError(f"period_ms must be positive, not {figures['period_ms']!r}")
    return all(low <= swing * vdd and high >= (1 - swing) * vdd for low, high in extremes)


def run_corners(conditions=None, sizes=None, folder=None, workers=3, **override):
    """Figures of the ring at each condition, or the error in place of a failed one.

    Td of one stage and the rest point run first, then the rings, at most
    `workers` ngspice processes at a time.
    """
    sizes = sizes or delay_stage.load()
    conditions = list(conditions or spice.CORNERS)
    folder = pathlib.Path(folder or spice.RUNS / "ring")
    jobs = []
    for condition in conditions:
        jobs.append((stage.deck(sizes, condition, "nominal", points=[POINT], **override),
                     folder / condition / "td"))
        jobs.append((rest_deck(sizes, condition, **override), folder / condition / "rest"))
    found = spice.run_many(jobs, workers=workers, label="ring setup")

    # take Td and the rest point of each condition
    results, starts = {}, {}
    for index, condition in enumerate(conditions):
        td_found, rest_found = found[2 * index], found[2 * index + 1]
        try:
            for item in (td_found, rest_found):
                if isinstance(item, Exception):
                    raise item
            settled((folder / condition / "rest" / "run.out").read_text(), f"{condition} rest point")
            td_ms = stage.collect(td_found, condition, "nominal", points=[POINT])["td_ms"][0]
            starts[condition] = (td_ms, bound(td_ms), rest_point(rest_found, condition))
        except (spice.SimulationError, ValueError, OSError) as error:
            results[condition] = error

    # run the rings
    ready = [condition for condition in conditions if condition in starts]
    jobs = [(deck(sizes, condition, starts[condition][1], starts[condition][2], **override),
             folder / condition / "ring") for condition in ready]
    for condition, item in zip(ready, spice.run_many(jobs, workers=workers, label="ring") if jobs else []):
        if isinstance(item, Exception):
            results[condition] = item
            continue
        try:
            log = (folder / condition / "ring" / "run.out").read_text()
            figures = collect(item, log, condition)
        except (spice.SimulationError, OSError) as error:
            results[condition] = error
            continue
        td_ms, tbound, _ = starts[condition]
        figures.update(td_ms=td_ms, bound_ms=tbound * 1e3)
        results[condition] = figures
    return {condition: results[condition] for condition in conditions}


def run(corner="tt", sizes=None, folder=None, **override):
    """Figures of the ring at one condition; a failed run raises."""
    result = run_corners([corner], sizes, folder, workers=1, **override)[corner]
    if isinstance(result, Exception):
        raise result
    return result


def report(results):
    head = ("| Condition | Td (ms) | Bound (ms) | OUT at rest (V) | N1 at rest (V) | N2 at rest (V) "
            "| Kick (mV) | Edges | Period (ms) | Swing (V) | Oscillates |")
    rows = [head, "|" + "---|" * 11]
    for condition, figures in results.items():
        if isinstance(figures, Exception):
            rows.append(f"| {condition} | failed: {figures} |")
            continue
        period = f"{figures['period_ms']:.2f}" if "period_ms" in figures else "none"
        low = min(figures[f"{name}_min"] for name in OUTPUTS)
        high = max(figures[f"{name}_max"] for name in OUTPUTS)
        rows.append(
            f"| {condition} | {figures['td_ms']:.2f} | {figures['bound_ms']:.1f} "
            f"| {figures['op_out1']:.4f} | {figures['op_n1_xs1']:.4f} | {figures['op_n2_xs1']:.4f} "
            f"| {figures['kick_mv']:.3f} | {figures['edges']} | {period} | {low:.3f} to {high:.3f} "
            f"| {'yes' if oscillates(figures) else 'no'} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.ring")
    parser.add_argument("conditions", nargs="*", choices=[[]] + list(stage.CONDITIONS),
                        help="conditions to run (default: the five process corners)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(spice.RUNS / "ring"), help="run folder")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at once")
    options = parser.parse_args(argv)
    try:
        sizes = delay_stage.load(options.sizes)
        results = run_corners(options.conditions or None, sizes, options.folder, options.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 2
    print(report(results))
    failed = [condition for condition, figures in results.items()
              if isinstance(figures, Exception) or not oscillates(figures)]
    for condition in failed:
        print(f"ring: {condition} does not oscillate from rest: {results[condition]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
