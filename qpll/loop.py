"""Loop equations"""

import math
import re
from pathlib import Path

import numpy as np
from scipy import linalg, optimize, signal

from .measure import MeasureError

SCALARS = (
    "vdd_v", "ref_hz", "ratio", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "cnode_f", "r_hold_ohm",
    "vmid_v", "icp_a", "div_delay_s", "div_fmax_hz", "vwin_low_v", "vwin_high_v",
)


class Loop:
    """Charge-pump loop with R1-C1 in series, C2 in shunt, then R3 into C3 at the QVCO's control node."""

    def __init__(self, icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, r3_ohm, c3_f, ratio=32, ref_hz=200e6,
                 lag=(0.0, 0.0)):
        values = dict(icp_a=icp_a, kvco_hz_per_v=kvco_hz_per_v, r1_ohm=r1_ohm, c1_f=c1_f, c2_f=c2_f,
                      r3_ohm=r3_ohm, c3_f=c3_f, ratio=ratio, ref_hz=ref_hz)
        for name, number in values.items():
            if not (isinstance(number, (int, float, np.floating, np.integer)) and math.isfinite(number) and number > 0):
                raise MeasureError(f"{name} must be a positive number, not {number!r}")
        self.icp, self.kvco = float(icp_a), float(kvco_hz_per_v)
        self.r1, self.c1, self.c2 = float(r1_ohm), float(c1_f), float(c2_f)
        self.r3, self.c3 = float(r3_ohm), float(c3_f)
        self.ratio, self.ref_hz = float(ratio), float(ref_hz)
        self.share, self.tau = check_lag(lag)

    @classmethod
    def from_file(cls, path, kvco_hz_per_v, lag=(0.0, 0.0)):
        """The loop of a loop parameter file at one Kvco, with the control node added to C3."""
        found = read_params(path)
        return cls(found["icp_a"], kvco_hz_per_v, found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                   found["c3_f"] + found["cnode_f"], found["ratio"], found["ref_hz"], lag)

    def _lag_polynomials(self):
        """Numerator and denominator of the varactors' response to vctrl, (1 + s tau (1 - a)) / (1 + s tau)."""
        return np.array([self.tau * (1 - self.share), 1.0]), np.array([self.tau, 1.0])

    # Polynomials in s, highest power first
    def _filter_polynomials(self):
        zero = np.array([self.r1 * self.c1, 1.0])
        pole3 = np.array([self.r3 * self.c3, 1.0])
        inner = np.polyadd(np.polyadd(self.c2 * np.polymul(zero, pole3), self.c1 * pole3), self.c3 * zero)
        return zero, np.polymul(inner, [1.0, 0.0])

    def _error_polynomials(self):
        """Numerator and denominator of 1 / (1 + G)."""
        zero, below = self._filter_polynomials()
        lead, lag = self._lag_polynomials()
        gain = self.icp * self.kvco / self.ratio
        denominator = np.polymul(np.polymul(below, lag), [1.0, 0.0])
        return denominator, np.polyadd(denominator, gain * np.polymul(zero, lead))

    def filter_impedance(self, s):
        zero, below = self._filter_polynomials()
        return np.polyval(zero, s) / np.polyval(below, s)

    def open_loop(self, s):
        detector = self.icp / (2 * np.pi)
        lead, lag = self._lag_polynomials()
        oscillator = 2 * np.pi * self.kvco * np.polyval(lead, s) / np.polyval(lag, s)
        return detector * self.filter_impedance(s) * oscillator / (s * self.ratio)

    def closed_loop(self, s):
        gain = self.open_loop(s)
        return self.ratio * gain / (1 + gain)

    def error_transfer(self, s):
        return 1 / (1 + self.open_loop(s))

    def _magnitude_db(self, f):
        """Closed-loop magnitude over the ratio, 1 - 1 / (1 + G) from the error transfer's polynomials."""
        below, total = self._error_polynomials()
        numerator = np.polysub(total, below)
        _, response = signal.freqs(numerator, total, worN=2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float)))
        magnitude = 20 * np.log10(np.abs(response))
        return magnitude if np.ndim(f) else float(magnitude[0])

    def _sweep(self):
        f = np.logspace(2, math.log10(self.ref_hz * 50), 4000)
        return f, self._magnitude_db(f)

    def bandwidth_hz(self):
        f, db = self._sweep()
        below = np.nonzero((db[:-1] >= -3.0103) & (db[1:] < -3.0103))[0]
        if len(below) == 0:
            raise MeasureError("the closed loop never falls 3 dB")
        low, high = f[below[-1]], f[below[-1] + 1]
        return float(math.exp(optimize.brentq(lambda log_f: self._magnitude_db(math.exp(log_f)) + 3.0103,
                                              math.log(low), math.log(high), xtol=1e-12, rtol=1e-14)))

    def peaking_db(self):
        f, db = self._sweep()
        top = int(np.argmax(db))
        low, high = f[max(top - 1, 0)], f[min(top + 1, len(f) - 1)]
        found = optimize.minimize_scalar(lambda log_f: -self._magnitude_db(math.exp(log_f)),
                                         bounds=(math.log(low), math.log(high)), method="bounded",
                                         options={"xatol": 1e-9})
        return max(0.0, float(db[top]), -float(found.fun))

    def step_response(self, t):
        """Share of a reference phase step that is still an error at each time t (1 at t = 0)."""
        t = np.asarray(t, dtype=float)
        if np.any(~np.isfinite(t)) or np.any(t < 0):
            raise MeasureError("times must be finite and not negative")

        # State space of the filter's three nodes, the varactor gates' slow part, the divided phase and
        # the reference, in microseconds to keep it scaled; the reference steps by one at t = 0 and the
        # error is one less the divided phase
        scale = 1e-6
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        detector, oscillator = self.icp / (2 * np.pi), 2 * np.pi * self.kvco / self.ratio
        follow = 1 / self.tau if self.tau > 0 else 0.0
        network = scale * np.array([
            [-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2), 0.0, -detector / c2, detector / c2],
            [1 / (r1 * c1), -1 / (r1 * c1), 0.0, 0.0, 0.0, 0.0],
            [1 / (r3 * c3), 0.0, -1 / (r3 * c3), 0.0, 0.0, 0.0],
            [0.0, 0.0, follow, -follow, 0.0, 0.0],
            [0.0, 0.0, oscillator * (1 - self.share), oscillator * self.share, 0.0, 0.0],
            [0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        ])
        start = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0])
        return np.array([1.0 - (linalg.expm(network * (moment / scale)) @ start)[4] for moment in t])


