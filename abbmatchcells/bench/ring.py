# Ring of three delay stages from rest

import argparse
import csv
import math
import pathlib
import re
import sys

from .. import spice
from ..blocks import delay_stage
from ..conditions import lookup
from ..model.period import MODEL_ERROR
from . import compare, fit, settle, stage

DECK = spice.ROOT / "benches" / "ring.sp"
REST = spice.ROOT / "benches" / "rest.sp"

POINT = stage.FRACTIONS.index(0.5) + 1
STAGES = 3
HEADROOM = 1.25
# tmax over the expected period
TSHARE = 0.003
SWING = 0.1
ESTIMATE = 0.05
OUTPUTS = ("out1", "out2", "out3")
OPERATING_POINT = tuple(f"op_{name}" for name in OUTPUTS) + tuple(
    f"op_{node}_xs{k}" for k in range(1, STAGES + 1) for node in ("n1", "n2"))
FIGURES = OPERATING_POINT + ("kick_mv", "vdd_v", "window_ms", "tmax_us", "points",
                              "settle_count", "measured") + tuple(
    f"{name}_{end}" for name in OUTPUTS for end in ("min", "max"))
DELAYS = ("td_ring_ms", "tf_ring_ms", "iavg_na")

EDGES = re.compile(r"^\s*edges\s*=(.*)$", re.MULTILINE | re.IGNORECASE)
PERIOD = re.compile(r"^period_(\d+)_ms$")
FALLBACK = "Transient op started"


def bound(delay_ms):
    """Period bound in s: the stage bench's Td + Tf in ms, times the stages, times the headroom."""
    return compare.positive("the stage delay", delay_ms, "number of ms") * 1e-3 * STAGES * HEADROOM


def _body(path):
    return path.read_text().split("\n", 1)[1]


def _cells(sizes, wiring=None):
    """The stage and bias subcircuits, with wiring capacitance on stage nets where given."""
    return "\n".join(s.text() for s in delay_stage.subcircuits(sizes, wiring))


def _set(body, path, name, value):
    """The deck body with its '.param NAME=' value replaced."""
    body, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value:.6g}", body,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{path}: no '{name}=' on a .param line")
    return body


def rest_deck(sizes, condition, share=0.5, wiring=None, **override):
    process, temp, vdd = lookup(condition)
    return "\n".join([f"delay element rest point, {condition}, VCON {share:g} VDD",
                      spice.header(process, temp, vdd, **override).rstrip(),
                      _cells(sizes, wiring), _set(_body(REST), REST, "vcon_share", share)])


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


def deck(sizes, condition, tbound, rest, share=0.5, tshare=None, wiring=None, **override):
    process, temp, vdd = lookup(condition)
    body = _set(_set(_body(DECK), DECK, "tbound", tbound), DECK, "vcon_share", share)
    if tshare is not None:
        body = _set(body, DECK, "tshare", tshare)
    return "\n".join([f"ring of three delay stages, {condition}, VCON {share:g} VDD",
                      spice.header(process, temp, vdd, **override).rstrip(),
                      _cells(sizes, wiring), initial_conditions(rest), body])


def refuse_fallback(log, label):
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


def periods(found, edges, label):
    """The printed periods between consecutive edges, in order; a gap or a stray one fails."""
    numbers = sorted(int(match.group(1)) for match in map(PERIOD.match, found) if match)
    if numbers != list(range(1, max(edges, 1))):
        raise spice.SimulationError(f"ring {label}: periods {numbers} printed for {edges} edges")
    return [found[f"period_{k}_ms"] for k in numbers]


def collect(found, log, label):
    """Figures of one ring run; a missing one, a garbled edge count, a fallback op or a
    ring that swings but does not settle fails."""
    refuse_fallback(log, label)
    figures = {"edges": edge_count(log, label)}
    for name in FIGURES:
        if name not in found:
            raise spice.SimulationError(f"ring {label}: no {name} in the log")
        figures[name] = found[name]
    figures["periods_ms"] = periods(found, figures["edges"], label)
    if figures["edges"] >= figures["measured"] + 1:
        for name in DELAYS:
            if name not in found:
                raise spice.SimulationError(f"ring {label}: {figures['edges']} edges but no {name}")
            figures[name] = found[name]
        try:
            result = settle.settle(figures["periods_ms"], figures["settle_count"], figures["measured"])
        except ValueError as error:
            raise spice.SimulationError(f"ring {label}: {error}") from error
        figures["period_ms"] = result["period"]
        figures["settled_after"] = result["settled_after"]
    return figures


def _number(figures, name):
    if name not in figures:
        raise ValueError(f"no {name} among the ring figures")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return value


