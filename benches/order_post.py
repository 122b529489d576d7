#!/usr/bin/env python3
"""Order latch and window comparator figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import order, post  # noqa: E402
from qpll.measure import frequency, quadrature_lag_deg, read_wrdata, time_average  # noqa: E402

# The latches are read in two windows once the oscillator and the comparators have settled
WINDOWS = [(5e-9, 6.5e-9), (6.5e-9, 7.99e-9)]
STOP = 7.99e-9
RAMP_STOP = 41.9e-6

# The load run drives the tank nodes at the oscillator frequency and is read after its first cycles
LOAD_FREQUENCY = 6.4e9
LOAD_WINDOW = (0.5e-9, 1.09e-9)
TANK_NODES = ("i_p", "i_n", "q_p", "q_n")


def main():
    run = post.run_folder()
    figures = []

    # Read both latches with the inputs as wired and exchanged
    verdicts = {}
    for case, expect in ((0, (0, 1)), (1, (1, 0))):
        data = read_wrdata(run / f"order_run{case}.txt",
                           ("osc_i", "osc_q", "v(order_iq)", "v(order_qi)", "latch_current", "rail",
                            "v(vwin_low)", "v(vwin_high)", "v(vctrl)"), until=STOP)
        t = data["time"]
        rail = float(data["rail"][-1])
        iq = order.held_bit(t, data["v(order_iq)"], rail, WINDOWS)
        qi = order.held_bit(t, data["v(order_qi)"], rail, WINDOWS)
        verdicts[case] = order.order_verdict(iq, qi, *expect)
        lag = quadrature_lag_deg(t, data["osc_i"], data["osc_q"], WINDOWS[0][0])
        f = frequency(t, data["osc_i"], 0.0, WINDOWS[0][0])
        inputs = "exchanged" if case else "as wired"
        print(f"  inputs {inputs}: {f / 1e9:.4f} GHz, Q lags I by {lag:.1f} deg at the tanks, "
              f"order_iq {iq}, order_qi {qi}")
        if case == 0:
            power = time_average(t, data["latch_current"], *WINDOWS[0]) * rail * 1e6
            low = order.held_bit(t, data["v(vwin_low)"], rail, WINDOWS)
            high = order.held_bit(t, data["v(vwin_high)"], rail, WINDOWS)
            vctrl = time_average(t, data["v(vctrl)"], *WINDOWS[0])
            print(f"  window flags at vctrl {vctrl:.3f} V: low {low}, high {high}")
            figures += [("tank_lag_deg", lag, ".2f"), ("latch_power_uw", power, ".2f"),
                        ("vwin_mid_ok", int(low == 0 and high == 0), "d")]
    figures = [("q_lags", verdicts[0], "d"), ("swapped", verdicts[1], "d")] + figures

    # Find the comparator thresholds on the ramps
    data = read_wrdata(run / "order_ramp.txt", ("v(vctrl_ramp)", "v(ramp_low)", "v(ramp_high)", "window_current", "rail"),
                       until=RAMP_STOP)
    t = data["time"]
    rail = float(data["rail"][-1])
    found = order.window_thresholds(t, data["v(vctrl_ramp)"], data["v(ramp_low)"], data["v(ramp_high)"], rail)
    print(f"  low flag {found['low_up']:.4f} V rising, {found['low_down']:.4f} V falling; "
          f"high flag {found['high_up']:.4f} V rising, {found['high_down']:.4f} V falling")
    power = time_average(t, data["window_current"], 0.5e-6, 1e-6) * rail * 1e6
    figures += [("vwin_low_up_v", found["low_up"], ".4f"), ("vwin_low_down_v", found["low_down"], ".4f"),
                ("vwin_high_up_v", found["high_up"], ".4f"), ("vwin_high_down_v", found["high_down"], ".4f"),
                ("vwin_low_v", found["low"], ".4f"), ("vwin_high_v", found["high"], ".4f"),
                ("vwin_high_below_vdd_v", rail - found["high"], ".4f"), ("vwin_power_uw", power, ".2f")]

    # Find the latch load on each tank node
    names = tuple(f"v(load_{node})" for node in TANK_NODES) + tuple(f"load_current_{node}" for node in TANK_NODES)
    data = read_wrdata(run / "order_load.txt", names, until=LOAD_WINDOW[1])
    loads = []
    for node in TANK_NODES:
        capacitance, conductance = order.input_capacitance(data["time"], data[f"v(load_{node})"],
                                                           data[f"load_current_{node}"], LOAD_FREQUENCY, *LOAD_WINDOW)
        print(f"  tank node {node}: {capacitance * 1e15:.2f} fF, {conductance * 1e6:.1f} uS")
        loads.append(capacitance)
    figures += [("tank_load_ff", max(loads) * 1e15, ".2f"), ("tank_load_spread_ff", (max(loads) - min(loads)) * 1e15, ".2f")]

    post.report(figures)


if __name__ == "__main__":
    post.run(main, "order_post")
