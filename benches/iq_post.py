#!/usr/bin/env python3
"""Quadrature bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll.measure import MeasureError, duty, frequency, quadrature_lag_deg, read_wrdata  # noqa: E402

# The lag is judged in two windows, so a run that has not yet settled shows as an error
WINDOWS = [(8e-9, 10e-9), (10e-9, 12e-9)]


def window(data, begin, end):
    keep = (data["time"] >= begin) & (data["time"] <= end)
    return {name: column[keep] for name, column in data.items()}


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    data = read_wrdata(Path(run) / "iq.txt")
    t = data["time"]
    if t[-1] < WINDOWS[-1][1] * 0.999:
        raise MeasureError(f"the run ended at {t[-1] * 1e9:.2f} ns")

    # Check the lag in each window
    errors = []
    for begin, end in WINDOWS:
        part = window(data, begin, end)
        lag = quadrature_lag_deg(part["time"], part["i_diff"], part["q_diff"])
        tank_lag = quadrature_lag_deg(part["time"], part["osc_i"], part["osc_q"])
        print(f"  {begin * 1e9:.0f} to {end * 1e9:.0f} ns: Q lags I by {lag:.2f} deg at the buffers, "
              f"{tank_lag:.2f} deg at the tanks")
        errors.append(abs(lag - 90.0))

    # Measure frequency and duty over the last window
    begin = WINDOWS[-1][0]
    print(f"  frequency {frequency(t, data['i_diff'], 0.0, begin) / 1e9:.4f} GHz")
    duties = [duty(t, data[name], 0.0, begin) for name in ("i_diff", "q_diff")]
    print(f"  duty I {duties[0]:.2f} %, Q {duties[1]:.2f} %")

    print(f"phase_error_deg = {max(errors):.4f}")
    print(f"duty_min_pct = {min(duties):.4f}")
    print(f"duty_max_pct = {max(duties):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"iq_post: {error}", file=sys.stderr)
        sys.exit(1)
