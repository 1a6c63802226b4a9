# VCO tuning curves and row table from a signoff run

import argparse
import csv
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


def read(path):
    """Every value of the run as {row: {corner: [values in printed order]}}."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError(f"{path}: no row, where and value columns with data")
    values = {}
    for record in rows:
        where = record["where"].strip()
        match = WHERE.match(where)
        corner = match.group(1) if match else where
        values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def table(values):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, (heading, shown) in ROWS.items():
        cells = []
        for corner in CORNERS:
            found = values.get(row, {}).get(corner)
            cells.append(shown.format(max(found) if row.endswith("current") else found[0]) if found else "")
        if any(cells):
            lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(values, shares, out):
    figure, panels = plt.subplots(1, len(CURVES), figsize=(10, 4))
    for axes, (row, vdd) in zip(panels, CURVES.items()):
        for corner in CORNERS:
            found = values.get(row, {}).get(corner)
            if not found:
                continue
            if len(found) != len(shares):
                raise ValueError(f"{row} at {corner}: {len(found)} values for {len(shares)} sweep points")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_vco.py")
    parser.add_argument("--values", default="build/signoff/abbmatchcells/spec/values.csv",
                        help="spec/values.csv of a signoff run")
    parser.add_argument("--out", default="doc/vco.png", help="picture to write")
    parser.add_argument("--table", action="store_true", help="also print the rows at each corner")
    options = parser.parse_args(argv)
    try:
        values = read(options.values)
        shares = vco.bench_params(vco.BENCHES["sweep"])["shares"]
        plot(values, shares, options.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    if options.table:
        print(table(values))
    print(f"plot: {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
