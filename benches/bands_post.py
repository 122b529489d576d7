#!/usr/bin/env python3
"""Tuning band figures"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import bands, post  # noqa: E402
from qpll.measure import frequency, read_wrdata  # noqa: E402

CODES = range(16)
POINTS = {code: ["0", "1"] for code in CODES}
POINTS[7] = POINTS[8] = ["0", "0.25", "0.5", "0.75", "1"]
STEP_CODES = (7, 8)

# Amplitude settles within the first 2.4 ns, which the deck does not store
START = 2.5e-9
STOP = 3.7e-9


def point(run, code, vsel):
    data = read_wrdata(run / f"bands_{code}_{vsel}.txt", ("osc_i", "vctrl_level"), until=STOP)
    return float(np.mean(data["vctrl_level"])), frequency(data["time"], data["osc_i"], 0.0, START)


def main():
    run = post.run_folder()

    # Read the ends of codes 7 and 8 alone where the deck ran the top bit's step only
    step_only = float(os.environ.get("SIGNOFF_STEP_ONLY", "0"))
    if step_only not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_STEP_ONLY is {step_only:g}, not 0 or 1")
    if step_only == 1.0:
        table = [(code, *point(run, code, vsel)) for code in STEP_CODES for vsel in ("0", "1")]
        share = bands.overlaps(bands.ends(bands.curves(table)))[STEP_CODES[0]]
        print(f"  codes {STEP_CODES[0]} and {STEP_CODES[1]}: overlap {share:.1f} %")
        post.report([("overlap_min_pct", share, ".2f")])
        return

    # Read every point
    table = [(code, *point(run, code, vsel)) for code in CODES for vsel in POINTS[code]]
    curves = bands.curves(table)
    band_ends = bands.ends(curves)
    for code, (vctrl, f) in curves.items():
        chord = (f[-1] - f[0]) / (vctrl[-1] - vctrl[0])
        print(f"  code {code:2d}: {f[0] / 1e9:.4f} GHz at {vctrl[0]:.3f} V, {f[-1] / 1e9:.4f} GHz at {vctrl[-1]:.3f} V, "
              f"Kvco {chord / 1e6:.0f} MHz/V")

    # Show the slope inside the window where a code has inner points
    for code, v0, v1, gain in bands.slopes(curves):
        if len(POINTS[code]) > 2:
            print(f"  code {code}: Kvco {gain / 1e6:.0f} MHz/V from {v0:.3f} to {v1:.3f} V")
    for code, share in bands.overlaps(band_ends).items():
        print(f"  codes {code} and {code + 1}: overlap {share:.1f} %")

    # Write the curve
    with open(run / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_ghz"])
        for code, level, f in sorted(table):
            writer.writerow([code, f"{level:.4f}", f"{f / 1e9:.6f}"])
    print(f"  wrote {run / 'bands.csv'}")

    found = bands.summary(table)
    post.report([
        ("f_low_ghz", found["f_low"] / 1e9, ".4f"),
        ("f_high_ghz", found["f_high"] / 1e9, ".4f"),
        ("overlap_min_pct", found["overlap_min_pct"], ".2f"),
        ("kvco_min_mhz_per_v", found["kvco_min"] / 1e6, ".1f"),
        ("kvco_max_mhz_per_v", found["kvco_max"] / 1e6, ".1f"),
    ])


if __name__ == "__main__":
    post.run(main, "bands_post")
