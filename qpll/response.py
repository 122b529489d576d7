"""The loop's phase-step response on transistors against the model"""

import numpy as np

from . import loop
from .blocks import RATIO, REF_HZ


def linear_response(blocks, times, first_error, lag=(0.0, 0.0)):
    """The s-domain loop at the small-signal gain and the Kvco at the lock point, for comparison only."""
    found = blocks["filter"]
    gain = loop.charge_gain(blocks["table"][:, 0], blocks["table"][:, 1])
    kvco = loop.kvco_at(*blocks["curves"][blocks["band"]], blocks["vlock"])
    linear = loop.Loop(gain, kvco, found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                       found["c3_f"] + blocks["cnode"], RATIO, REF_HZ, lag)
    return first_error * linear.step_response(times)


def agreement(folder, times, errors, predicted, linear):
    compared = loop.compare_steps(times, errors, predicted)
    np.savetxt(folder / "lock_model.csv", np.column_stack([times, predicted]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    return {
        "model_error_pct": max(compared["curve_pct"], compared["omega_pct"], compared["zeta_pct"]),
        "model_curve_error_pct": compared["curve_pct"],
        "model_omega_error_pct": compared["omega_pct"],
        "model_damping_error_pct": compared["zeta_pct"],
        "fitted_natural_mhz": compared["omega_measured"] / (2 * np.pi * 1e6),
        "fitted_damping": compared["zeta_measured"],
        "model_natural_mhz": compared["omega_model"] / (2 * np.pi * 1e6),
        "model_damping": compared["zeta_model"],
        "linear_curve_error_pct": 100 * float(np.max(np.abs(linear - errors))) / abs(errors[0]),
    }


def save_transient(folder, times, errors, control):
    np.savetxt(folder / "lock_edges.csv", np.column_stack([times, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    t, vctrl = control
    keep = slice(None, None, max(1, len(t) // 4000))
    np.savetxt(folder / "lock_vctrl.csv", np.column_stack([t[keep], vctrl[keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