def oscillates(figures, swing=SWING):
    """Whether out1 made the deck's measured count of settled periods and every output
    reached both rails over them.

    A whole period lies between two falling edges, so the count takes one edge more.
    Each output must come within swing * VDD of ground and of VDD.
    """
    edges = _number(figures, "edges")
    if edges < 0 or edges != int(edges):
        raise ValueError(f"edges must be a whole count, not {edges!r}")
    measured = _number(figures, "measured")
    vdd = _number(figures, "vdd_v")
    if vdd <= 0:
        raise ValueError(f"vdd_v must be positive, not {vdd!r}")
    extremes = [(_number(figures, f"{name}_min"), _number(figures, f"{name}_max")) for name in OUTPUTS]
    if edges < measured + 1:
        return False
    if _number(figures, "period_ms") <= 0:
        raise ValueError(f"period_ms must be positive, not {figures['period_ms']!r}")
    return all(low <= swing * vdd and high >= (1 - swing) * vdd for low, high in extremes)


def run_points(pairs, sizes=None, folder=None, workers=None, expected=None, wiring=None, **override):
    """Figures of the ring at each (condition, point), or the error in place of a failed one.

    A point is the stage bench's VCON point, 1 to 7. By default the stage
    bench's Td and Tf set each ring's period bound, and run first with the rest
    point. With expected, a map of each pair to the hand model's period in s,
    the bound is the model's (model.period.MODEL_ERROR times it) and tmax is
    0.3 % of the shortest period that the model allows, and the stage bench is
    not run. wiring puts capacitance in F on stage nets, as
    delay_stage.subcircuits does. At most `workers` ngspice processes run at a time.
    """
    sizes = sizes or delay_stage.load()
    pairs = list(pairs)
    folder = pathlib.Path(folder or spice.RUNS / "ring")
    places = {pair: folder / pair[0] / f"p{pair[1]}" for pair in pairs}
    jobs = []
    for (condition, point), place in places.items():
        share = stage.FRACTIONS[point - 1]
        if expected is None:
            jobs.append((stage.deck(sizes, condition, "nominal", points=[point], wiring=wiring, **override),
                         place / "td"))
        jobs.append((rest_deck(sizes, condition, share, wiring, **override), place / "rest"))
    found = spice.run_many(jobs, workers=workers, label="ring setup")
    step = 1 if expected is not None else 2

    # take the stage delays, or the model's period, and the rest point of each pair
    results, starts = {}, {}
    for index, (pair, place) in enumerate(places.items()):
        condition, point = pair
        label = f"{condition} point {point}"
        items = found[step * index:step * (index + 1)]
        try:
            for item in items:
                if isinstance(item, Exception):
                    raise item
            refuse_fallback((place / "rest" / "run.out").read_text(), f"{label} rest point")
            rest = rest_point(items[-1], label)
            if expected is None:
                table = stage.collect(items[0], condition, "nominal", points=[point])
                delays = {"td_ms": table["td_ms"][0], "tf_ms": table["tf_ms"][0],
                          "delay_ms": stage.delays(table)[0]}
                starts[pair] = (delays, bound(delays["delay_ms"]), rest, None)
            else:
                model = compare.positive(f"{label}: the model's period", expected[pair], "number of s")
                starts[pair] = ({"model_ms": model * 1e3}, model * MODEL_ERROR, rest,
                                TSHARE / MODEL_ERROR ** 2)
        except (spice.SimulationError, ValueError, OSError) as error:
            results[pair] = error

    # run the rings
    ready = [pair for pair in pairs if pair in starts]
    jobs = [(deck(sizes, pair[0], starts[pair][1], starts[pair][2], stage.FRACTIONS[pair[1] - 1],
                  starts[pair][3], wiring, **override), places[pair] / "ring") for pair in ready]
    for pair, item in zip(ready, spice.run_many(jobs, workers=workers, label="ring") if jobs else []):
        if isinstance(item, Exception):
            results[pair] = item
            continue
        try:
            log = (places[pair] / "ring" / "run.out").read_text()
            figures = collect(item, log, f"{pair[0]} point {pair[1]}")
        except (spice.SimulationError, OSError) as error:
            results[pair] = error
            continue
        delays, tbound, _, _ = starts[pair]
        figures.update(delays, bound_ms=tbound * 1e3)
        results[pair] = figures
    return {pair: results[pair] for pair in pairs}


def run_corners(conditions=None, sizes=None, folder=None, workers=None, **override):
    """Figures of the ring at VCON 0.5 VDD at each condition, or the error in place of a failed one."""
    conditions = list(conditions or spice.CORNERS)
    found = run_points([(condition, POINT) for condition in conditions], sizes, folder, workers, **override)
    return {condition: found[(condition, POINT)] for condition in conditions}


