#!/usr/bin/env python3
"""Start-up sense figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import post, quadrature  # noqa: E402
from qpll.measure import MeasureError, frequency, read_wrdata  # noqa: E402

CASES = [(code, sense) for code in (0, 7, 15) for sense in (0, 1)]

# The deck stops at 5.5 ns, or runs on to 10 and 16 ns while the lag moves or the swing is small
WINDOWS = {5.5e-9: (3.5e-9, 5.4e-9), 10e-9: (6.5e-9, 9.9e-9), 16e-9: (12.5e-9, 15.9e-9)}

# Judge the sense while the right mode is still growing, as it is at slow-cold by 16 ns,
# but never on a swing near the simulator's noise
LEAST_SWING = 0.02


def main():
    run = post.run_folder()

    # Judge each case's lag at the buffer outputs
    lags = []
    for code, sense in CASES:
        path = run / f"startup_{code}_{sense}.txt"
        end = float(read_wrdata(path, ("i_diff", "q_diff"))["time"][-1])
        stop = min(WINDOWS, key=lambda length: abs(length - end))
        if abs(stop - end) > 0.1e-9:
            ends = ", ".join(f"{length * 1e9:g}" for length in WINDOWS)
            raise MeasureError(f"{path.name} ends at {end * 1e9:.3f} ns, not at one of {ends} ns")
        start, until = WINDOWS[stop]
        data = read_wrdata(path, ("i_diff", "q_diff"), until=until)
        t = data["time"]
        kick = "Q first" if sense else "I first"
        lag = quadrature.start_lag_deg(t, data["i_diff"], data["q_diff"], start, LEAST_SWING)
        lags.append(lag)
        if lag is None:
            print(f"  code {code:2d}, kick {kick}: no steady quadrature or too little swing, counted as a failed start")
            continue
        f = frequency(t, data["i_diff"], 0.0, start)
        print(f"  code {code:2d}, kick {kick}: {f / 1e9:.4f} GHz, Q lags I by {lag:.2f} deg from {start * 1e9:g} ns")

    found = quadrature.startup_verdict(lags)
    post.report([("q_lags_all", found["q_lags_all"], "d"), ("worst_lag_error_deg", found["worst_lag_error_deg"], ".4f")])


if __name__ == "__main__":
    post.run(main, "startup_post")
