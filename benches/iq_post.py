#!/usr/bin/env python3
"""Quadrature bench figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import bands, post, quadrature  # noqa: E402
from qpll.measure import MeasureError, frequency, read_wrdata  # noqa: E402

TARGET_HZ = 6.4e9

# The lag is judged in two windows, so a run that has not yet settled shows as an error.
# The deck stops at 7.5 ns, or runs on to 13 ns where the lag still moves.
WINDOWS = {
    7.5e-9: [(4.5e-9, 6e-9), (6e-9, 7.5e-9)],
    13e-9: [(10e-9, 11.5e-9), (11.5e-9, 13e-9)],
}

# A mismatch sample runs a little off the nominal sample's 6.4 GHz; a broken search runs a band away
FREQUENCY_TOLERANCE = 0.005
VCTRL_TOLERANCE = 1e-3

# A tank that has not built up its swing gives zero crossings but no meaningful lag
LEAST_TANK_SWING = 0.2


def main():
    run = post.run_folder()

    # Read the band search
    search = read_wrdata(run / "iq_search.txt", ("code", "vctrl", "frequency"))
    for code, volts, hertz in zip(search["code"], search["vctrl"], search["frequency"]):
        print(f"  search: code {code:.0f} at {volts:.4f} V gives {hertz / 1e9:.4f} GHz")
    code, vctrl, kvco = bands.operating_point(search["code"], search["vctrl"], search["frequency"], TARGET_HZ)

    # Check the run against the search
    data = read_wrdata(run / "iq.txt", ("time", "i_diff", "q_diff", "osc_i", "osc_q", "vctrl_level"))
    t = data["time"]
    stop = min(WINDOWS, key=lambda end: abs(end - t[-1]))
    if abs(stop - t[-1]) > 0.1e-9:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, neither at 7.5 nor at 13 ns")
    windows = WINDOWS[stop]
    applied = float(np.mean(data["vctrl_level"]))
    if abs(applied - vctrl) > VCTRL_TOLERANCE:
        raise MeasureError(f"the run has vctrl {applied:.4f} V, the search found {vctrl:.4f} V")
    for name in ("osc_i", "osc_q"):
        swings = quadrature.window_swings(t, data[name], windows)
        if min(swings) < LEAST_TANK_SWING:
            raise MeasureError(f"{name} swings only {min(swings) * 1e3:.0f} mV, the oscillator has not built up")
    running = frequency(t, data["i_diff"], 0.0, windows[-1][0])
    if abs(running / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the run is at {running / 1e9:.4f} GHz, not {TARGET_HZ / 1e9:g} GHz")
    print(f"  code {code} at {vctrl:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V, running at {running / 1e9:.4f} GHz "
          f"({(running - TARGET_HZ) / 1e6:+.1f} MHz)")

    # Judge the lag in each window
    found = quadrature.iq_figures(t, data["i_diff"], data["q_diff"], windows)
    tank_lags = quadrature.window_lags_deg(t, data["osc_i"], data["osc_q"], windows)
    for (begin, end), lag, tank_lag in zip(windows, found["lags"], tank_lags):
        print(f"  {begin * 1e9:g} to {end * 1e9:g} ns: Q lags I by {lag:.2f} deg at the buffers, "
              f"{tank_lag:.2f} deg at the tanks")
    print(f"  duty I {found['duty_i']:.2f} %, Q {found['duty_q']:.2f} %")

    post.report([
        *[(name, found[name], ".4f") for name in ("phase_error_deg", "duty_min_pct", "duty_max_pct")],
        ("band", code, "d"),
        ("vctrl_v", vctrl, ".4f"),
        ("kvco_mhz_per_v", kvco / 1e6, ".1f"),
        ("frequency_ghz", running / 1e9, ".4f"),
    ])


if __name__ == "__main__":
    post.run(main, "iq_post")
