#!/usr/bin/env python3
"""Start-up sense figures"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll.measure import MeasureError, frequency, quadrature_lag_deg, read_wrdata  # noqa: E402

CASES = [(code, sense) for code in (0, 7, 15) for sense in (0, 1)]
START = 12.5e-9


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    run = Path(run)

    # Judge each case's lag at the buffer outputs
    errors = []
    for code, sense in CASES:
        data = read_wrdata(run / f"startup_{code}_{sense}.txt")
        t = data["time"]
        if t[-1] < 15.9e-9:
            raise MeasureError(f"code {code}, sense {sense}: the run ended at {t[-1] * 1e9:.2f} ns")
        kick = "Q first" if sense else "I first"
        try:
            lag = quadrature_lag_deg(t, data["i_diff"], data["q_diff"], START)
            f = frequency(t, data["i_diff"], 0.0, START)
        except MeasureError as error:
            # A dead or garbled oscillator counts as a failed start, not as a missing result
            print(f"  code {code:2d}, kick {kick}: no steady quadrature ({error})")
            errors.append(math.inf)
            continue
        print(f"  code {code:2d}, kick {kick}: {f / 1e9:.4f} GHz, Q lags I by {lag:.2f} deg")
        errors.append(abs(lag - 90.0))

    worst = max(errors)
    print(f"q_lags_all = {int(worst <= 30.0)}")
    print(f"worst_lag_error_deg = {min(worst, 360.0):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
