"""Samplers' magnification of a duty error, driven by the tank's own waveform through the CML buffers"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .blocks import OSCILLATOR_START, TARGET_HZ
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import gain_table  # noqa: E402

DUTY_SHIFT = 0.03                # duty error made at the buffers' gates, each way
CLOCK_AT = 0.35e-9               # the sample clock's source edge, after the buffers have settled
TRIAL_A = 2e-6                   # trial current through the gate bias resistors
SCAN_RUNS = 4
BRACKET_MARGIN = 6e-12           # each scanned bracket widened by this for the shifted searches
LINEAR_V = 0.5                   # latch difference below which it still grows in proportion to the input
WAVE_FROM = 0.3e-9               # the buffers' crossings read from here with the clock held low
HARMONICS = (1, 3, 5)
DECISION = re.compile(r"^(scan|search) (\d) (a) (\S+)((?: \S+){2,})$")


def fourier(t, x, hertz, orders):
    """Amplitude and phase of each order over the whole periods that t holds, phases against the fundamental's sine."""
    period = 1 / hertz
    count = int((t[-1] - t[0]) / period)
    if count < 4:
        raise MeasureError(f"only {count} whole periods for the harmonics")
    grid = t[-1] - count * period + np.arange(count * 64) * period / 64
    wave = np.interp(grid, t, x)
    terms = {order: 2 * np.mean(wave * np.exp(-2j * np.pi * order * hertz * grid)) for order in orders}
    return {order: (abs(value), np.angle(value) + np.pi / 2) for order, value in terms.items()}


def tank(place, hertz):
    """The I tank's differential fundamental, third and fifth harmonics and its common mode, and the buffer
    output's harmonics, from the oscillator run at the lock point."""
    wave = measure.read_wrdata(place / "oscillator.txt", ("osc_i", "out_i", "osc_cm"))
    t = wave["time"]
    keep = t >= OSCILLATOR_START
    differential = fourier(t[keep], wave["osc_i"][keep], hertz, HARMONICS)
    common = fourier(t[keep], wave["osc_cm"][keep], hertz, (2,))
    output = fourier(t[keep], wave["out_i"][keep], hertz, HARMONICS)
    amplitude, phase = differential[1]
    drive = {"a1": amplitude, "cm": float(np.mean(wave["osc_cm"][keep]))}
    for order in (3, 5):
        drive[f"a{order}"] = differential[order][0]
        drive[f"p{order}"] = differential[order][1] - order * phase
    drive["cm2"], drive["q2"] = common[2][0], common[2][1] - 2 * phase
    harmonics = {f"buffer_h{order}_pct": 100 * output[order][0] / output[1][0] for order in (3, 5)}
    harmonics.update({f"buffer_p{order}_rad": float(np.angle(np.exp(1j * (output[order][1] - order * output[1][1]))))
                      for order in (3, 5)})
    harmonics.update({f"tank_h{order}_pct": 100 * differential[order][0] / amplitude for order in (3, 5)})
    return drive, harmonics


def decisions(path):
    """Each run's tank delay and latch difference, by stage or search and sampler."""
    found = {}
    for line in Path(path).read_text().splitlines()[1:]:
        match = DECISION.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        stage, search, side, delay, values = match.groups()
        found.setdefault((stage, int(search), side), []).append((float(delay), [float(word) for word in values.split()]))
    return found


def brackets(scan, period):
    """The delays between which each sampler's decision falls and rises over one period, with its sense at
    the earlier delay. A falling decision with a growing delay is the tank's rising crossing."""
    signs = [values[-1] > 0 for _, values in scan]
    if len(signs) != SCAN_RUNS:
        raise MeasureError(f"{len(signs)} scan runs, not {SCAN_RUNS}")
    found = {}
    for index in range(SCAN_RUNS):
        following = (index + 1) % SCAN_RUNS
        if signs[index] != signs[following]:
            edge = "rise" if signs[index] else "fall"
            if edge in found:
                raise MeasureError("the scan crosses more than twice in one period")
            low = scan[index][0]
            found[edge] = (low - BRACKET_MARGIN, low + period / SCAN_RUNS + BRACKET_MARGIN, int(signs[index]))
    if len(found) != 2:
        raise MeasureError("the scan does not see both crossings")
    return found


def read_time(searches):
    """The latest read at which every search has runs on both sides of its flip that the latch still
    amplifies in proportion to their input."""
    for index in reversed(range(len(searches[0][0][1]))):
        if all(any(values[index] > 0 and values[index] < LINEAR_V for _, values in runs)
               and any(values[index] < 0 and values[index] > -LINEAR_V for _, values in runs) for runs in searches):
            return index
    raise MeasureError("no read time at which every search has runs in proportion on both sides of its flip")


def flip(runs, index):
    """The delay at which the latch difference at read INDEX crosses zero, on a line through the runs that
    the latch amplifies in proportion."""
    kept = [(delay, values[index]) for delay, values in runs if abs(values[index]) < LINEAR_V]
    delays, levels = np.array(kept).T
    slope, intercept = np.polyfit(delays, levels, 1)
    return -intercept / slope


