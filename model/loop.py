import math

import numpy as np


class Loop:
    """Third-order type-II charge-pump loop; phase in radians, Kvco in Hz/V.

    The ring's frequency may follow vc through a first-order lag (s), a fourth pole.
    """

    def __init__(self, icp, r, c1, c2, kvco, ratio, lag=0.0):
        if lag < 0:
            raise ValueError(f"the ring's lag must not be negative, not {lag:g} s")
        self.icp, self.r, self.c1, self.c2 = icp, r, c1, c2
        self.kvco, self.ratio, self.lag = kvco, ratio, lag

    def impedance(self, s):
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))

    def open_gain(self, s):
        return self.icp * self.kvco * self.impedance(s) / (self.ratio * s * (1 + s * self.lag))

    def transfer(self, frequency):
        """jitter transfer, fb phase over ref phase"""
        gain = self.open_gain(2j * np.pi * np.asarray(frequency, dtype=float))
        return gain / (1 + gain)

    def error_transfer(self, frequency):
        return 1 - self.transfer(frequency)

    def gain_constant(self):
        return self.icp * self.r * self.kvco / (2 * math.pi * self.ratio)

    def resistor_share(self, frequency):
        """from a voltage in series with R to the ring's control: vc, then the lag"""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2) / (1 + s * self.lag)

    def poles(self):
        # N s^2 Ct (1 + s R Cs) (1 + s lag) + Icp Kvco (1 + s R C1) = 0
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        k = self.icp * self.kvco
        loop_filter = np.polymul([self.ratio * total * self.r * series, self.ratio * total, 0, 0], [self.lag, 1])
        return np.roots(np.polyadd(loop_filter, [k * self.r * self.c1, k]))

    def slowest_time_constant(self):
        return float(1 / np.min(np.abs(self.poles().real)))

    def crossover(self):
        from scipy.optimize import brentq
        return brentq(lambda f: abs(self.open_gain(2j * math.pi * f)) - 1, 1e3, 1e10)

    def phase_margin_deg(self):
        f = self.crossover()
        return 180 + math.degrees(np.angle(self.open_gain(2j * math.pi * f)))


def bandwidth(loop, low=1e3, high=1e10):
    """-3 dB frequency of the jitter transfer, above its peak."""
    from scipy.optimize import brentq
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    magnitude = np.abs(loop.transfer(grid))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    peak = int(np.argmax(magnitude))
    below = below[below > peak]
    if len(below) == 0:
        raise ValueError("the jitter transfer never falls 3 dB inside the search range")
    index = below[0]
    return brentq(lambda f: abs(loop.transfer(f)) - 1 / math.sqrt(2), grid[index - 1], grid[index])


def peaking_db(loop, low=1e3, high=1e10):
    from scipy.optimize import minimize_scalar
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    magnitude = np.abs(loop.transfer(grid))
    index = int(np.argmax(magnitude))
    if 0 < index < len(grid) - 1:
        result = minimize_scalar(lambda x: -abs(loop.transfer(10 ** x)),
                                 bounds=(math.log10(grid[index - 1]), math.log10(grid[index + 1])), method="bounded")
        best = max(magnitude[index], -result.fun)
    else:
        best = magnitude[index]
    return float(20 * math.log10(max(best, 1.0)))


def integrated_jitter(frequency, dbc_per_hz, carrier, low, high):
    """rms jitter in s of a single-sideband profile L(f) in dBc/Hz over low..high."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or np.count_nonzero(inside) < 2:
        raise ValueError(f"profile covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    # log-log interpolation onto a dense grid
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    level = np.interp(np.log10(grid), np.log10(frequency), np.asarray(dbc_per_hz, dtype=float))
    power = 2 * np.trapezoid(10 ** (level / 10), grid)
    return math.sqrt(power) / (2 * math.pi * carrier)


def spur_dbc(charge, loop, fref):
    """reference spur of a net charge per cycle landing as an impulse on vc."""
    ripple = 2 * abs(charge) * fref * abs(loop.impedance(2j * math.pi * fref))
    beta = loop.kvco * ripple / fref
    return 20 * math.log10(max(beta, 1e-15) / 2)
