#!/usr/bin/env python3
"""Start-up sense figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import post, quadrature  # noqa: E402
from qpll.measure import frequency, read_wrdata  # noqa: E402

CASES = [(code, sense) for code in (0, 7, 15) for sense in (0, 1)]
START = 12.5e-9
STOP = 15.9e-9

# Judge the sense while the right mode is still growing, as it is at slow-cold by 16 ns,
# but never on a swing near the simulator's noise
LEAST_SWING = 0.02


def main():
    run = post.run_folder()

    # Judge each case's lag at the buffer outputs
    lags = []
    for code, sense in CASES:
        data = read_wrdata(run / f"startup_{code}_{sense}.txt", ("i_diff", "q_diff"), until=STOP)
        t = data["time"]
        kick = "Q first" if sense else "I first"
        lag = quadrature.start_lag_deg(t, data["i_diff"], data["q_diff"], START, LEAST_SWING)
        lags.append(lag)
        if lag is None:
            print(f"  code {code:2d}, kick {kick}: no steady quadrature or too little swing, counted as a failed start")
            continue
        f = frequency(t, data["i_diff"], 0.0, START)
        print(f"  code {code:2d}, kick {kick}: {f / 1e9:.4f} GHz, Q lags I by {lag:.2f} deg")

    found = quadrature.startup_verdict(lags)
    post.report([("q_lags_all", found["q_lags_all"], "d"), ("worst_lag_error_deg", found["worst_lag_error_deg"], ".4f")])


if __name__ == "__main__":
    post.run(main, "startup_post")