def second_order_step(t, omega, zeta):
    """Phase error after a unit step of a type-2 second-order loop, s / (s^2 + 2 zeta omega s + omega^2) over s."""
    t = np.asarray(t, dtype=float)
    root = np.sqrt(complex(zeta * zeta - 1.0))
    if abs(root) < 1e-6:
        return np.exp(-omega * t) * (1 - omega * t)
    first, second = omega * (-zeta + root), omega * (-zeta - root)
    return np.real((first * np.exp(first * t) - second * np.exp(second * t)) / (first - second))


def fit_second_order(t, error, tail=40):
    """Natural frequency (rad/s), damping and final value of the second-order step response nearest to error.

    The response starts at error's first value and ends at the mean of its last tail points, the static
    phase error of the lock rule. Fitting the final value as well lets an overdamped loop trade its slow
    pole for the final value, and the fit then drifts to a damping of hundreds."""
    t, error = np.asarray(t, dtype=float), np.asarray(error, dtype=float)
    if t.shape != error.shape or len(t) < max(8, tail) or not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise MeasureError(f"a step response needs {max(8, tail)} or more finite points")
    if not t[-1] > t[0] >= 0:
        raise MeasureError("step response times must start at or after zero and rise")
    start, final = error[0], float(np.mean(error[-tail:]))
    if abs(start - final) <= 0:
        raise MeasureError("the response has no step")

    # Residuals as shares of the step, so the solver's tolerances mean the same at any scale
    def residuals(logs):
        omega, zeta = np.exp(logs)
        return second_order_step(t, omega, zeta) - (error - final) / (start - final)

    def cost(logs):
        return float(np.mean(residuals(logs) ** 2))

    # Start from the best point of a coarse grid in log omega and log zeta, which keeps the
    # least-squares search out of the flat valleys of an overdamped fit
    centre = math.log(10 / t[-1])
    starts = [np.array([centre + a, b]) for a in np.linspace(-math.log(1000.0), math.log(1000.0), 13)
              for b in np.linspace(-math.log(30.0), math.log(30.0), 9)]
    first = min(starts, key=cost)
    found = optimize.least_squares(residuals, first, xtol=1e-12, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not found.success:
        raise MeasureError(f"the second-order fit did not converge: {found.message}")
    omega, zeta = np.exp(found.x)
    return float(omega), float(zeta), final


def kvco_at(vctrl, f, volts):
    """Tuning gain of one measured curve at a control voltage, from the curve's gradient."""
    vctrl, f = np.asarray(vctrl, dtype=float), np.asarray(f, dtype=float)
    if len(vctrl) < 3 or np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("a curve needs three or more points that rise in vctrl and frequency")
    return float(np.interp(volts, vctrl, np.gradient(f, vctrl)))


def calibrated_band(curves, vmid, target):
    """The band whose frequency at vmid is nearest the target, as the band search picks it."""
    at_middle = {band: float(np.interp(vmid, vctrl, f)) for band, (vctrl, f) in curves.items()}
    return min(at_middle, key=lambda band: abs(at_middle[band] - target)), at_middle


def landing_window(curves, band, vmid, target, count_hz):
    """Control voltages at the target less and plus the calibration residual on one band, and that residual.

    The residual is half the larger step to a neighbouring band at vmid, plus the count's resolution.
    Where an end falls outside the measured curve, it is held at the curve's end."""
    _, at_middle = calibrated_band(curves, vmid, target)
    steps = [abs(at_middle[band] - at_middle[other]) for other in (band - 1, band + 1) if other in at_middle]
    if not steps:
        raise MeasureError(f"band {band} has no measured neighbour")
    residual = max(steps) / 2 + count_hz
    vctrl, f = curves[band]
    ends = [float(np.interp(target + sign * residual, f, vctrl)) for sign in (-1, 1)]
    return ends[0], ends[1], residual


def charge_gain(offsets, charges, span=20.5e-12):
    """Slope of the charge table near zero offset, charge per second of offset, from a straight-line fit."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    near = np.abs(offsets) <= span
    if np.count_nonzero(near) < 3 or np.count_nonzero(offsets[near] > 0) < 1 or np.count_nonzero(offsets[near] < 0) < 1:
        raise MeasureError("the charge table needs three points or more within 20 ps, on both sides of zero")
    return float(np.polyfit(offsets[near], charges[near], 1)[0])


def check_lag(lag):
    """The varactors' lag (a, tau): a share of a step of vctrl that the AC-coupled gates first follow, and
    the time constant in which their bias takes it back; (0, 0) for none."""
    try:
        share, tau = (float(value) for value in lag)
    except (TypeError, ValueError):
        raise MeasureError(f"the varactor lag must be a pair of numbers, not {lag!r}") from None
    if not (math.isfinite(share) and math.isfinite(tau) and 0 <= share < 1 and tau >= 0 and (tau > 0 or share == 0)):
        raise MeasureError(f"the varactor lag needs 0 <= a < 1 and tau > 0 (or both 0), not a {share!r}, tau {tau!r}")
    return share, tau


def check_delay(delay):
    """The time from the detector's earlier input edge to the middle of the pump's charge, less the middle
    of the ideal pulse: zero or more, and under a nanosecond."""
    try:
        delay = float(delay)
    except (TypeError, ValueError):
        raise MeasureError(f"the pump delay must be a number, not {delay!r}") from None
    if not (math.isfinite(delay) and 0 <= delay < 1e-9):
        raise MeasureError(f"the pump delay must be 0 to 1 ns, not {delay!r}")
    return delay


def filter_step(r1, c1, c2, r3, c3, step, lag_tau=0.0):
    """How the pump node, C1's node, vctrl and the varactor gates' slow part move over one step with the
    pump current held: the states' own transition and the move per ampere of pump current.

    The fourth state follows vctrl with the gates' time constant lag_tau (it stays put for none); the
    varactors see (1 - a) vctrl + a times that state."""
    follow = 1 / lag_tau if lag_tau > 0 else 0.0
    network = np.array([
        [-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2), 0.0],
        [1 / (r1 * c1), -1 / (r1 * c1), 0.0, 0.0],
        [1 / (r3 * c3), 0.0, -1 / (r3 * c3), 0.0],
        [0.0, 0.0, follow, -follow],
    ])
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = network
    augmented[0, 4] = 1 / c2
    moved = linalg.expm(augmented * step)
    return moved[:4, :4], moved[:4, 4]


def seen_by_varactors(states, share):
    """The control voltage that the varactors act on, from filter states of filter_step."""
    states = np.asarray(states, dtype=float)
    return (1 - share) * states[..., 2] + share * states[..., 3]


def table_charge(offsets, charges, offset):
    """Net charge of one detector pulse, linear between table points and extended along the end segments."""
    if offset < offsets[0]:
        return float(charges[0] + (offset - offsets[0]) * (charges[1] - charges[0]) / (offsets[1] - offsets[0]))
    if offset > offsets[-1]:
        return float(charges[-1] + (offset - offsets[-1]) * (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2]))
    return float(np.interp(offset, offsets, charges))


class CycleModel:
    """The loop stepped one reference cycle at a time: the charge table into the filter, the filter's own
    RC network, and the tuning curve turning vctrl into VCO phase, with the feedback edge at every ratio cycles."""

    SUBSTEPS = 100

    def __init__(self, offsets, charges, vctrl, f, r1, c1, c2, r3, c3, ratio=32, ref_hz=200e6, pulse_extra=100e-12,
                 lag=(0.0, 0.0), pump_delay=0.0):
        self.offsets, self.charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
        if len(self.offsets) < 3 or np.any(np.diff(self.offsets) <= 0):
            raise MeasureError("the charge table needs three or more rising offsets")
        self.vctrl, self.f = np.asarray(vctrl, dtype=float), np.asarray(f, dtype=float)
        self.ratio, self.period, self.extra = ratio, 1.0 / ref_hz, pulse_extra
        self.share, tau = check_lag(lag)
        self.delay = check_delay(pump_delay)

        self.step = self.period / self.SUBSTEPS
        self.hold, self.inject = filter_step(r1, c1, c2, r3, c3, self.step, tau)

    def charge(self, offset):
        return table_charge(self.offsets, self.charges, offset)

    def frequency(self, volts):
        return float(np.interp(volts, self.vctrl, self.f))

    def _advance(self, state, phase, currents):
        """States and VCO phase (in VCO cycles) at each substep boundary over one period."""
        states, phases = [state], [phase]
        for current in currents:
            following = self.hold @ state + self.inject * current
            phase += 0.5 * (self.frequency(seen_by_varactors(state, self.share))
                            + self.frequency(seen_by_varactors(following, self.share))) * self.step
            state = following
            states.append(state)
            phases.append(phase)
        return np.array(states), np.array(phases)

    def run(self, vstart, first_error, cycles):
        """Phase error (feedback minus reference edge) at each of cycles reference edges, from a filter at vstart
        and a first feedback edge first_error from the first reference edge."""
        state = np.full(4, float(vstart))
        edge = 0
        phase = -(first_error + self.period / 2) * self.frequency(vstart)
        errors = []
        for cycle in range(cycles):
            # Window from half a period before this reference edge, which falls at its middle
            start = (cycle - 0.5) * self.period
            reference = cycle * self.period
            times = start + self.step * np.arange(self.SUBSTEPS + 1)
            target = edge * self.ratio
            _, phases = self._advance(state, phase - target, np.zeros(self.SUBSTEPS))
            feedback = self._crossing(times, phases)
            offset = feedback - reference
            charge = self.charge(offset)

            # Spread the charge over the pulse, which lasts the offset plus the reset's overlap and reaches
            # the filter the detector and pump's delay after the earlier edge
            begin = min(reference, feedback) + self.delay
            width = abs(offset) + self.extra
            if begin + width > times[-1]:
                raise MeasureError("the model's pump pulse runs past its reference cycle")
            overlap = np.clip(np.minimum(times[1:], begin + width) - np.maximum(times[:-1], begin), 0.0, None)
            currents = charge * overlap / width / self.step
            states, phases = self._advance(state, phase - target, currents)
            feedback = self._crossing(times, phases)
            errors.append(feedback - reference)
            state, phase = states[-1], phases[-1] + target
            edge += 1
        return np.array(errors)

    @staticmethod
    def _crossing(times, phases):
        index = np.nonzero((phases[:-1] < 0) & (phases[1:] >= 0))[0]
        if len(index) != 1:
            raise MeasureError("the model's feedback edge left its reference cycle")
        k = index[0]
        return float(times[k] + (0 - phases[k]) * (times[k + 1] - times[k]) / (phases[k + 1] - phases[k]))


def compare_steps(t, measured, model):
    """Largest difference of two phase-step responses as a share of the step, and the errors of the fitted
    natural frequency and damping, in percent."""
    t, measured, model = (np.asarray(item, dtype=float) for item in (t, measured, model))
    if not (t.shape == measured.shape == model.shape) or len(t) < 8:
        raise MeasureError("the two responses need equal lengths of eight or more")
    step = measured[0]
    if abs(step) < 1e-12:
        raise MeasureError("the measured response starts with no step")
    curve = 100 * float(np.max(np.abs(model - measured))) / abs(step)
    since = t - t[0]
    omega_measured, zeta_measured, _ = fit_second_order(since, measured)
    omega_model, zeta_model, _ = fit_second_order(since, model)
    return {
        "curve_pct": curve,
        "omega_pct": 100 * abs(omega_model - omega_measured) / omega_measured,
        "zeta_pct": 100 * abs(zeta_model - zeta_measured) / zeta_measured,
        "omega_measured": omega_measured, "zeta_measured": zeta_measured,
        "omega_model": omega_model, "zeta_model": zeta_model,
    }


def filter_devices(netlist):
    """Each device of the netlist's lpf, copied between the node of its role (r1, r3, c1, c2, c3) and ground.

    Roles follow the nodes: the resistor from the pump node to vctrl is R3, the other one is R1, and the
    capacitors on R1's far node, the pump node and vctrl are C1, C2 and C3."""
    found = re.search(r"(?ims)^\.subckt\s+lpf\s+(.*?)$(.*?)^\.ends", netlist)
    if not found:
        raise MeasureError("no subcircuit lpf in the netlist")
    ports = found[1].split()
    if len(ports) != 3:
        raise MeasureError(f"lpf has ports {ports}, not ground, pump and vctrl")
    ground, pump, control = ports
    devices, zero = [], None
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        if len(words) < 4:
            raise MeasureError(f"lpf: short device line {line!r}")
        name, nodes = words[0], words[1:3]
        model = next((word for word in words[3:] if "=" not in word and word != ground), None)
        if model == "rppd":
            if pump not in nodes:
                raise MeasureError(f"lpf: resistor {name} does not touch {pump}")
            other = nodes[1] if nodes[0] == pump else nodes[0]
            role = "r3" if other == control else "r1"
            if role == "r1":
                zero = other
        elif model in ("cap_cmim", "cparasitic"):
            if ground not in nodes:
                raise MeasureError(f"lpf: capacitor {name} is not to ground")
            role = nodes[0] if nodes[1] == ground else nodes[1]
        else:
            raise MeasureError(f"lpf: unexpected device {name} ({model})")
        devices.append((name, role, words))
    if zero is None:
        raise MeasureError("lpf: no resistor from the pump node to C1")

    # Name each capacitor by its node
    lines, by_node = [], {zero: "c1", pump: "c2", control: "c3"}
    for name, role, words in devices:
        node = role if role in ("r1", "r3") else by_node.get(role)
        if node is None:
            raise MeasureError(f"lpf: capacitor {name} on node {role}, which is no filter node")
        rest = " ".join("0" if word == ground else word for word in words[3:])
        lines.append(f"{name} {node} 0 {rest}")
    counts = {key: sum(1 for line in lines if line.split()[1] == key) for key in ("r1", "r3", "c1", "c2", "c3")}
    if counts["r1"] != 1 or counts["r3"] != 1 or 0 in counts.values():
        raise MeasureError(f"lpf: devices by role {counts}")
    return lines


def read_params(path):
    """Scalars, pump table and tuning curves of a loop parameter file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found, pump, curve, counts = {}, [], [], {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        try:
            if key == "corner" and len(rest) == 1:
                found["corner"] = rest[0]
            elif key in ("pump_points", "curve_points") and len(rest) == 1:
                counts[key] = int(rest[0])
            elif key == "pump" and len(rest) == 2:
                pump.append([float(word) for word in rest])
            elif key == "curve" and len(rest) == 3:
                curve.append([int(rest[0]), float(rest[1]), float(rest[2])])
            elif key in SCALARS and len(rest) == 1:
                found[key] = float(rest[0])
            else:
                raise ValueError("unknown item or wrong count of values")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} ({error})") from None
        if key not in ("corner",) and not all(math.isfinite(float(word)) for word in rest):
            raise MeasureError(f"{path}:{number}: not a finite number")

    # Check that every item is there and every table is whole
    missing = [name for name in ("corner", *SCALARS) if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {missing[0]}")
    if "pump_points" not in counts or counts["pump_points"] != len(pump) or len(pump) < 3:
        raise MeasureError(f"{path}: pump_points {counts.get('pump_points')} but {len(pump)} pump lines")
    bands = {}
    for band, vctrl, f in curve:
        bands.setdefault(band, []).append((vctrl, f))
    if "curve_points" not in counts or not bands or any(len(rows) != counts["curve_points"] for rows in bands.values()):
        raise MeasureError(f"{path}: curve_points {counts.get('curve_points')} does not match the curve lines")
    pump = np.array(sorted(pump))
    if np.any(np.diff(pump[:, 0]) <= 0):
        raise MeasureError(f"{path}: two pump lines at one offset")
    found["pump"] = pump
    found["curves"] = {band: tuple(np.array(sorted(rows)).T) for band, rows in sorted(bands.items())}
    return found


def write_params(path, found, notes=()):
    """Write a loop parameter file from the dictionary that read_params returns, with notes as comments."""
    lines = [f"# {note}" for note in notes] + [f"corner {found['corner']}"]
    lines += [f"{name} {found[name]:.6g}" for name in SCALARS]
    lines.append(f"pump_points {len(found['pump'])}")
    lines += [f"pump {offset:.6g} {charge:.6g}" for offset, charge in found["pump"]]
    counts = {len(vctrl) for vctrl, _ in found["curves"].values()}
    if len(counts) != 1:
        raise MeasureError(f"bands have unequal point counts: {sorted(counts)}")
    lines.append(f"curve_points {counts.pop()}")
    for band, (vctrl, f) in sorted(found["curves"].items()):
        lines += [f"curve {band} {v:.6g} {hz:.9g}" for v, hz in zip(vctrl, f)]
    Path(path).write_text("\n".join(lines) + "\n")
