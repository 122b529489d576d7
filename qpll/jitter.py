"""Random jitter budget"""

import math
from pathlib import Path

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# Raw and wrdata files

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name, as real arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [_plain(lines[start + k].split("\t")[2]) for k in range(count)]
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    words = " ".join(lines[body:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values where {points * (count + 1)} were expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def _plain(name):
    """Node voltages under their node's name, v(out) as out."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def device_totals(vectors, prefix="onoise_"):
    """Each device's own output noise density, from the per-device vectors of a noise run."""
    names = [name for name in vectors if name.startswith(prefix) and name != f"{prefix}spectrum"]
    totals = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            totals[name[len(prefix):]] = vectors[name]
    if not totals:
        raise MeasureError("the noise run has no per-device vectors")
    return totals


# Oscillator impulse sensitivity

def zero_crossings(t, v):
    """Times at which v changes sign, by linear interpolation, and their direction (+1 rising)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    index = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(v[index + 1] > v[index], 1, -1)


def kick_sensitivity(t, v, kick_times, charge, tau=1.0, drift_order=5, lead_cycles=4):
    """Phase step a coulomb (rad/C) and cycle phase of every kick, from one transient.

    charge is one signed charge for every kick, or a single charge for all of them. Kicks of one
    sign alone would let the average sensitivity pass for a drift, so alternate them.

    The phase at every crossing is modelled as a smooth drift plus, for each kick, a step, a step
    of the rising crossings against the falling ones (the duty), and a transient of the form
    (a + b n) exp(-n / tau) that the amplitude's recovery adds, n and tau in cycles. The step is
    the settled phase shift. Phase zero is the rising zero crossing of v."""
    kick_times = np.asarray(kick_times, dtype=float)
    charge = np.broadcast_to(np.asarray(charge, dtype=float), kick_times.shape)
    if len(kick_times) < 4 or np.any(charge == 0):
        raise MeasureError("a kick run needs four or more kicks of nonzero charge")
    crossings, direction = zero_crossings(t, v)
    rising = crossings[direction > 0]
    if len(rising) < 8:
        raise MeasureError(f"only {len(rising)} rising crossings in the kick run")
    if rising[0] > kick_times[0] or rising[-1] < kick_times[-1]:
        raise MeasureError("the kicks are not inside the run's crossings")
    period = float(np.median(np.diff(rising)))

    # Turn every crossing from a few cycles before the first kick into a phase against a straight line
    keep = crossings >= kick_times[0] - lead_cycles * period
    crossings, direction = crossings[keep], direction[keep]
    count = np.arange(len(crossings))
    line = np.polyval(np.polyfit(count, crossings, 1), count)
    phase = -2 * np.pi * (crossings - line) / period
    if len(crossings) < 5 * len(kick_times) + drift_order + 3:
        raise MeasureError(f"{len(crossings)} crossings are too few for {len(kick_times)} kicks")

    # Place each kick in the cycle from the last rising crossing before it
    rising = crossings[direction > 0]
    before = np.searchsorted(rising, kick_times) - 1
    if np.any(before < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    angles = 2 * np.pi * ((kick_times - rising[before]) / period % 1.0)

    # Fit steps, duty steps and transients with the drift
    lags = (crossings[:, None] - kick_times[None, :]) / period
    after = (lags > 0).astype(float)
    sense = direction[:, None].astype(float)
    scale = (crossings - crossings.mean()) / (np.ptp(crossings) / 2)
    drift = np.hstack([np.vander(scale, drift_order + 1), direction[:, None].astype(float)])
    decay = after * np.exp(-lags * after / tau)
    design = np.hstack([after, after * sense, decay, decay * lags, drift])
    solution = np.linalg.lstsq(design, phase, rcond=None)[0]
    residual = float(np.sqrt(np.mean((phase - design @ solution) ** 2)))
    return angles, solution[:len(kick_times)] / charge, period, residual


def impulse_sensitivity(t, v, kick_times, charge, taus=(0.5, 1.0, 1.5, 2.0, 3.0), harmonics=3):
    """Odd Fourier coefficients of the sensitivity (rad/C) of a differential tank, from one kick run.

    The transient's tau is the one whose sensitivities scatter least about the fitted series,
    because a wrong tau leaves each kick's step with part of its neighbours' transients.
    Returns the coefficients, the kicks' phases and sensitivities, and the scatter (rad/C)."""
    best = None
    for tau in taus:
        angles, values, period, _ = kick_sensitivity(t, v, kick_times, charge, tau)
        coefficients = fourier_fit(angles, values, harmonics, odd=True)
        scatter = float(np.sqrt(np.mean((fourier_value(coefficients, angles) - values) ** 2)))
        if best is None or scatter < best[0]:
            best = (scatter, coefficients, angles, values, period, tau)
    scatter, coefficients, angles, values, period, tau = best
    return {"coefficients": coefficients, "angles": angles, "values": values, "scatter": scatter,
            "period": period, "tau": tau}


def fourier_fit(angles, values, harmonics, odd=False):
    """Cosine and sine coefficients (a0, a1, b1, a2, b2, ...) of the least-squares Fourier series.

    With odd, only the odd harmonics are fitted and the others are 0, as for a waveform whose
    second half cycle is the first one inverted."""
    angles, values = np.asarray(angles, dtype=float), np.asarray(values, dtype=float)
    basis = fourier_basis(angles, harmonics)
    columns = [k for k in range(basis.shape[1]) if not odd or (k > 0 and ((k + 1) // 2) % 2 == 1)]
    if len(angles) < len(columns) + 1:
        raise MeasureError(f"{len(angles)} points cannot fit {harmonics} harmonics")
    coefficients = np.zeros(basis.shape[1])
    coefficients[columns] = np.linalg.lstsq(basis[:, columns], values, rcond=None)[0]
    return coefficients


def fourier_basis(angles, harmonics):
    angles = np.asarray(angles, dtype=float)
    columns = [np.ones_like(angles)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * angles), np.sin(n * angles)]
    return np.column_stack(columns)


def fourier_value(coefficients, angles):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(angles, harmonics) @ coefficients


def oscillator_phase_psd(offsets, white_rate_psd, direct_rate_psd_at, direct_rate_psd_white):
    """Single-sided phase PSD (rad^2/Hz) of a free-running oscillator.

    white_rate_psd is the cycle average of the noise current weighted by the sensitivity (the PSD
    of the phase's rate, rad^2/s^2/Hz, at a white-noise frequency), which counts every harmonic of
    the sensitivity. For white noise this is Hajimiri and Lee's result, L = gamma_rms^2 (i^2/df) /
    (2 q_max^2 (2 pi f)^2) with L half the phase PSD. The DC part is replaced by
    direct_rate_psd_at(offset), so that flicker enters through the average sensitivity alone."""
    offsets = np.asarray(offsets, dtype=float)
    if white_rate_psd < direct_rate_psd_white:
        raise MeasureError("the weighted white noise is less than its own DC part")
    rate = white_rate_psd - direct_rate_psd_white + direct_rate_psd_at
    return rate / (2 * np.pi * offsets) ** 2


# Edges of gates and flops

def edge_timing_psd(offsets, current_psd, current, window, rate, white_psd):
    """Single-sided PSD (s^2/Hz) of one edge's timing, sampled once a cycle at rate.

    The node's noise current is integrated over window before the crossing and divided by the
    current that moves the node, so white noise gives a variance of S window / (2 I^2) an edge and
    slow noise a delay of i window / I."""
    if current == 0 or window <= 0 or rate <= 0:
        raise MeasureError("an edge needs a nonzero current, a positive window and a positive rate")
    slow = np.clip(np.asarray(current_psd, dtype=float) - white_psd, 0.0, None)
    white = white_psd * window / (current ** 2 * rate)
    return white + slow * (window / current) ** 2


def timing_to_phase(timing_psd, carrier_hz):
    return (2 * np.pi * carrier_hz) ** 2 * np.asarray(timing_psd, dtype=float)


def pump_current_psd(current_psd, white_psd, duty):
    """Time average of pump noise that flows for a share duty of each cycle: white noise by duty,
    slow noise by duty squared."""
    if not 0 < duty <= 1:
        raise MeasureError(f"pump duty {duty} is not within 0 to 1")
    slow = np.clip(np.asarray(current_psd, dtype=float) - white_psd, 0.0, None)
    return white_psd * duty + slow * duty ** 2


# Loop filter resistors

def resistor_voltage_psd(ohms, celsius):
    return 4 * BOLTZMANN * (celsius + KELVIN) * ohms


def filter_noise_transfers(loop, s):
    """Transfers from the series noise voltages of R1 and R3 to the control voltage, pump open."""
    s = np.asarray(s, dtype=complex)
    y1 = s * loop.c1 / (1 + s * loop.r1 * loop.c1)
    y2, y3, g3 = s * loop.c2, s * loop.c3, 1 / loop.r3

    # Pump node a, control node b. R1's source drives y1 e1 into a, R3's drives g3 e3 from a to b.
    determinant = (y1 + y2 + g3) * (g3 + y3) - g3 * g3
    return g3 * y1 / determinant, g3 * (y1 + y2) / determinant


def control_to_phase(kvco_hz_per_v, offsets):
    """Magnitude squared of the QVCO's phase per volt of control noise, (Kvco / f)^2."""
    return (kvco_hz_per_v / np.asarray(offsets, dtype=float)) ** 2


# Loop shaping and the sum

def rms_jitter(offsets, phase_psd, carrier_hz, low=10e3, high=100e6):
    """RMS jitter (s) of a single-sided phase PSD from low to high, by the trapezoid rule in log f."""
    offsets, phase_psd = np.asarray(offsets, dtype=float), np.asarray(phase_psd, dtype=float)
    if offsets.shape != phase_psd.shape or len(offsets) < 2:
        raise MeasureError("offsets and phase noise must be equal arrays of two or more points")
    if not (np.all(np.isfinite(phase_psd)) and np.all(phase_psd >= 0)):
        raise MeasureError("phase noise must be finite and not negative")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9) or np.any(np.diff(offsets) <= 0):
        raise MeasureError(f"offsets must rise and cover {low:g} to {high:g} Hz")
    inside = (offsets >= low * (1 - 1e-9)) & (offsets <= high * (1 + 1e-9))
    f, p = offsets[inside], phase_psd[inside]
    power = float(np.sum(np.diff(np.log(f)) * (f[1:] * p[1:] + f[:-1] * p[:-1]) / 2))
    return math.sqrt(power) / (2 * np.pi * carrier_hz)


def dbc_per_hz(phase_psd):
    """Single-sideband phase noise in dBc/Hz of a single-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2)


def interpolate_psd(frequency, psd, at):
    """Log-log interpolation of a PSD, held flat beyond its ends."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(psd <= 0):
        raise MeasureError("a PSD needs two or more rising frequencies and positive values")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(psd)))
