#!/usr/bin/env python3
"""Reference spur from the control-node ripple"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import spur  # noqa: E402
from qpll.measure import MeasureError, frequency, read_wrdata  # noqa: E402

FREF = 200e6

# The QVCO is counted once its amplitude has grown, after about 2.5 ns
KVCO_START = 2.5e-9

# The ripple is taken over the last four reference periods of the loop run
PERIODS = 4


def oscillator_point(path):
    """Frequency and mean control voltage of one Kvco run."""
    data = read_wrdata(path)
    t = data["time"]
    frequency_hz = frequency(t, data["vi"], 0.0, KVCO_START)
    control = float(np.mean(data["v(vctrl)"][t >= KVCO_START]))
    print(f"  {path.name}: {frequency_hz / 1e9:.4f} GHz at vctrl {control:.4f} V")
    return frequency_hz, control


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    run = Path(run)

    # measure Kvco from the two forced runs
    print("Kvco")
    gain = spur.kvco(oscillator_point(run / "spur_kvco_low.txt"), oscillator_point(run / "spur_kvco_high.txt"))

    # average the QVCO out of the control node
    print("ripple")
    loop = read_wrdata(run / "spur_loop.txt", ("v(vctrl)", "vi"))
    end = loop["time"][-1]
    begin = end - PERIODS / FREF
    oscillator = frequency(loop["time"], loop["vi"], 0.0, begin)
    t, vctrl = spur.period_average(loop["time"], loop["v(vctrl)"], 1 / oscillator)
    scale = 1 / np.sinc(FREF / oscillator)
    print(f"  QVCO at {oscillator / 1e9:.4f} GHz, averaged over {1e12 / oscillator:.2f} ps")

    # take the ripple over whole reference periods at the end of the loop run
    amplitude, ripple_wave = spur.fundamental(t, vctrl, begin, PERIODS, FREF)
    half = PERIODS // 2
    first, _ = spur.fundamental(t, vctrl, begin, half, FREF)
    last, _ = spur.fundamental(t, vctrl, begin + half / FREF, half, FREF)
    amplitude, first, last = amplitude * scale, first * scale, last * scale
    print(f"  200 MHz component {amplitude * 1e6:.3f} uV, first half {first * 1e6:.3f} uV, "
          f"last half {last * 1e6:.3f} uV")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError("no ripple at the reference frequency")
    if abs(first - last) > 0.5 * max(first, last):
        raise MeasureError("the ripple is not steady over the window")
    drift = np.polyfit(t[t >= begin], vctrl[t >= begin], 1)[0] * 1e-9
    print(f"  drift {drift * 1e6:.3f} uV/ns, mean {np.mean(vctrl[t >= begin]):.4f} V")

    # spur from narrowband FM
    ripple = float(np.ptp(ripple_wave))
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"vctrl_ripple_uv = {ripple * 1e6:.3f}")
    print(f"vctrl_fundamental_uv = {amplitude * 1e6:.3f}")
    print(f"ref_spur_dbc = {spur.spur_dbc(gain, amplitude, FREF):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
