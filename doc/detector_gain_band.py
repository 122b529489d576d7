#!/usr/bin/env python3
"""Band of detector gain times R1 that the loop equations allow"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll.loop import Loop  # noqa: E402

# Filter as drawn, C3 with the QVCO's control node
R1, C1, C2, R3, C3 = 4.75e3, 140e-12, 1.6e-12, 750.0, 2.2e-12 + 0.15e-12

# Bandwidth and peaking limits of the specification, with 10% margin
BANDWIDTH_MIN, BANDWIDTH_MAX, PEAKING_MAX = 2.5e6 * 1.1, 6e6 / 1.1, 1.5 / 1.1


def allowed(gain_r1, kvco):
    loop = Loop(gain_r1 / R1, kvco, R1, C1, C2, R3, C3)
    bandwidth, peaking = loop.bandwidth_hz(), loop.peaking_db()
    return BANDWIDTH_MIN <= bandwidth <= BANDWIDTH_MAX and peaking <= PEAKING_MAX


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kvco_low", type=float, help="least Kvco over the landing windows, MHz/V")
    parser.add_argument("kvco_high", type=float, help="greatest Kvco over the landing windows, MHz/V")
    args = parser.parse_args()

    # Scan gain times R1 and keep what holds at both ends of Kvco
    grid = np.arange(0.5, 3.0, 0.005)
    good = [x for x in grid if allowed(x, args.kvco_low * 1e6) and allowed(x, args.kvco_high * 1e6)]
    if not good:
        print("no gain times R1 holds bandwidth and peaking at both ends of Kvco")
        return 1
    print(f"gain_r1_min_v = {min(good):.3f}")
    print(f"gain_r1_max_v = {max(good):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
