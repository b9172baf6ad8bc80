import math

import numpy as np

from measure import MeasureError
from measure.loop import WINDOW_CYCLES


# reference spur

def tone_amplitude(time, values, frequency):
    return float(abs(2 / len(values) * np.sum(values * np.exp(-2j * np.pi * frequency * time))))


def detrend(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return y - (intercept + slope * x)


def to_dbc(beta):
    return 20 * math.log10(max(beta, 1e-15) / 2)


def edge_spur_dbc(edges, fref, fout, cycles=WINDOW_CYCLES):
    ratio = round(fout / fref)
    if abs(fout / fref - ratio) > 1e-6:
        raise MeasureError(f"output frequency {fout:g} Hz is not a whole multiple of the reference {fref:g} Hz")
    count = cycles * ratio
    if len(edges) < count:
        raise MeasureError(f"output has {len(edges)} rising edges, {count} needed for {cycles} reference cycles")
    times = np.asarray(edges[-count:])
    phase = 2 * np.pi * fout * detrend(np.arange(count, dtype=float), times)
    return to_dbc(tone_amplitude(times, phase, fref))


def vc_ripple(time, vc, fref, cycles=WINDOW_CYCLES, points_per_cycle=1024):
    start = time[-1] - cycles / fref
    if start < time[0]:
        raise MeasureError(f"record is {time[-1] - time[0]:.3g} s long, {cycles} reference cycles needed")
    # the line through both ends of the window removes drift and leaves every whole-cycle tone alone
    grid = start + np.arange(cycles * points_per_cycle + 1) / (points_per_cycle * fref)
    values = np.interp(grid, time, vc)
    values -= values[0] + (values[-1] - values[0]) * (grid - start) / (grid[-1] - start)
    return tone_amplitude(grid[:-1], values[:-1], fref)


def vc_spur_dbc(time, vc, fref, kvco, cycles=WINDOW_CYCLES):
    return to_dbc(kvco * vc_ripple(time, vc, fref, cycles) / fref)


# supply power

def window_mean(time, values, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} .. {end:.4g} s is not inside the record {time[0]:.4g} .. {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(y, t) / (end - start))


def supply_power_mw(time, voltage, current, start, end):
    power = window_mean(time, -np.broadcast_to(voltage, current.shape) * current, start, end) * 1e3
    if power <= 0:
        raise MeasureError(f"supply delivers {power:.4g} mW, so the current column or its sign is wrong")
    return power
