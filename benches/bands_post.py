#!/usr/bin/env python3
"""Tuning band figures"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll.measure import MeasureError, frequency, read_wrdata  # noqa: E402

CODES = range(16)
EDGES = ["0", "1"]
INSIDE = {7: ["0", "0.25", "0.5", "0.75", "1"], 8: ["0", "0.25", "0.5", "0.75", "1"]}

# Amplitude settles within the first 3 ns, which the deck does not store
START = 3.2e-9


def point(run, code, vsel):
    data = read_wrdata(run / f"bands_{code}_{vsel}.txt")
    t = data["time"]
    if t[-1] < 4.9e-9:
        raise MeasureError(f"code {code}, vsel {vsel}: the run ended at {t[-1] * 1e9:.2f} ns")
    level = float(np.mean(data["vctrl_level"]))
    return level, frequency(t, data["osc_i"], 0.0, START) / 1e9


def overlap_pct(upper, lower):
    """Overlap of two bands (each a low and high frequency) as a share of the narrower one."""
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    narrower = min(upper[1] - upper[0], lower[1] - lower[0])
    return 100.0 * max(shared, 0.0) / narrower


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    run = Path(run)

    # Read each band's two ends
    rows, bands, slopes = [], {}, []
    for code in CODES:
        ends = [point(run, code, vsel) for vsel in EDGES]
        for level, f in ends:
            rows.append((code, level, f))
        (v_low, f_low), (v_high, f_high) = ends
        if f_high <= f_low:
            raise MeasureError(f"code {code}: frequency does not rise with vctrl ({f_low:.4f} to {f_high:.4f} GHz)")
        bands[code] = (f_low, f_high)
        slopes.append(1e3 * (f_high - f_low) / (v_high - v_low))
        print(f"  code {code:2d}: {f_low:.4f} GHz at {v_low:.3f} V, {f_high:.4f} GHz at {v_high:.3f} V, "
              f"Kvco {slopes[-1]:.0f} MHz/V")

    # Check the slope inside the window of the centre codes
    for code, points in INSIDE.items():
        curve = [point(run, code, vsel) for vsel in points]
        rows.extend((code, level, f) for level, f in curve[1:-1])
        for (v0, f0), (v1, f1) in zip(curve[:-1], curve[1:]):
            slopes.append(1e3 * (f1 - f0) / (v1 - v0))
            print(f"  code {code}: Kvco {slopes[-1]:.0f} MHz/V from {v0:.3f} to {v1:.3f} V")

    # Overlap of neighbours, code k+1 being the lower band
    overlaps = [overlap_pct(bands[code], bands[code + 1]) for code in CODES[:-1]]
    for code, share in zip(CODES[:-1], overlaps):
        print(f"  codes {code} and {code + 1}: overlap {share:.1f} %")

    # Write the curve
    with open(run / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_ghz"])
        for code, level, f in sorted(rows):
            writer.writerow([code, f"{level:.4f}", f"{f:.6f}"])
    print(f"  wrote {run / 'bands.csv'}")

    print(f"f_low_ghz = {min(f for f, _ in bands.values()):.4f}")
    print(f"f_high_ghz = {max(f for _, f in bands.values()):.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"kvco_min_mhz_per_v = {min(slopes):.1f}")
    print(f"kvco_max_mhz_per_v = {max(slopes):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"bands_post: {error}", file=sys.stderr)
        sys.exit(1)
