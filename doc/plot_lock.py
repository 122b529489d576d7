#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import numpy as np


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: doc/plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]")
    folder, output = Path(arguments[0]), Path(arguments[1])
    title = arguments[2] if len(arguments) == 3 else f"Loop lock, {folder.name}"
    for name in ("lock_edges.csv", "lock_vctrl.csv"):
        if not (folder / name).is_file():
            sys.exit(f"plot_lock: {folder / name} is missing")
    edges = np.loadtxt(folder / "lock_edges.csv", delimiter=",", skiprows=1, ndmin=2)
    control = np.loadtxt(folder / "lock_vctrl.csv", delimiter=",", skiprows=1, ndmin=2)
    model = None
    if (folder / "lock_model.csv").is_file():
        model = np.loadtxt(folder / "lock_model.csv", delimiter=",", skiprows=1, ndmin=2)
        if len(model) != len(edges):
            sys.exit(f"plot_lock: {len(model)} model edges against {len(edges)} measured ones")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw phase error and control voltage on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(edges[:, 0] * 1e9, edges[:, 1] * 1e12, ".", markersize=2, label="transistors")

    # The model's edges are counted from the first measured edge
    if model is not None:
        top.plot((model[:, 0] + edges[0, 0]) * 1e9, model[:, 1] * 1e12, linewidth=0.8, label="model")
        top.legend(fontsize=8)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(control[:, 0] * 1e9, control[:, 1], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    top.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_lock: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
