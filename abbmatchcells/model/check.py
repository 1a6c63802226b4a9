# Hand model against the settled ring

import argparse
import csv
import sys

from .. import conditions, spice
from ..bench import compare, ring
from ..bench import fit as linefit
from ..blocks import delay_stage
from . import period

FACTOR = 1.5
POINT = ring.POINT


def ratio(model, ngspice):
    """The model's period over ngspice's."""
    return compare.positive("the model's period", model) / compare.positive("ngspice's period", ngspice)


def agrees(model, ngspice, factor=FACTOR):
    """Whether the model's period lies within a factor of ngspice's, either way."""
    if compare.positive("factor", factor) < 1:
        raise ValueError(f"factor must be at least 1, not {factor!r}")
    value = ratio(model, ngspice)
    return 1 / factor <= value <= factor


def run(names=None, points=None, sizes=None, folder=None, workers=None, fits=None, curves=None):
    """The model and the settled ring at each condition and VCON point.

    Returns {(condition, point): {"model": delays, "ring": figures or error}}.
    """
    names = list(names or conditions.MODELLED)
    points = list(points or range(1, period.POINTS + 1))
    sizes = sizes or delay_stage.load()
    models = {}
    for name in names:
        stage = period.Stage(name, fits, curves, sizes)
        for point in points:
            models[(name, point)] = stage.delays(period.FRACTIONS[point - 1])
        print(f"model-check: model at {name} done", file=sys.stderr, flush=True)
    expected = {pair: figures["period"] for pair, figures in models.items()}
    rings = ring.run_points(list(models), sizes, folder or spice.RUNS / "model_check", workers, expected)
    return {pair: {"model": models[pair], "ring": rings[pair]} for pair in models}


def outside(results, factor=FACTOR):
    """Every point whose ring failed or whose model lies outside the factor."""
    missed = []
    for (name, point), result in results.items():
        figures = result["ring"]
        if isinstance(figures, Exception) or "period_ms" not in figures:
            missed.append((name, point, f"no settled ring: {figures if isinstance(figures, Exception) else 'no period'}"))
        elif not agrees(result["model"]["period"] * 1e3, figures["period_ms"], factor):
            missed.append((name, point, f"ratio {ratio(result['model']['period'] * 1e3, figures['period_ms']):.3f}"))
    return missed


def fits_by_condition(results):
    """Each condition's line fit of the model and of the ring over its points."""
    lines = {}
    for name in dict.fromkeys(name for name, _ in results):
        pairs = [(point, result) for (other, point), result in results.items() if other == name]
        if len(pairs) < 3 or any(isinstance(result["ring"], Exception) or "period_ms" not in result["ring"]
                                 for _, result in pairs):
            continue
        vdd = conditions.lookup(name)[2]
        vcon = [result["model"]["vcon"] for _, result in pairs]
        model = linefit.linear(vcon, [1 / result["model"]["period"] for _, result in pairs], vdd / 2)
        settled = linefit.linear(vcon, [1e3 / result["ring"]["period_ms"] for _, result in pairs], vdd / 2)
        lines[name] = (model, settled)
    return lines


def report(results, factor=FACTOR):
    rows = ["| Condition | VCON/VDD | Model period (ms) | Ring period (ms) | Model / ring | Td, model (ms) "
            "| Td, ring (ms) | Tf, model (ms) | Tf, ring (ms) | Bound (ms) | Current, model (nA) "
            "| Current, ring (nA) |", "|" + "---|" * 12]
    for (name, point), result in results.items():
        model, figures = result["model"], result["ring"]
        cells = [name, f"{period.FRACTIONS[point - 1]:.1f}", f"{model['period'] * 1e3:.2f}"]
        if isinstance(figures, Exception) or "period_ms" not in figures:
            rows.append("| " + " | ".join(cells) + f" | failed: {figures if isinstance(figures, Exception) else 'no period'} |")
            continue
        cells += [f"{figures['period_ms']:.2f}", f"{ratio(model['period'] * 1e3, figures['period_ms']):.3f}",
                  f"{model['td'] * 1e3:.2f}", f"{figures['td_ring_ms']:.2f}", f"{model['tf'] * 1e3:.3f}",
                  f"{figures['tf_ring_ms']:.3f}", f"{figures['bound_ms']:.1f}", f"{model['i_ring'] * 1e9:.4f}",
                  f"{figures['iavg_na']:.4f}"]
        rows.append("| " + " | ".join(cells) + " |")
    lines = ["| Condition | R2, model | R2, ring | Gain, model (%/V) | Gain, ring (%/V) |", "|---|---|---|---|---|"]
    for name, (model, settled) in fits_by_condition(results).items():
        lines.append(f"| {name} | {model['r2']:.4f} | {settled['r2']:.4f} | {model['gain_pct_per_v']:.1f} "
                     f"| {settled['gain_pct_per_v']:.1f} |")
    missed = outside(results, factor)
    tail = [f"Points outside a factor of {factor:g}: " + (", ".join(f"{name} at {period.FRACTIONS[point - 1]:.1f} VDD "
                                                                  f"({why})" for name, point, why in missed) or "none")]
    return "\n".join(rows) + "\n\n" + "\n".join(lines) + "\n\n" + "\n".join(tail)


def write_csv(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# Generated by python -m abbmatchcells.model.check --csv; do not edit."])
        writer.writerow(["condition", "vcon_v", "model_ms", "ring_ms", "ratio", "td_model_ms", "td_ring_ms",
                         "tf_model_ms", "tf_ring_ms", "bound_ms", "trip_v", "i_model_na", "i_ring_na"])
        for (name, point), result in results.items():
            model, figures = result["model"], result["ring"]
            if isinstance(figures, Exception) or "period_ms" not in figures:
                continue
            writer.writerow([name, f"{model['vcon']:.3f}", f"{model['period'] * 1e3:.3f}",
                             f"{figures['period_ms']:.3f}", f"{ratio(model['period'] * 1e3, figures['period_ms']):.4f}",
                             f"{model['td'] * 1e3:.3f}", f"{figures['td_ring_ms']:.3f}", f"{model['tf'] * 1e3:.4f}",
                             f"{figures['tf_ring_ms']:.4f}", f"{figures['bound_ms']:.2f}", f"{model['trip_v']:.4f}",
                             f"{model['i_ring'] * 1e9:.5f}", f"{figures['iavg_na']:.5f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.model.check")
    parser.add_argument("conditions", nargs="*", help=f"conditions: {', '.join(conditions.MODELLED)} (default: all)")
    parser.add_argument("--points", type=int, nargs="*", help="VCON points 1 to 7 (default: all)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(spice.RUNS / "model_check"), help="run folder")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: one for each core)")
    parser.add_argument("--csv", help="also write each point's figures to this file")
    options = parser.parse_args(argv)
    try:
        for name in options.conditions:
            conditions.lookup(name)
        for point in options.points or []:
            if not 1 <= point <= period.POINTS:
                raise ValueError(f"a VCON point is 1 to {period.POINTS}, not {point}")
        results = run(options.conditions or None, options.points or None, delay_stage.load(options.sizes),
                      options.folder, options.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"model-check: {error}", file=sys.stderr)
        return 2
    print(report(results))
    if options.csv:
        write_csv(results, options.csv)
    failed = [pair for pair, result in results.items() if isinstance(result["ring"], Exception)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
