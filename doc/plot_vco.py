# VCO tuning curves and row tables from a signoff run

import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from abbmatchcells.bench import vco  # noqa: E402

CORNERS = ("tt", "ff", "ss", "fs", "sf")
STYLES = {"tt": "k", "ff": "r", "ss": "b", "fs": "g", "sf": "m"}
CURVES = {"tuning_curve": 1.8, "low_supply_tuning_curve": 0.9}
STAGES = 3
# a corner, then any condition or statistic ("ff vdd=0.9", "tt, sigma/mean of 40 samples")
WHERE = re.compile(r"^(tt|ff|ss|fs|sf)(?=$|[ ,])")

# row: the heading and how a corner's values are shown
ROWS = {
    "frequency_linearity": ("R2 at 1.8 V", "{:.4f}"),
    "tuning_gain": ("Tuning gain at 1.8 V (%/V)", "{:.1f}"),
    "supply_current": ("Supply current at 1.8 V, highest of 7 points (nA)", "{:.4f}"),
    "frequency_spread": ("Frequency spread, sigma/mean of 40 samples", "{:.4f}"),
    "peak_supply_current": ("Peak supply current at 1.8 V (nA)", "{:.3f}"),
    "centre_frequency": ("Frequency at 0.5 VDD, 1.8 V (Hz)", "{:.3f}"),
    "low_supply_linearity": ("R2 at 0.9 V", "{:.4f}"),
    "low_supply_gain": ("Tuning gain at 0.9 V (%/V)", "{:.1f}"),
    "low_supply_current": ("Supply current at 0.9 V, highest of 7 points (nA)", "{:.4f}"),
}

# row: the heading of its stage 1 / 2 / 3 cell
PHASES = {
    "phase_timing_current": "Timing, average at 1.8 V",
    "phase_timing_peak_current": "Timing, peak at 1.8 V",
    "phase_reset_current": "Reset, average at 1.8 V",
    "phase_reset_peak_current": "Reset, peak at 1.8 V",
    "phase_edge_current": "Edges, average at 1.8 V",
    "phase_edge_peak_current": "Edges, peak at 1.8 V",
    "low_supply_phase_timing_current": "Timing, average at 0.9 V",
    "low_supply_phase_reset_current": "Reset, average at 0.9 V",
    "low_supply_phase_edge_current": "Edges, average at 0.9 V",
}


def read(path):
    """Every value of the run as {row: {corner: [values in printed order]}}."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError(f"{path}: no row, where and value columns with data")
    values = {}
    for line, record in enumerate(rows, start=2):
        if None in (record["row"], record["where"], record["value"]):
            raise ValueError(f"{path} line {line}: fewer fields than the header")
        try:
            value = float(record["value"])
        except ValueError:
            raise ValueError(f"{path} line {line}: value {record['value']!r} of {record['row']} is not a number") \
                from None
        where = record["where"].strip()
        match = WHERE.match(where)
        corner = match.group(1) if match else where
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def points(values, row, corner, count):
    """A corner's values of a row, None if it has none, refused if their count isn't the bench's."""
    found = values.get(row, {}).get(corner)
    if found and len(found) != count:
        raise ValueError(f"{row} at {corner}: {len(found)} values for {count} bench points")
    return found


