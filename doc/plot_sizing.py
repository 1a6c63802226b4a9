# Sizing study: the score of every trial

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEPS = ("area", "model", "stage", "corner", "ring")
# failed trials are drawn on this line, under every score
FLOOR = -3.0
MARKERS = {"complete": ("o", "k"), "pruned": ("v", "C1"), "failed": ("x", "r")}


def read(path):
    rows = [row for row in csv.reader(open(path)) if row and not row[0].startswith("#")]
    needed = {"trial", "state", "score"} | {f"{step}_score" for step in STEPS}
    if len(rows) < 2 or not needed <= set(rows[0]):
        raise ValueError(f"{path}: no {', '.join(sorted(needed))} columns with data")
    trials = []
    for row in rows[1:]:
        record = dict(zip(rows[0], row))
        if record["state"] not in MARKERS:
            raise ValueError(f"{path}: trial {record['trial']} has the unknown state {record['state']!r}")
        reached = [float(record[f"{step}_score"]) for step in STEPS if record[f"{step}_score"]]
        trials.append((int(record["trial"]), record["state"], reached[-1] if reached else None))
    return trials


def plot(trials, out):
    figure, axes = plt.subplots(figsize=(9, 4))
    for state, (marker, colour) in MARKERS.items():
        chosen = [(number, FLOOR if state == "failed" or score is None else max(score, FLOOR))
                  for number, found, score in trials if found == state]
        if chosen:
            axes.plot(*zip(*chosen), marker, color=colour, linestyle="none", label=state)

    # draw the best finished score so far
    best, line = None, []
    for number, state, score in trials:
        if state == "complete" and score is not None:
            best = score if best is None else max(best, score)
        if best is not None:
            line.append((number, best))
    if line:
        axes.step(*zip(*line), where="post", color="C0", label="best so far")
    axes.axhline(0, color="C7", linewidth=0.8)
    axes.set_xlabel("trial")
    axes.set_ylabel("least normalised margin at the last step reached")
    axes.set_ylim(FLOOR - 0.2, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.suptitle("Sizing study: failed trials on the bottom line (scored -100)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot: {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_sizing.py")
    parser.add_argument("--csv", default="doc/sizing_trials.csv", help="trials written by the sizing report")
    parser.add_argument("--out", default="doc/sizing.png", help="picture to write")
    options = parser.parse_args(argv)
    try:
        trials = read(options.csv)
    except (OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"plot: read {len(trials)} trials from {options.csv}")
    plot(trials, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