def sweep(conditions=None, sizes=None, folder=None, workers=None, wiring=None, **override):
    """The settled ring's fit over the seven VCON points beside the stage bench's estimate.

    Returns {condition: {"ring": fit, "stage": fit, "points": {point: figures}}},
    or the first error of a condition in its place.
    """
    conditions = list(conditions or spice.CORNERS)
    points = range(1, len(stage.FRACTIONS) + 1)
    found = run_points([(condition, point) for condition in conditions for point in points],
                       sizes, folder, workers, wiring=wiring, **override)
    results = {}
    for condition in conditions:
        vdd = lookup(condition)[2]
        figures = {point: found[(condition, point)] for point in points}
        failed = [figures[point] for point in points if isinstance(figures[point], Exception)]
        silent = [point for point in points if not failed and not oscillates(figures[point])]
        if failed or silent:
            results[condition] = failed[0] if failed else spice.SimulationError(
                f"ring {condition}: no settled oscillation at points {silent}")
            continue
        vcon = [fraction * vdd for fraction in stage.FRACTIONS]
        ring = fit.linear(vcon, [1e3 / figures[point]["period_ms"] for point in points], 0.5 * vdd)
        estimate = fit.ring([figures[point]["delay_ms"] for point in points], vcon, 0.5 * vdd, STAGES)
        results[condition] = {"ring": ring, "stage": estimate, "points": figures}
    return results


def against_stage(figures):
    """The settled ring period over three times the stage bench's Td, and over
    three times its Td + Tf, each less one (positive where the ring is slower)."""
    period = compare.positive("period_ms", figures.get("period_ms"))
    td = compare.positive("td_ms", figures.get("td_ms"))
    delay = compare.positive("delay_ms", figures.get("delay_ms"))
    return {"td": period / (STAGES * td) - 1, "td_tf": period / (STAGES * delay) - 1}


def run(corner="tt", sizes=None, folder=None, **override):
    """Figures of the ring at one condition; a failed run raises."""
    result = run_corners([corner], sizes, folder, workers=1, **override)[corner]
    if isinstance(result, Exception):
        raise result
    return result


def estimates(figures, limit=ESTIMATE):
    """Whether the stage bench's Td lies within limit of a third of the settled ring period."""
    period = compare.positive("period_ms", figures.get("period_ms"))
    return compare.within(period / STAGES, figures.get("td_ms"), limit)


def report(results):
    rows = ["| Condition | OUT at rest (V) | N1 at rest (V) | N2 at rest (V) | Kick (mV) | Edges "
            "| Periods before settling | Period (ms) | Swing (V) | Oscillates |", "|" + "---|" * 10]
    stages = ["| Condition | Period (ms) | 3 Td (ms) | Ring against 3 Td (%) | 3 (Td + Tf) (ms) "
              "| Ring against 3 (Td + Tf) (%) | Td, ring (ms) | Td, stage bench (ms) | Tf, ring (ms) "
              "| Tf, stage bench (ms) |", "|" + "---|" * 10]
    lines = []
    for condition, figures in results.items():
        if isinstance(figures, Exception):
            rows.append(f"| {condition} | failed: {figures} |")
            continue
        shown = ", ".join(f"{value:.2f}" for value in figures["periods_ms"]) or "none"
        lines.append(f"{condition}: periods {shown} ms")
        low = min(figures[f"{name}_min"] for name in OUTPUTS)
        high = max(figures[f"{name}_max"] for name in OUTPUTS)
        if "period_ms" not in figures:
            rows.append(
                f"| {condition} | {figures['op_out1']:.4f} | {figures['op_n1_xs1']:.4f} "
                f"| {figures['op_n2_xs1']:.4f} | {figures['kick_mv']:.3f} | {figures['edges']} | none | none "
                f"| {low:.3f} to {high:.3f} | no |")
            continue
        rows.append(
            f"| {condition} | {figures['op_out1']:.4f} | {figures['op_n1_xs1']:.4f} "
            f"| {figures['op_n2_xs1']:.4f} | {figures['kick_mv']:.3f} | {figures['edges']} "
            f"| {figures['settled_after']} | {figures['period_ms']:.2f} | {low:.3f} to {high:.3f} "
            f"| {'yes' if oscillates(figures) else 'no'} |")
        error = against_stage(figures)
        stages.append(
            f"| {condition} | {figures['period_ms']:.2f} | {STAGES * figures['td_ms']:.2f} "
            f"| {error['td'] * 100:+.2f} | {STAGES * figures['delay_ms']:.2f} | {error['td_tf'] * 100:+.2f} "
            f"| {figures['td_ring_ms']:.2f} | {figures['td_ms']:.2f} | {figures['tf_ring_ms']:.3f} "
            f"| {figures['tf_ms']:.3f} |")
    return "\n".join(rows) + "\n\n" + "\n".join(stages) + "\n\n" + "\n".join(lines)


