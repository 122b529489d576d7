#!/usr/bin/env python3
"""Tuning curves of the QVCO from a bands.csv"""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description="Plot the 16 tuning bands of a bands.csv.")
    parser.add_argument("csv", type=Path, help="bands.csv written by benches/bands_post.py")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "tuning_curves.png")
    parser.add_argument("--run", default="", help="the run that made the table, for the title")
    args = parser.parse_args()

    # Read the curve of each code
    curves = defaultdict(list)
    try:
        with open(args.csv, newline="") as handle:
            for row in csv.DictReader(handle):
                curves[int(row["code"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_tuning: cannot read {args.csv} ({error})")
    if len(curves) != 16:
        sys.exit(f"plot_tuning: {args.csv} holds {len(curves)} codes, not 16")
    print(f"read {sum(len(points) for points in curves.values())} points of 16 codes")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plot_tuning: matplotlib is not installed")

    # Draw one line a code
    figure, axes = plt.subplots(figsize=(8, 5))
    colours = plt.get_cmap("viridis")
    for code in sorted(curves):
        points = sorted(curves[code])
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3,
                  color=colours(code / 15), label=str(code))
    axes.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("QVCO tuning bands" + (f", {args.run}" if args.run else ""), fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(title="band code", ncol=1, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(args.out, dpi=150)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
