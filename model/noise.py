import math

import numpy as np

from measure.waves import crossings

from .benches import BenchError

SENSE_RING = 1.0
SENSE_PUMP = 10.0
GUARD_PERIODS = 2.0
START_UP = 30e-9
# stated estimates, not simulated: kT/C of the edge-setting node over its slew, rounded up
DIVIDER_EDGE_JITTER = 100e-15
BUFFER_EDGE_JITTER = 50e-15


def kick_times(figures):
    count = figures.number("kicks")
    if count != int(count):
        raise BenchError(f"{figures.path}: kicks = {count} is not a whole number")
    count = int(count)
    times = np.array([figures.number(f"kick_{index:02d}") for index in range(count)])
    if count < 2 or np.any(np.diff(times) <= 0):
        raise BenchError(f"{figures.path}: kick times are missing or out of order")
    return figures.number("charge_c"), times


def edge_shifts(edges, kicks, guard):
    """Shift of the edges at each kick, from the settled edges on either side.

    The edges between one kick (plus guard seconds, while the ring settles)
    and the next are fitted to a + n T, with one period T for the two
    stretches around a kick and an intercept for each, so a slow drift of
    the ring's frequency does not leak into the shift. Returns the intercept
    and period before each kick and the shift (s, positive when the kick
    delays the edges)."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.arange(len(edges), dtype=float)
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    stretches = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (edges > low + guard) & (edges < high)
        if np.count_nonzero(inside) < 2:
            raise BenchError("a stretch between kicks has fewer than two settled edges, so a shift is unknown")
        stretches.append(inside)
    origins, periods, shifts = [], [], []
    for number in range(len(kicks)):
        before, after = stretches[number], stretches[number + 1]
        design = np.zeros((np.count_nonzero(before) + np.count_nonzero(after), 3))
        design[:, 0] = np.concatenate((index[before], index[after]))
        design[: np.count_nonzero(before), 1] = 1
        design[np.count_nonzero(before):, 2] = 1
        times = np.concatenate((edges[before], edges[after]))
        (period, first, second), *_ = np.linalg.lstsq(design, times, rcond=None)
        origins.append(first)
        periods.append(period)
        shifts.append(second - first)
    return np.array(origins), np.array(periods), np.array(shifts)


def isf(time, reference_node, output, kicks, charge, level, start=START_UP):
    """timing sensitivity h (s/C) at each kick's phase of the reference node's cycle.

    A kick that moves the output's edges later by d gives h = d / charge. The
    phase is the kick's time after the reference node's rising crossing, in
    cycles, with the crossing placed from the output's fitted edges and the
    delay between the two nodes measured before the first kick."""
    edges = crossings(time, output, level, "rise")
    edges = edges[edges > time[0] + start]
    node_edges = crossings(time, reference_node, level, "rise")
    before = node_edges[(node_edges > time[0] + start) & (node_edges < kicks[0])]
    if len(before) < 3:
        raise BenchError("fewer than three reference-node edges before the first kick")
    period_guess = float(np.median(np.diff(before)))
    origins, periods, shifts = edge_shifts(edges, kicks, GUARD_PERIODS * period_guess)
    # reference node edge against the output edge of the same cycle
    offset = float(np.mean(np.mod(before - origins[0] + periods[0] / 2, periods[0]) - periods[0] / 2))
    phases = np.mod((kicks - origins - offset) / periods, 1.0)
    return phases, shifts / charge, float(np.mean(periods))


def periodic_interp(x, points, values):
    order = np.argsort(points)
    points, values = np.asarray(points)[order], np.asarray(values)[order]
    points = np.concatenate((points[-1:] - 1, points, points[:1] + 1))
    values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(x, points, values)


def cycle_points(time, reference_node, columns, kicks, count, level):
    """node voltages at count equal phases of the last clean cycle before the first kick"""
    edges = crossings(time, reference_node, level, "rise")
    edges = edges[(edges > time[0] + START_UP) & (edges < kicks[0])]
    if len(edges) < 2:
        raise BenchError("no whole cycle of the reference node before the first kick")
    first, last = edges[-2], edges[-1]
    phases = np.arange(count) / count
    times = first + phases * (last - first)
    rows = []
    for index, (phase, moment) in enumerate(zip(phases, times)):
        rows.append([index, phase] + [float(np.interp(moment, time, column)) for column in columns])
    return rows


def white_and_flicker(frequency, density, low=1e4, high=1e8):
    """W + F / f fitted to a current noise PSD (A^2/Hz) with relative weights"""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"noise spectrum has fewer than 3 points between {low:g} and {high:g} Hz")
    f, s = frequency[inside], density[inside]
    design = np.column_stack((np.ones_like(f), 1 / f)) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        raise BenchError(f"noise spectrum fits W = {white:.3g}, F = {flicker:.3g}, and a negative part is no density")
    return float(white), float(flicker)


def ring_timing_density(h_at_points, white, flicker, nodes):
    """one-sided PSD coefficients of the ring's timing rate: A + B / f (s^2/s^2/Hz)"""
    h = np.asarray(h_at_points)
    a = nodes * float(np.mean(h ** 2 * np.asarray(white)))
    b = nodes * float(np.mean(h * np.sqrt(np.asarray(flicker)))) ** 2
    return a, b


def ring_phase_noise(frequency, carrier, a, b):
    """open-loop single-sideband phase noise (linear, 1/Hz) of the ring from its timing-rate PSD"""
    f = np.asarray(frequency, dtype=float)
    timing = (a + b / f) / (2 * math.pi * f) ** 2
    return (2 * math.pi * carrier) ** 2 * timing / 2


def pump_phase_noise(loop, frequency, current_density, duty):
    """single-sideband phase noise (linear, 1/Hz) at the output from the pump's output current noise

    Both switches are on only for the reset pulse, so the noise (A^2/Hz) is weighted by the
    pulse's share of the reference period, referred to the PFD's input through Icp and carried
    to the output by N H(f)."""
    if not 0 < duty < 1:
        raise ValueError(f"the reset pulse's duty must lie between 0 and 1, not {duty:g}")
    if not loop.icp > 0:
        raise ValueError(f"the pump current must be positive, not {loop.icp:g} A")
    density = np.asarray(current_density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the pump's current noise density must be finite and not negative")
    transfer = np.abs(loop.transfer(frequency)) ** 2
    return duty * density * (2 * math.pi / loop.icp) ** 2 * loop.ratio ** 2 * transfer / 2


def edge_floor(jitter, rate):
    """single-sideband floor of white jitter sampled once a cycle at rate"""
    phase = 2 * math.pi * rate * jitter
    return phase ** 2 / rate
