"""Open-loop response of the filter, oscillator and divider to known detector charges"""

import numpy as np

from qpll import loop
from qpll.measure import MeasureError


class OpenLoop:
    """The filter driven by the charge table's pulses, the tuning curve turning vctrl into VCO phase, and
    the divider's edges at every ratio cycles of that phase."""

    def __init__(self, offsets, charges, vctrl, f, r1, c1, c2, r3, c3, ratio=32, step=10e-12, pulse_extra=100e-12,
                 lag=(0.0, 0.0), pump_delay=0.0):
        self.offsets, self.charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
        if len(self.offsets) < 3 or np.any(np.diff(self.offsets) <= 0):
            raise MeasureError("the charge table needs three or more rising offsets")
        self.vctrl, self.f = np.asarray(vctrl, dtype=float), np.asarray(f, dtype=float)
        self.ratio, self.step, self.extra = ratio, step, pulse_extra

        self.share, tau = loop.check_lag(lag)
        self.delay = loop.check_delay(pump_delay)
        self.hold, self.inject = loop.filter_step(r1, c1, c2, r3, c3, step, tau)

    def charge(self, offset):
        return loop.table_charge(self.offsets, self.charges, offset)

    def currents(self, times, edges, offsets):
        """Pump current at each step, each pulse's charge spread over the offset and the reset's overlap from
        the detector and pump's delay after its first edge."""
        current = np.zeros(len(times) - 1)
        for edge, offset in zip(edges, offsets):
            begin, width = edge + min(0.0, offset) + self.delay, abs(offset) + self.extra
            overlap = np.clip(np.minimum(times[1:], begin + width) - np.maximum(times[:-1], begin), 0.0, None)
            current += self.charge(offset) * overlap / width / self.step
        return current

    def run(self, vstart, start, stop, edges, offsets):
        """Times, vctrl and VCO phase in cycles from start (phase 0) to stop, with the filter at vstart."""
        times = start + self.step * np.arange(int(np.ceil((stop - start) / self.step)) + 1)
        current = self.currents(times, edges, offsets)
        state = np.full(4, float(vstart))
        states = np.empty((len(times), 4))
        states[0] = state
        for index, amps in enumerate(current):
            state = self.hold @ state + self.inject * amps
            states[index + 1] = state
        control = states[:, 2]
        hertz = np.interp(loop.seen_by_varactors(states, self.share), self.vctrl, self.f)
        phase = np.concatenate([[0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * self.step)])
        return times, control, phase

    def divided_edges(self, times, phase, base, delay, count):
        """The divider's first count edges, one each ratio VCO cycles from the phase base, each delay after
        the VCO edge that clocks it."""
        targets = base + self.ratio * np.arange(count)
        if targets[-1] >= phase[-1]:
            raise MeasureError("the model's run ends before its last divided edge")
        return np.interp(targets, phase, times) + delay


def odd_shift(plus, minus):
    """Half the difference of two edge lists over their common length."""
    count = min(len(plus), len(minus))
    return (np.asarray(plus[:count], dtype=float) - np.asarray(minus[:count], dtype=float)) / 2
