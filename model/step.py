import math

import numpy as np

from measure.charge import NEAR_LOCK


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

    def terms(self, vc, v1, current):
        """a, b, c of vc(t) = a + b t + c exp(-t / tau) under a constant current"""
        settled = current * self.r * self.c1 / self.total
        a = (self.c2 * vc + self.c1 * v1 + self.c1 * settled) / self.total
        return a, current / self.total, self.c1 * (vc - v1 - settled) / self.total

    def vc_integral(self, vc, v1, current, duration):
        """integral of vc over the interval"""
        a, b, c = self.terms(vc, v1, current)
        return a * duration + b * duration ** 2 / 2 + c * self.tau * (1 - math.exp(-duration / self.tau))


class Oscillator:
    """Ring frequency against vc, from a curve or a straight line, carried on at the end slopes."""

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
        if vc < self.voltages[0]:
            return float(self.frequencies[0] + self.slopes[0] * (vc - self.voltages[0]))
        if vc > self.voltages[-1]:
            return float(self.frequencies[-1] + self.slopes[-1] * (vc - self.voltages[-1]))
        return float(np.interp(vc, self.voltages, self.frequencies))

    def slope(self, vc):
        if self.slopes is None:
            (v0, v1), (f0, f1) = self.voltages, self.frequencies
            return (f1 - f0) / (v1 - v0)
        return float(np.interp(vc, self.voltages, self.slopes))


def lagged_exponential(t, tau, lag):
    """response to exp(-t / tau) through a first-order lag from rest, and its integral from 0 to t"""
    if lag == 0:
        return math.exp(-t / tau), tau * (1 - math.exp(-t / tau))
    if abs(tau - lag) > 1e-6 * tau:
        response = tau * (math.exp(-t / tau) - math.exp(-t / lag)) / (tau - lag)
        integral = tau * (tau * (1 - math.exp(-t / tau)) - lag * (1 - math.exp(-t / lag))) / (tau - lag)
        return response, integral
    # equal time constants, the limit of the two above
    x = t / tau
    return x * math.exp(-x), tau * (1 - math.exp(-x) - x * math.exp(-x))


def ring_frequency(loop_filter, vc, v1, current, f0, k0, ring, ring_tau, span):
    """the ring's frequency after span and its phase gained over it (cycles)

    The ring follows f0 + k0 (vc(t) - vc) through a first-order lag of ring_tau
    from the frequency ring at the start of the span.
    """
    a, b, c = loop_filter.terms(vc, v1, current)
    target = f0 + k0 * (a - vc)
    response, integral = lagged_exponential(span, loop_filter.tau, ring_tau)
    frequency = target + k0 * b * (span - ring_tau) + k0 * c * response
    phase = target * span + k0 * b * (span ** 2 / 2 - ring_tau * span) + k0 * c * integral
    if ring_tau > 0:
        start = ring - target + k0 * b * ring_tau
        frequency += start * math.exp(-span / ring_tau)
        phase += start * ring_tau * (1 - math.exp(-span / ring_tau))
    return frequency, phase


def simulate(loop_filter, oscillator, icp, ratio, fref, vc, lag, charge, cycles, tick_fraction=0.125, ring_tau=0.0,
             gain=None):
    """Event-driven tristate PFD and pump.

    The loop closes on an fb edge at t = 0 with the reference lag seconds
    later. Each reset of the PFD adds charge (C) to vc. The ring is taken as
    linear in vc across each interval, and intervals are at most a tick long.
    Its frequency follows vc through a first-order lag of ring_tau (s), the
    starving bias's settling, and starts settled at vc.
    With a gain (A), the pump's charge against the phase error has that slope
    within NEAR_LOCK of zero and icp beyond it.
    Returns the phase error fb minus ref (s) paired at each PFD reset.
    """
    if ring_tau < 0:
        raise ValueError(f"the ring's lag must not be negative, not {ring_tau:g} s")
    if gain is not None and not gain > 0:
        raise ValueError(f"the pump's gain near lock must be positive, not {gain:g} A")
    period = 1 / fref
    tick = tick_fraction * period
    v1 = vc
    ring = oscillator.frequency(vc)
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

        def advance(span):
            return ring_frequency(loop_filter, vc, v1, current, f0, k0, ring, ring_tau, span)

        if phase + advance(duration)[1] >= target:
            low, high = 0.0, duration
            for _ in range(60):
                middle = (low + high) / 2
                if phase + advance(middle)[1] >= target:
                    high = middle
                else:
                    low = middle
            span = high
            event = "fb"
        else:
            span = duration
            event = "ref" if horizon == next_ref else "tick"
        ring, gained = advance(span)
        vc, v1 = loop_filter.advance(vc, v1, current, span)
        phase += gained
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
            error = fb_time - ref_time
            vc += charge / loop_filter.c2
            if gain is not None:
                vc += (gain - icp) * min(max(error, -NEAR_LOCK), NEAR_LOCK) / loop_filter.c2
            errors.append(error)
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


def ring_lag(edges, start, shortest=10e-12, longest=1e-6):
    """First-order lag of the ring's frequency after a step of vc at start, from its rising edges.

    After the step the frequency is taken as f_after + (f_start - f_after) exp(-t / tau),
    which also holds for a bias still settling from before the step, since it settles
    with the same time constant. Returns tau, the frequencies before the step, at the
    step and after it (Hz), and the rms misfit of the edges (s).
    """
    from scipy.optimize import minimize_scalar

    edges = np.asarray(edges, dtype=float)
    before = edges[(edges <= start) & (edges > start - 20e-9)]
    if len(before) < 2:
        raise ValueError(f"{len(before)} ring edges in the 20 ns before the step, 2 needed")
    # the first edge may still carry the step's own edge, so the fit starts at the second
    after = edges[edges > start][1:]
    if len(after) < 8:
        raise ValueError(f"{len(after)} ring edges after the step, 8 needed")
    elapsed = after - start
    count = np.arange(len(after), dtype=float)

    def solve(log_tau):
        tau = math.exp(log_tau)
        basis = np.column_stack([np.ones_like(elapsed), elapsed, tau * (1 - np.exp(-elapsed / tau))])
        coefficients, *_ = np.linalg.lstsq(basis, count, rcond=None)
        return coefficients, count - basis @ coefficients

    result = minimize_scalar(lambda x: float(np.sum(solve(x)[1] ** 2)),
                             bounds=(math.log(shortest), math.log(longest)), method="bounded",
                             options={"xatol": 1e-6})
    tau = math.exp(result.x)
    if tau < 1.01 * shortest or tau > longest / 1.01:
        raise ValueError(f"the ring's lag has no minimum between {shortest:g} and {longest:g} s")
    if 5 * tau > elapsed[-1]:
        raise ValueError(f"the ring's lag of {tau * 1e9:.4g} ns needs five of itself after the step, "
                         f"and the record holds {elapsed[-1] * 1e9:.4g} ns")
    (_, f_after, amplitude), misfit = solve(result.x)
    return {"tau": tau, "f_before": float((len(before) - 1) / (before[-1] - before[0])),
            "f_start": float(f_after + amplitude), "f_after": float(f_after),
            "misfit": float(np.sqrt(np.mean(misfit ** 2)) / f_after)}
