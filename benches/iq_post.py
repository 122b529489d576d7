#!/usr/bin/env python3
"""Quadrature bench figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import post, quadrature  # noqa: E402
from qpll.measure import frequency, read_wrdata  # noqa: E402

# The lag is judged in two windows, so a run that has not yet settled shows as an error
WINDOWS = [(8e-9, 10e-9), (10e-9, 12e-9)]


def main():
    run = post.run_folder()
    data = read_wrdata(run / "iq.txt", ("time", "i_diff", "q_diff", "osc_i", "osc_q"))
    t = data["time"]

    # Judge the lag in each window
    found = quadrature.iq_figures(t, data["i_diff"], data["q_diff"], WINDOWS)
    tank_lags = quadrature.window_lags_deg(t, data["osc_i"], data["osc_q"], WINDOWS)
    for (begin, end), lag, tank_lag in zip(WINDOWS, found["lags"], tank_lags):
        print(f"  {begin * 1e9:.0f} to {end * 1e9:.0f} ns: Q lags I by {lag:.2f} deg at the buffers, "
              f"{tank_lag:.2f} deg at the tanks")

    # Show frequency and duty over the last window
    print(f"  frequency {frequency(t, data['i_diff'], 0.0, WINDOWS[-1][0]) / 1e9:.4f} GHz")
    print(f"  duty I {found['duty_i']:.2f} %, Q {found['duty_q']:.2f} %")

    post.report([(name, found[name], ".4f") for name in ("phase_error_deg", "duty_min_pct", "duty_max_pct")])


if __name__ == "__main__":
    post.run(main, "iq_post")