def sweep_report(results):
    bound = stage.limits()
    rows = ["| Condition | R2, ring | R2, stage estimate | Gain, ring (%/V) | Gain, stage estimate (%/V) "
            "| Gain difference (%) | f at 0.5 VDD, ring (Hz) | f, stage estimate (Hz) | f difference (%) "
            "| Ring misses |", "|" + "---|" * 10]
    points = ["| Condition | VCON/VDD | Periods before settling | Period, ring (ms) | 3 (Td + Tf) (ms) "
              "| Difference (%) |", "|" + "---|" * 6]
    for condition, result in results.items():
        if isinstance(result, Exception):
            rows.append(f"| {condition} | failed: {result} |")
            continue
        ring, estimate = result["ring"], result["stage"]
        misses = [name for name, missed in (("linearity", ring["r2"] < bound["r2"]),
                                            ("gain", ring["gain_pct_per_v"] < bound["gain"])) if missed]
        rows.append(
            f"| {condition} | {ring['r2']:.4f} | {estimate['r2']:.4f} | {ring['gain_pct_per_v']:.1f} "
            f"| {estimate['gain_pct_per_v']:.1f} "
            f"| {(estimate['gain_pct_per_v'] / ring['gain_pct_per_v'] - 1) * 100:+.1f} "
            f"| {ring['fcentre']:.4f} | {estimate['fcentre']:.4f} "
            f"| {(estimate['fcentre'] / ring['fcentre'] - 1) * 100:+.2f} | {', '.join(misses) or 'none'} |")
        for point, figures in result["points"].items():
            period, delay = figures["period_ms"], STAGES * figures["delay_ms"]
            points.append(f"| {condition} | {stage.FRACTIONS[point - 1]:.1f} | {figures['settled_after']} "
                          f"| {period:.2f} | {delay:.2f} | {(delay / period - 1) * 100:+.2f} |")
    return "\n".join(rows) + "\n\n" + "\n".join(points)


def write_csv(results, path):
    """Each settled point of the sweep beside the stage bench's estimate, one row per point."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# Generated by python -m abbmatchcells.bench.ring --sweep --csv; do not edit."])
        writer.writerow(["condition", "vcon_v", "period_ms", "ring_hz", "td_ms", "tf_ms", "estimate_hz",
                         "settled_after"])
        for condition, result in results.items():
            if isinstance(result, Exception):
                continue
            vdd = lookup(condition)[2]
            for point, figures in result["points"].items():
                writer.writerow([condition, f"{stage.FRACTIONS[point - 1] * vdd:.3f}",
                                 f"{figures['period_ms']:.4f}", f"{1e3 / figures['period_ms']:.5f}",
                                 f"{figures['td_ms']:.4f}", f"{figures['tf_ms']:.4f}",
                                 f"{1e3 / (STAGES * figures['delay_ms']):.5f}", figures["settled_after"]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.ring")
    parser.add_argument("conditions", nargs="*", choices=[[]] + list(stage.CONDITIONS),
                        help="conditions to run (default: the five process corners)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(spice.RUNS / "ring"), help="run folder")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: one for each core)")
    parser.add_argument("--sweep", action="store_true",
                        help="run the settled ring at the seven VCON points and fit it beside the stage estimate")
    parser.add_argument("--csv", help="with --sweep, also write each point's figures to this file")
    options = parser.parse_args(argv)
    if options.csv and not options.sweep:
        parser.error("--csv needs --sweep")
    try:
        sizes = delay_stage.load(options.sizes)
        if options.sweep:
            results = sweep(options.conditions or None, sizes, options.folder, options.workers)
        else:
            results = run_corners(options.conditions or None, sizes, options.folder, options.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 2

    if options.sweep:
        print(sweep_report(results))
        if options.csv:
            write_csv(results, options.csv)
        failed = [condition for condition, result in results.items() if isinstance(result, Exception)]
        for condition in failed:
            print(f"ring: {condition} failed: {results[condition]}", file=sys.stderr)
        return 1 if failed else 0

    print(report(results))
    failed = 0
    for condition, figures in results.items():
        if isinstance(figures, Exception):
            print(f"ring: {condition} failed: {figures}", file=sys.stderr)
        elif not oscillates(figures):
            print(f"ring: {condition} does not oscillate from rest", file=sys.stderr)
        elif not estimates(figures):
            print(f"ring: {condition}: the stage bench's Td is more than {ESTIMATE * 100:g} % "
                  f"from a third of the ring's period", file=sys.stderr)
        else:
            continue
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