def crossings(place, search, hertz):
    """True duty of I and Q at the buffers' outputs, from their crossings with the clock held low."""
    wave = measure.read_wrdata(place / f"magnify_wave_{search}.txt", ("out_i", "out_q"))
    t = wave["time"]
    duties = []
    for name in ("out_i", "out_q"):
        rises = measure.crossings(t, wave[name], 0.0, "rise", WAVE_FROM)
        falls = measure.crossings(t, wave[name], 0.0, "fall", WAVE_FROM)
        if len(rises) < 3 or len(falls) < 3:
            raise MeasureError(f"magnify_wave_{search}: too few crossings of {name}")
        falls = falls[falls > rises[0]]
        duties.append(float(np.mean([(fall - rise) * hertz for rise, fall in zip(rises, falls)])))
    return duties


def magnification(runner, drive):
    """Measured magnification of the sampler on I: the buffer's true duty change over the sampler's read one."""
    period = 1 / TARGET_HZ
    common = {"freq": TARGET_HZ, "clock_at": CLOCK_AT, "trial": TRIAL_A, **{key: f"{value:.6g}" for key, value in drive.items()}}
    lines = lambda values: "".join(f".param {key}={value}\n" for key, value in values.items())  # noqa: E731
    place, _ = runner.run("magnify", "magnify_scan", files={"magnify.params": lines({**common, "stage": 0})})
    scan = decisions(place / "magnify.txt")
    found = brackets(scan[("scan", 0, "a")], period)

    # Size the current for the duty error from the trial's
    trial = [crossings(place, index, TARGET_HZ)[0] for index in (0, 1)]
    slope = (trial[1] - trial[0]) / TRIAL_A
    shift = DUTY_SHIFT / slope
    print(f"magnify: {TRIAL_A * 1e6:.1f} uA moves the duty by {100 * slope * TRIAL_A:.3f}%, "
          f"{shift * 1e6:.2f} uA for {100 * DUTY_SHIFT:.0f}%", flush=True)

    # Bisect the rising crossing at -shift and +shift, then the falling one
    searches = [("rise", -shift), ("rise", shift), ("fall", -shift), ("fall", shift)]
    values = {**common, "stage": 1}
    for index, (edge, amount) in enumerate(searches):
        low, high, sense = found[edge]
        values.update({f"shift{index}": f"{amount:.6g}", f"la{index}": f"{low:.6g}", f"ha{index}": f"{high:.6g}",
                       f"sa{index}": sense})
    csparams = "".join(f".csparam {key}={{{key}}}\n" for key in values if key[:5] == "shift" or key[:2] in ("la", "ha", "sa"))
    place, _ = runner.run("magnify", "magnify_search", files={"magnify.params": lines(values) + csparams})
    runs = decisions(place / "magnify.txt")
    true = [crossings(place, index, TARGET_HZ)[0] for index in (0, 1)]

    # Read the duty at each shift from the flips of the rising and the falling crossing
    each = [runs[("search", index, "a")] for index in range(len(searches))]
    index = read_time(each)
    edges = {(edge, amount > 0): flip(search, index) for (edge, amount), search in zip(searches, each)}
    read = [((edges[("rise", high)] - edges[("fall", high)]) / period) % 1.0 for high in (False, True)]
    return {"duty_true_change_pct": 100 * (true[1] - true[0]), "duty_read_change_pct": 100 * (read[1] - read[0]),
            "magnification": (true[1] - true[0]) / (read[1] - read[0])}


def table_error(ring_hz, gain):
    """The logic's table read at each setting's count, and its worst error against the measured magnification."""
    table = gain_table.Table()
    figures, worst = {}, 0.0
    for setting, ring in enumerate(ring_hz):
        count = round(gain_table.count_of(ring))
        read, inside = table.lookup(setting, count)
        if not inside:
            raise MeasureError(f"setting {setting}'s count {count} lies outside the logic's table")
        figures[f"table_gain_{setting}"] = read / gain_table.GAIN_ONE
        figures[f"ring_count_{setting}"] = count
        worst = max(worst, abs(100 * (figures[f"table_gain_{setting}"] / gain - 1)))
    figures["table_error_pct"] = worst
    return figures


def measured(runner):
    """The magnification at the waveform of the oscillator run that RUNNER's folder holds, with the tank's and the
    buffer's harmonics."""
    place = runner.folder / "oscillator"
    hertz = measure.frequency(*[measure.read_wrdata(place / "oscillator.txt", ("osc_i",))[key] for key in ("time", "osc_i")],
                              start=OSCILLATOR_START)
    drive, figures = tank(place, hertz)
    print(f"magnify: the oscillator runs at {hertz / 1e9:.4f} GHz; tank {drive['a1']:.3f} V peak, third harmonic "
          f"{figures['tank_h3_pct']:.2f}%, buffer's {figures['buffer_h3_pct']:.2f}%", flush=True)
    figures.update(magnification(runner, drive))
    return figures
