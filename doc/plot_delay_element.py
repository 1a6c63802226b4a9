# Ring frequency against VCON

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = {"tt": "k-o", "ff": "r-s", "ss": "b-^", "fs": "g-v", "sf": "m-D",
          "tt_85c": "C1--o", "tt_0v9": "C5--s"}
COLOURS = {"tt": "k", "ff": "r", "ss": "b", "fs": "g", "sf": "m"}


def read(path, column):
    rows = [row for row in csv.reader(open(path)) if row and not row[0].startswith("#")]
    if len(rows) < 2 or "condition" not in rows[0] or column not in rows[0]:
        raise ValueError(f"{path}: no condition and {column} columns with data")
    curves = {}
    for row in rows[1:]:
        record = dict(zip(rows[0], row))
        curves.setdefault(record["condition"], []).append((float(record["vcon_v"]), float(record[column])))
    return curves


def plot(curves, rings, out):
    figure, (absolute, relative) = plt.subplots(1, 2, figsize=(10, 4))

    # estimate, and the estimate against the condition's own 0.5 VDD point
    middles = {}
    for condition, values in curves.items():
        vdd = values[-1][0] / 0.8
        middle = values[len(values) // 2][1]
        middles[condition] = middle
        shares = [vcon / vdd for vcon, _ in values]
        absolute.plot(shares, [hz for _, hz in values], STYLES.get(condition, "-o"), label=condition, markersize=4)
        relative.plot(shares, [hz / middle for _, hz in values], STYLES.get(condition, "-o"),
                      label=condition, markersize=4)

    # settled ring, on the same scale as its corner's estimate
    for condition, values in rings.items():
        vdd = values[-1][0] / 0.8
        shares = [vcon / vdd for vcon, _ in values]
        colour = COLOURS.get(condition, "C7")
        absolute.plot(shares, [hz for _, hz in values], "x", color=colour, markersize=8)
        if condition in middles:
            relative.plot(shares, [hz / middles[condition] for _, hz in values], "x", color=colour, markersize=8)
    if rings:
        relative.plot([], [], "kx", markersize=8, label="settled ring")

    absolute.set_yscale("log")
    absolute.set_ylabel("frequency (Hz)")
    relative.set_ylabel("f / estimate at 0.5 VDD")
    for axes in (absolute, relative):
        axes.set_xlabel("VCON / VDD")
        axes.grid(True, which="both", alpha=0.3)
    relative.legend(loc="upper left", fontsize=8)
    figure.suptitle("Delay element: 1 / (3 (Td + Tf)) of one stage (lines) and the settled ring of three (crosses)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_delay_element.py")
    parser.add_argument("--csv", default="doc/delay_element.csv", help="figures from the stage bench")
    parser.add_argument("--ring", help="figures from the ring sweep, drawn over the estimate")
    parser.add_argument("--out", default="doc/delay_element.png", help="picture to write")
    options = parser.parse_args(argv)
    try:
        curves = read(options.csv, "ring_hz")
        rings = read(options.ring, "ring_hz") if options.ring else {}
    except (OSError, ValueError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    plot(curves, rings, options.out)
    print(f"plot: {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
