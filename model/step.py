import math

import numpy as np


class Filter:
    """Exact response of R + C1 in parallel with C2 to a constant pump current."""

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def advance(self, vc, v1, current, duration):
        charge = self.c2 * vc + self.c1 * v1 + current * duration
        settled = current * self.r * self.c1 / self.total
        difference = settled + (vc - v1 - settled) * math.exp(-duration / self.tau)
        return (charge + self.c1 * difference) / self.total, (charge - self.c2 * difference) / self.total

    def vc_integral(self, vc, v1, current, duration):
        """integral of vc over the interval"""
        charge = self.c2 * vc + self.c1 * v1
        settled = current * self.r * self.c1 / self.total
        decay = (vc - v1 - settled) * self.tau * (1 - math.exp(-duration / self.tau))
        return (charge * duration + current * duration ** 2 / 2 + self.c1 * (settled * duration + decay)) / self.total


class Oscillator:
    """Ring frequency against vc, from a curve or a straight line."""

    def __init__(self, voltages, frequencies):
        self.voltages = np.asarray(voltages, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.slopes = np.gradient(self.frequencies, self.voltages) if len(self.voltages) > 2 else None

    @classmethod
    def line(cls, frequency, kvco, vc):
        return cls([vc - 10, vc + 10], [frequency - 10 * kvco, frequency + 10 * kvco])

    def frequency(self, vc):
        if len(self.voltages) == 2:
            (v0, v1), (f0, f1) = self.voltages, self.frequencies
            return f0 + (f1 - f0) * (vc - v0) / (v1 - v0)
        return float(np.interp(vc, self.voltages, self.frequencies))

    def slope(self, vc):
        if self.slopes is None:
            (v0, v1), (f0, f1) = self.voltages, self.frequencies
            return (f1 - f0) / (v1 - v0)
        return float(np.interp(vc, self.voltages, self.slopes))


def simulate(loop_filter, oscillator, icp, ratio, fref, vc, lag, charge, cycles, tick_fraction=0.125):
    """Event-driven tristate PFD and pump.

    The loop closes on an fb edge at t = 0 with the reference lag seconds
    later. Each reset of the PFD adds charge (C) to vc. The ring is taken as
    linear in vc across each interval, and intervals are at most a tick long.
    Returns the phase error fb minus ref (s) paired at each PFD reset.
    """
    period = 1 / fref
    tick = tick_fraction * period
    v1 = vc
    time = 0.0
    phase = 0.0
    target = ratio
    up, dn = False, True
    fb_time = 0.0
    ref_time = None
    next_ref = lag
    errors = []
    references = 0
    while references < cycles:
        current = icp * (up - dn)
        horizon = min(next_ref, time + tick)
        duration = horizon - time
        f0 = oscillator.frequency(vc)
        k0 = oscillator.slope(vc)

        def phase_at(span):
            return phase + (f0 - k0 * vc) * span + k0 * loop_filter.vc_integral(vc, v1, current, span)

        if phase_at(duration) >= target:
            low, high = 0.0, duration
            for _ in range(60):
                middle = (low + high) / 2
                if phase_at(middle) >= target:
                    high = middle
                else:
                    low = middle
            span = high
            event = "fb"
        else:
            span = duration
            event = "ref" if horizon == next_ref else "tick"
        new_phase = phase_at(span)
        vc, v1 = loop_filter.advance(vc, v1, current, span)
        phase = new_phase
        time += span

        if event == "fb":
            target += ratio
            dn = True
            fb_time = time
        elif event == "ref":
            up = True
            ref_time = time
            next_ref += period
            references += 1
        if up and dn:
            up = dn = False
            vc += charge / loop_filter.c2
            errors.append(fb_time - ref_time)
    return np.array(errors)


def lock_time(errors, period, tolerance):
    """time of the last reference edge whose error is off its final value by more than tolerance"""
    final = float(np.mean(errors[-20:]))
    off = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(off) == 0:
        return 0.0
    if off[-1] >= len(errors) - 20:
        raise ValueError("the phase error has not settled by the end of the run")
    return float((off[-1] + 1) * period)
