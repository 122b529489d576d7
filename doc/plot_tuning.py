#!/usr/bin/env python3
"""Tuning curves of the QVCO"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import loop  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the 16 tuning bands of a loop parameter file.")
    parser.add_argument("params", type=Path, help="loop_params.txt written by the model bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "tuning_curves.png")
    parser.add_argument("--run", default="", help="the run that made the file, for the title")
    args = parser.parse_args()

    # Read the curve of each band
    try:
        found = loop.read_params(args.params)
    except MeasureError as error:
        sys.exit(f"plot_tuning: {error}")
    curves = found["curves"]
    if len(curves) != 16:
        sys.exit(f"plot_tuning: {args.params} holds {len(curves)} bands, not 16")
    print(f"plot_tuning: read {sum(len(v) for v, _ in curves.values())} points of 16 bands at {found['corner']}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw one line a band, with the target band of 6.24 to 6.56 GHz shaded
    figure, axes = plt.subplots(figsize=(8, 5))
    colours = plt.get_cmap("viridis")
    for band, (vctrl, f) in sorted(curves.items()):
        axes.plot(vctrl, f / 1e9, marker="o", markersize=3, color=colours(band / 15), label=str(band))
    axes.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axes.axvline(found["vmid_v"], color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    title = f"QVCO tuning bands, {found['corner']}" + (f", {args.run}" if args.run else "")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", ncol=1, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(args.out, dpi=150)
    print(f"plot_tuning: wrote {args.out}")


if __name__ == "__main__":
    main()