def grid(title, lines):
    """A markdown table of (heading, cells) lines, leaving out lines with no cell."""
    text = [f"| {title} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    text += [f"| {heading} | " + " | ".join(cells) + " |" for heading, cells in lines if any(cells)]
    return "\n".join(text)


def hertz(value):
    """A frequency to four significant digits, keeping trailing zeros."""
    digits = 3 - math.floor(math.log10(abs(value))) if value and math.isfinite(value) else 3
    return f"{value:.{max(0, digits)}f}"


def cells(values, row, count, show):
    found = [points(values, row, corner, count) for corner in CORNERS]
    return [show(each) if each else "" for each in found]


def table(values):
    lines = []
    for row, (heading, shown) in ROWS.items():
        found = [values.get(row, {}).get(corner) for corner in CORNERS]
        lines.append((heading, [shown.format(max(each) if row.endswith("current") else each[0]) if each else ""
                                for each in found]))
    return grid("Row", lines)


def startup_table(values):
    return grid("Start-up", [("Whole periods after VDD ramps from 0 V",
                              cells(values, "startup", 1, lambda found: f"{found[0]:g}"))])


def supply_table(values, supplies):
    lines = [(f"Frequency at {vdd:g} V (Hz)",
              cells(values, "supply_curve", len(supplies), lambda found, index=index: hertz(found[index])))
             for index, vdd in enumerate(supplies)]
    lines.append(("Sensitivity at 1.8 V (%/V)",
                  cells(values, "supply_sensitivity", 1, lambda found: f"{found[0]:.1f}")))
    return grid("Supply, VCON 0.5 VDD", lines)


def temperature_table(values, temps):
    lines = [(f"Frequency at {temp:g} C (Hz)",
              cells(values, "temperature_curve", len(temps), lambda found, index=index: hertz(found[index])))
             for index, temp in enumerate(temps)]
    lines.append((f"Drift, {temps[0]:g} to {temps[-1]:g} C (%/C)",
                  cells(values, "temperature_drift", 1, lambda found: f"{found[0]:.2f}")))
    return grid("Temperature, VCON 0.5 VDD", lines)


def phase_table(values):
    lines = [(heading, cells(values, row, STAGES, lambda found: " / ".join(f"{each:.4f}" for each in found)))
             for row, heading in PHASES.items()]
    return grid("Stage 1 / 2 / 3 (nA)", lines)


def tables(values, supplies, temps):
    return "\n\n".join([table(values), startup_table(values), supply_table(values, supplies),
                        temperature_table(values, temps), phase_table(values)])


def corners(values, row, count):
    """Every corner's points of a row, refused if no corner has any."""
    found = {}
    for corner in CORNERS:
        each = points(values, row, corner, count)
        if each:
            found[corner] = each
        else:
            print(f"plot: no {row} at {corner}", file=sys.stderr)
    if not found:
        raise ValueError(f"no {row} at any corner")
    return found


def plot(values, shares, out):
    figure, panels = plt.subplots(1, len(CURVES), figsize=(10, 4))
    for axes, (row, vdd) in zip(panels, CURVES.items()):
        for corner, found in corners(values, row, len(shares)).items():
            axes.plot([share * vdd for share in shares], found, "-o", color=STYLES[corner], markersize=3,
                      label=corner)
        axes.set_title(f"VDD {vdd:g} V")
        axes.set_xlabel("VCON (V)")
        axes.set_ylabel("frequency (Hz)")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper left", fontsize=8)
    figure.suptitle("VCO on the schematic: the sweep bench's settled frequency at each control voltage")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_supply(values, supplies, temps, out):
    figure, panels = plt.subplots(1, 2, figsize=(10, 4))
    sweeps = (("supply_curve", supplies, "VDD (V)", "27 C"),
              ("temperature_curve", temps, "temperature (C)", "VDD 1.8 V"))
    for axes, (row, steps, label, title) in zip(panels, sweeps):
        for corner, found in corners(values, row, len(steps)).items():
            # refuse what a log axis would drop without a word
            if not all(math.isfinite(each) and each > 0 for each in found):
                raise ValueError(f"{row} at {corner}: {found} holds a frequency that is not above 0 Hz")
            axes.plot(steps, found, "-o", color=STYLES[corner], markersize=3, label=corner)
        axes.set_yscale("log")
        axes.set_title(f"{title}, VCON 0.5 VDD")
        axes.set_xlabel(label)
        axes.set_ylabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(loc="upper left", fontsize=8)
    figure.suptitle("VCO on the schematic: settled frequency against supply and temperature")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_vco.py")
    parser.add_argument("--values", default="build/signoff/abbmatchcells/spec/values.csv",
                        help="spec/values.csv of a signoff run")
    parser.add_argument("--out", default="doc/vco.png", help="tuning curves to write")
    parser.add_argument("--supply-out", default="doc/vco_supply.png", help="supply and temperature curves to write")
    parser.add_argument("--table", action="store_true", help="also print the rows at each corner")
    options = parser.parse_args(argv)
    try:
        values = read(options.values)
        print(f"plot: read {sum(len(each) for row in values.values() for each in row.values())} values "
              f"from {options.values}", file=sys.stderr)
        shares = vco.bench_params(vco.BENCHES["sweep"])["shares"]
        supplies = vco.bench_params(vco.BENCHES["supply"])["supplies"]
        temps = vco.bench_params(vco.BENCHES["temp"])["temps"]
        plot(values, shares, options.out)
        print(f"plot: {options.out}", file=sys.stderr)
        plot_supply(values, supplies, temps, options.supply_out)
        print(f"plot: {options.supply_out}", file=sys.stderr)
        text = tables(values, supplies, temps) if options.table else None
    except (OSError, ValueError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    if text:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
