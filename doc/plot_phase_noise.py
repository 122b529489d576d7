#!/usr/bin/env python3
"""Phase noise by source"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def read_table(path):
    """Offsets and one column of dBc/Hz a source from phase_noise.csv."""
    if not path.is_file():
        sys.exit(f"plot_phase_noise: {path}: no such file")
    lines = path.read_text().splitlines()
    names = lines[0].split(",") if lines else []
    if len(names) < 3 or names[0] != "offset_hz" or names[-1] != "total_dbc_hz":
        sys.exit(f"plot_phase_noise: {path}: the header is not offset_hz, sources, total_dbc_hz")
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError:
        sys.exit(f"plot_phase_noise: {path}: a value is not a number")
    if table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        sys.exit(f"plot_phase_noise: {path}: rows do not match the header")
    return table[:, 0], {name.removesuffix("_dbc_hz"): table[:, k] for k, name in enumerate(names) if k}


def main():
    parser = argparse.ArgumentParser(description="Plot phase noise by source from the jitter bench's table.")
    parser.add_argument("table", type=Path, help="phase_noise.csv written by benches/jitter.py")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "phase_noise.png")
    parser.add_argument("--title", default="Phase noise by source, slow corner (estimate from device noise)")
    args = parser.parse_args()

    # Read the table
    offsets, sources = read_table(args.table)
    print(f"plot_phase_noise: read {len(offsets)} offsets and {len(sources) - 1} sources from {args.table}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw every source and the total
    figure, axes = plt.subplots(figsize=(8, 5))
    for name, level in sources.items():
        if name == "total":
            axes.semilogx(offsets, level, color="black", linewidth=2.2, label="total")
        else:
            axes.semilogx(offsets, level, linewidth=1.2, label=name)
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("single-sideband phase noise (dBc/Hz)")
    axes.set_title(args.title, fontsize=10)
    axes.set_xlim(offsets[0], offsets[-1])
    top = float(np.max(sources["total"]))
    axes.set_ylim(top - 80, top + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    print(f"plot_phase_noise: wrote {args.out}")


if __name__ == "__main__":
    main()
