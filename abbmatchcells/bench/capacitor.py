# Timing capacitor study at every corner

import argparse
import pathlib
import re
import sys

from .. import spice
from ..blocks import delay_stage
from . import fit

DECK = spice.ROOT / "benches" / "capacitor.sp"
POINTS = 7
GATES = 11
FRACTIONS = tuple(round(0.1 + 0.1 * k, 1) for k in range(1, POINTS + 1))
GATE_FRACTIONS = tuple(round(0.1 * g, 1) for g in range(GATES))


def deck(w, l, process, temp=27, vdd=1.8):
    body = DECK.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^(XCAP .*) w=\S+ l=\S+$", rf"\g<1> w={w:g} l={l:g}", body, count=1, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK}: no XCAP line with w= and l= at its end")
    return "\n".join([f"timing capacitor, {process}, {temp:g} C, {vdd:g} V",
                      spice.header(process, temp, vdd).rstrip(), body])


def collect(found, label):
    """Capacitance in fF as {(VCON share, gate share): value}; a missing one fails."""
    table = {}
    for k, fraction in enumerate(FRACTIONS, start=1):
        for g, gate in enumerate(GATE_FRACTIONS):
            key = f"c_ff_p{k}_g{g}"
            if key not in found:
                raise spice.SimulationError(f"capacitor {label}: no {key} in the log")
            table[(fraction, gate)] = found[key]
    return table


def run(w, l, conditions=None, folder=None, workers=None):
    conditions = conditions or [(process, 27, 1.8) for process in spice.CORNERS]
    folder = pathlib.Path(folder or spice.RUNS / "capacitor")
    jobs = [(deck(w, l, *condition), folder / "_".join(f"{value:g}" if not isinstance(value, str)
                                                      else value for value in condition))
            for condition in conditions]
    results = {}
    for condition, found in zip(conditions, spice.run_many(jobs, workers=workers, label="capacitor")):
        label = f"{condition[0]} {condition[1]:g} C {condition[2]:g} V"
        results[condition] = found if isinstance(found, Exception) else collect(found, label)
    return results


def report(results, vdd=1.8):
    lines = []
    for (process, temp, supply), table in results.items():
        lines.append(f"\n{process}, {temp:g} C, {supply:g} V: capacitance in fF, gate (node) voltage down, VCON across\n")
        if isinstance(table, Exception):
            lines.append(f"failed: {table}")
            continue
        lines.append("| Gate (V) | " + " | ".join(f"{f * supply:.2f} V" for f in FRACTIONS) + " |")
        lines.append("|---|" + "---|" * POINTS)
        for gate in reversed(GATE_FRACTIONS):
            cells = [f"{table[(f, gate)]:.2f}" for f in FRACTIONS]
            lines.append(f"| {gate * supply:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def by_difference(table, vdd=1.8):
    """Capacitance against gate-to-VCON voltage, and the largest spread between
    points of equal difference (the device is a function of that difference alone)."""
    groups = {}
    for (fraction, gate), value in table.items():
        difference = round((gate - fraction) * vdd, 3)
        groups.setdefault(difference, []).append(value)
    curve = {difference: sum(values) / len(values) for difference, values in sorted(groups.items())}
    spread = max(max(values) - min(values) for values in groups.values())
    return curve, spread


def summary(results, vdd=1.8):
    curves = {}
    lines = ["| Gate - VCON (V) | " + " | ".join(f"{c[0]}" for c in results) + " |",
             "|---|" + "---|" * len(results)]
    spreads = []
    for condition, table in results.items():
        if isinstance(table, Exception):
            raise table
        curves[condition], spread = by_difference(table, vdd)
        spreads.append(f"{condition[0]} {spread:.3f} fF")
    for difference in next(iter(curves.values())):
        lines.append(f"| {difference:+.2f} | " + " | ".join(f"{curve[difference]:.2f}" for curve in curves.values()) + " |")
    lines.append("")
    lines.append("Largest spread between points of equal gate-to-VCON voltage: " + ", ".join(spreads))
    return "\n".join(lines)


def swing(curve, top, drop, vdd=1.8, steps=200):
    """Implied figures of a node discharged at constant current from top by drop.

    Td follows the mean capacitance over the gate voltages passed, read off the
    capacitance-against-difference curve by linear interpolation, so f is its
    inverse. Returns the fit of f against the seven VCON points.
    """
    points = sorted(curve.items())
    if drop <= 0 or top - drop < -1e-9:
        raise ValueError(f"the swing must lie between 0 and {top} V, not {drop}")

    def capacitance(difference):
        if not points[0][0] - 1e-9 <= difference <= points[-1][0] + 1e-9:
            raise ValueError(f"{difference:.3f} V is outside the study's range")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if difference <= x1 + 1e-12:
                return y0 + (y1 - y0) * (difference - x0) / (x1 - x0)
        return points[-1][1]

    vcon = [fraction * vdd for fraction in FRACTIONS]
    frequency = []
    for control in vcon:
        gates = [top - drop * k / steps for k in range(steps + 1)]
        values = [capacitance(gate - control) for gate in gates]
        mean = (sum(values) - (values[0] + values[-1]) / 2) / steps
        frequency.append(1 / mean)
    return fit.linear(vcon, frequency, 0.5 * vdd)


def swings(curve, vdd=1.8, drops=(0.01, 0.1, 0.3, 0.6, 0.9, 1.2, 1.35, 1.5)):
    lines = ["| Swing from VDD (V) | R2 | Gain (%/V) |", "|---|---|---|"]
    for drop in drops:
        figures = swing(curve, vdd, drop, vdd)
        lines.append(f"| {drop:.2f} | {figures['r2']:.4f} | {figures['gain_pct_per_v']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.capacitor")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file; the study takes c1's unit")
    parser.add_argument("--w", type=float, help="unit width in um (default: c1's)")
    parser.add_argument("--l", type=float, help="unit length in um (default: c1's)")
    parser.add_argument("--folder", default=str(spice.RUNS / "capacitor"), help="run folder")
    options = parser.parse_args(argv)
    try:
        unit = delay_stage.load(options.sizes)["capacitor"]["c1"]
        w = options.w or unit["w"]
        l = options.l or unit["l"]
        results = run(w, l, folder=options.folder)
    except (ValueError, spice.SimulationError) as error:
        print(f"capacitor: {error}", file=sys.stderr)
        return 2
    print(f"pfet_01v8 capacitor W/L {w:g}/{l:g} um, gate on the node, source, drain and well on VCON")
    print(report(results))
    print("\nAll corners, capacitance in fF against gate-to-VCON voltage\n")
    print(summary(results))
    tt = results.get(("tt", 27, 1.8))
    if tt is not None and not isinstance(tt, Exception):
        print("\ntt: a node discharged at constant current from VDD, capacitance alone\n")
        print(swings(by_difference(tt)[0]))
    return 1 if any(isinstance(table, Exception) for table in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
