"""Phase-step pairs of the whole loop against the model"""

import math

import numpy as np

from qpll.loop import fit_second_order, second_order_step
from qpll.measure import MeasureError

GAIN_RANGE = (0.25, 4.0)
GAIN_ROUNDS = 32
ILL_CONDITIONED_PCT = 10.0
PROBE_SHARE = 0.01


def odd_even(first, second):
    """Odd and even parts of two responses to steps of opposite sign, over their common length."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    count = min(len(first), len(second))
    if count < 8:
        raise MeasureError("a pair needs eight or more common edges")
    first, second = first[:count], second[:count]
    if np.sign(first[0]) == np.sign(second[0]):
        raise MeasureError("the two runs of a pair start on the same side")
    return (first - second) / 2, (first + second) / 2


def curve_share(measured, model, step):
    """Largest difference of two responses as a share of the step, in percent."""
    measured, model = np.asarray(measured, dtype=float), np.asarray(model, dtype=float)
    if measured.shape != model.shape:
        raise MeasureError("the two responses differ in length")
    if not abs(step) > 0:
        raise MeasureError("the step is zero")
    return 100 * float(np.max(np.abs(measured - model))) / abs(step)


def fit_gain(measured, response, step, bounds=GAIN_RANGE, rounds=GAIN_ROUNDS):
    """Scale of the model's loop gain whose response is nearest the measured one, and the residual.

    response(scale) gives the model's response with its gain scaled. The search is a golden section on
    the logarithm of the scale, and the residual is the RMS difference as a share of the step, in percent."""
    measured = np.asarray(measured, dtype=float)

    def cost(log_scale):
        return float(np.sqrt(np.mean((np.asarray(response(math.exp(log_scale))) - measured) ** 2)))

    low, high = (math.log(bound) for bound in bounds)
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    for _ in range(rounds):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    best = (low + high) / 2
    scale = math.exp(best)
    if min(abs(best - math.log(bound)) for bound in bounds) < 1e-3:
        raise MeasureError(f"the gain fit ran to the end of its range at {scale:.3f}")
    return scale, 100 * cost(best) / abs(step)


def second_order(t, response):
    """Natural frequency (rad/s) and damping of the second-order fit, and how loosely the curve holds them.

    The looseness is the largest change of either figure, in percent, that moves the fitted curve by no
    more than 1% of the step (RMS). Above ILL_CONDITIONED_PCT the fit is called ill-conditioned."""
    t, response = np.asarray(t, dtype=float), np.asarray(response, dtype=float)
    since = t - t[0]
    omega, zeta, final = fit_second_order(since, response)
    step = response[0] - final

    # Curve per unit step against log omega and log zeta, by central differences
    delta = 1e-4
    columns = []
    for index in range(2):
        moved = []
        for sign in (1, -1):
            logs = [math.log(omega), math.log(zeta)]
            logs[index] += sign * delta
            moved.append(second_order_step(since, math.exp(logs[0]), math.exp(logs[1])))
        columns.append((moved[0] - moved[1]) / (2 * delta))
    jacobian = np.column_stack(columns)
    smallest = float(np.min(np.linalg.eigvalsh(jacobian.T @ jacobian / len(since))))
    looseness = 100 * PROBE_SHARE / math.sqrt(smallest) if smallest > 0 else math.inf
    return {"omega": omega, "zeta": zeta, "final": final, "step": step, "looseness_pct": looseness,
            "ill_conditioned": looseness > ILL_CONDITIONED_PCT}


def compare(t, measured, model, step, scaled):
    """Curve share, both second-order fits and their errors, the gain fit and the project's three-figure measure."""
    found_measured, found_model = second_order(t, measured), second_order(t, model)
    omega_pct = 100 * abs(found_model["omega"] - found_measured["omega"]) / found_measured["omega"]
    zeta_pct = 100 * abs(found_model["zeta"] - found_measured["zeta"]) / found_measured["zeta"]
    curve = curve_share(measured, model, step)
    scale, residual = fit_gain(measured, scaled, step)
    return {
        "step_ps": step * 1e12,
        "curve_pct": curve,
        "natural_mhz": found_measured["omega"] / (2 * math.pi * 1e6),
        "model_natural_mhz": found_model["omega"] / (2 * math.pi * 1e6),
        "damping": found_measured["zeta"],
        "model_damping": found_model["zeta"],
        "omega_pct": omega_pct,
        "zeta_pct": zeta_pct,
        "three_figure_pct": max(curve, omega_pct, zeta_pct),
        "looseness_pct": max(found_measured["looseness_pct"], found_model["looseness_pct"]),
        "ill_conditioned": int(found_measured["ill_conditioned"] or found_model["ill_conditioned"]),
        "gain_scale": scale,
        "gain_residual_pct": residual,
    }
