"""Waveform measurements"""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or does not hold what was asked for."""


def read_wrdata(path, names=(), until=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, holding names and reaching until."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header or re.match(r"^[-+0-9.]", header[0]):
        raise MeasureError(f"{path}: no header line of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    columns = {name: data[:, index] for index, name in enumerate(header)}

    # Check the columns asked for and the end of the run
    wanted = [*names, "time"] if until is not None else names
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]}")
    if until is not None and columns["time"][-1] < until:
        raise MeasureError(f"{path}: the run ended at {columns['time'][-1] * 1e9:.2f} ns")
    return columns


def _check(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("time and value must be equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time goes backwards")

    # Drop repeated time points, which ngspice writes at breakpoints
    keep = np.append(step > 0, True)
    return t[keep], v[keep]


def crossings(t, v, level=0.0, edge="rise", start=None):
    """Times at which v crosses level, interpolated linearly between samples."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times if start is None else times[times >= start]


def _periods(t, v, level, start, least=2):
    rises = crossings(t, v, level, "rise", start)
    if len(rises) < least + 1:
        raise MeasureError(f"only {len(rises)} rising crossings of {level:g} after the start")
    return rises


def frequency(t, v, level=0.0, start=None):
    """Mean frequency over whole cycles between the first and last rising crossing."""
    rises = _periods(t, v, level, start)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level=0.0, start=None):
    """Share of each whole cycle spent above level, in percent, averaged."""
    rises = _periods(t, v, level, start)
    falls = crossings(t, v, level, "fall", rises[0])
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError("a cycle without exactly one falling crossing")
        high.append((inside[0] - begin) / (end - begin))
    return 100.0 * float(np.mean(high))


def quadrature_lag_deg(t, i_diff, q_diff, start=None):
    """Degrees by which Q lags I, from rising zero crossings, in (-180, 180]."""
    i_rises = _periods(t, i_diff, 0.0, start)
    q_rises = crossings(t, q_diff, 0.0, "rise", i_rises[0])
    lags = []
    for begin, end in zip(i_rises[:-1], i_rises[1:]):
        inside = q_rises[(q_rises >= begin) & (q_rises < end)]
        if len(inside) != 1:
            raise MeasureError("a cycle of I without exactly one rising crossing of Q")
        lags.append(360.0 * (inside[0] - begin) / (end - begin))
    lag = float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(lags))))))
    return lag if lag > -180.0 else lag + 360.0


def retime_margin(t, clock, data, level=0.0, start=None):
    """Least time from a data edge back to the rising clock edge before it (hold side) and on to the next one (setup side)."""
    clock_rises = crossings(t, clock, level, "rise", start)
    if len(clock_rises) < 2:
        raise MeasureError(f"only {len(clock_rises)} rising clock edges")
    edges = crossings(t, data, level, "both", start)
    edges = edges[(edges > clock_rises[0]) & (edges < clock_rises[-1])]
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} data edges between clock edges")
    after = np.searchsorted(clock_rises, edges)
    hold = edges - clock_rises[after - 1]
    setup = clock_rises[after] - edges
    return float(hold.min()), float(setup.min())


def edge_time(t, v, low, high, start=None):
    """10 to 90% time of the first rising edge after start, for levels low and high."""
    if not low < high:
        raise MeasureError("the low level must be under the high level")
    bottom = crossings(t, v, low, "rise", start)
    if len(bottom) == 0:
        raise MeasureError(f"no rising crossing of {low:g}")
    top = crossings(t, v, high, "rise", bottom[0])
    if len(top) == 0:
        raise MeasureError(f"no rising crossing of {high:g} after {bottom[0]:g} s")
    return float(top[0] - bottom[0])


def time_average(t, v, begin, end):
    """Mean of v over [begin, end], trapezoidal on the simulator's own steps."""
    t, v = _check(t, v)
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples to average from {begin:g} to {end:g} s")
    t, v = t[inside], v[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def value(text, name):
    """The number that a line 'name = number' gives, the last one where there are several."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"no figure {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise MeasureError(f"figure {name} is not a number: {found[-1]}") from None
    if not math.isfinite(number):
        raise MeasureError(f"figure {name} is {number}")
    return number
