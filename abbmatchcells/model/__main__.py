# Hand model of the ring's period, as a table

import argparse
import sys

from .. import conditions
from . import capacitance, fit, period


def table(name, result):
    stage = result["points"][0]
    line = result["line"]
    lines = [f"\n{name}: VBN {stage['vbn']:.4f} V, VBP {stage['vbp']:.4f} V, reference {stage['i_ref'] * 1e12:.3f} pA, "
             f"VBP branch {stage['i_vbp'] * 1e12:.3f} pA, trip level {stage['trip_v']:.3f} V at "
             f"{stage['i_trip'] * 1e12:.2f} pA, S2 {stage['s2']:.3f} V\n",
             "| VCON (V) | Period (ms) | Frequency (Hz) | Td (ms) | Tf (ms) | Sink at VDD (pA) | Sink at the trip (pA) "
             "| Ring current (nA) |", "|" + "---|" * 8]
    for point in result["points"]:
        lines.append(f"| {point['vcon']:.3f} | {point['period'] * 1e3:.2f} | {1 / point['period']:.4f} "
                     f"| {point['td'] * 1e3:.2f} | {point['tf'] * 1e3:.3f} | {point['i_sink_top'] * 1e12:.3f} "
                     f"| {point['i_sink_trip'] * 1e12:.3f} | {point['i_ring'] * 1e9:.4f} |")
    lines.append(f"\nR2 {line['r2']:.4f}, gain {line['gain_pct_per_v']:.1f} %/V, "
                 f"{line['fcentre']:.4f} Hz at {result['vdd'] / 2:g} V; period bound {result['bound'] * 1e3:.1f} ms, "
                 f"{result['bound_mismatch'] * 1e3:.1f} ms for a mismatch run")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.model",
                                     description="the hand model's period at the seven VCON points")
    parser.add_argument("conditions", nargs="*", help=f"conditions: {', '.join(conditions.MODELLED)} (default: tt)")
    options = parser.parse_args(argv)
    try:
        fits, curves = fit.load(), capacitance.load()
        for name in options.conditions or ["tt"]:
            conditions.lookup(name)
            result = period.figures(name, fits, curves)
            print(table(name, result))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
