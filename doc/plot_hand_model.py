# Hand model against the settled ring

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = {"tt": "k", "ff": "r", "ss": "b", "fs": "g", "sf": "m", "tt_85c": "C1", "tt_m20c": "C0"}
LOW_SUPPLY = "--"


def read(path):
    rows = [row for row in csv.reader(open(path)) if row and not row[0].startswith("#")]
    needed = {"condition", "vcon_v", "model_ms", "ring_ms"}
    if len(rows) < 2 or not needed <= set(rows[0]):
        raise ValueError(f"{path}: no {', '.join(sorted(needed))} columns with data")
    curves = {}
    for row in rows[1:]:
        record = dict(zip(rows[0], row))
        curves.setdefault(record["condition"], []).append(
            (float(record["vcon_v"]), float(record["model_ms"]), float(record["ring_ms"])))
    return curves


def plot(curves, out):
    figure, (absolute, ratio) = plt.subplots(1, 2, figsize=(10, 4))
    for condition, values in curves.items():
        vdd = values[-1][0] / 0.8
        shares = [vcon / vdd for vcon, _, _ in values]
        corner, _, supply = condition.partition("_")
        colour = STYLES.get(condition, STYLES.get(corner, "C7"))
        line = LOW_SUPPLY if supply == "0v9" else "-"
        absolute.plot(shares, [1e3 / model for _, model, _ in values], line, color=colour, label=condition)
        absolute.plot(shares, [1e3 / ring for _, _, ring in values], "x", color=colour, markersize=7)
        ratio.plot(shares, [model / ring for _, model, ring in values], line, marker="o", color=colour,
                   markersize=3, label=condition)
    for limit in (1 / 1.5, 1.5):
        ratio.axhline(limit, color="k", linestyle=":", linewidth=1)
    absolute.set_yscale("log")
    absolute.set_ylabel("frequency (Hz)")
    ratio.set_ylabel("model period / ring period")
    ratio.set_ylim(0.6, 1.6)
    for axes in (absolute, ratio):
        axes.set_xlabel("VCON / VDD")
        axes.grid(True, which="both", alpha=0.3)
    ratio.legend(loc="upper left", fontsize=7, ncol=2)
    figure.suptitle("Hand model (lines, dashed at VDD 0.9 V) against the settled ring of three stages (crosses); "
                    "dotted: a factor of 1.5", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_hand_model.py")
    parser.add_argument("--csv", default="doc/hand_model.csv", help="figures from make model-check")
    parser.add_argument("--out", default="doc/hand_model.png", help="picture to write")
    options = parser.parse_args(argv)
    try:
        curves = read(options.csv)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    plot(curves, options.out)
    print(f"plot: {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
