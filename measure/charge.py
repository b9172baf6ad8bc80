import math

import numpy as np

from measure import MeasureError, naming
from measure.waves import crossings, periods, read_wrdata, rising_edges


# charge per cycle of the charge bench

def cycle_boundaries(ref_edges, period):
    """Half a period ahead of every ref edge, where the pump has been off longest."""
    if len(ref_edges) < 2:
        raise MeasureError(f"{len(ref_edges)} ref edges, at least 2 needed for a whole cycle")
    return np.append(ref_edges - period / 2, ref_edges[-1] + period / 2)


def integral_at(time, values, points):
    if points[0] < time[0] or points[-1] > time[-1]:
        raise MeasureError(f"cycle boundaries {points[0]:.4g} .. {points[-1]:.4g} s fall outside the record "
                           f"{time[0]:.4g} .. {time[-1]:.4g} s")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return np.interp(points, time, running)


def cycle_charges(time, current, vc, boundaries, capacitance):
    """Net charge into vc each cycle: what the held node took, plus the change on vc's own capacitance."""
    if not capacitance > 0:
        raise MeasureError(f"vc capacitance {capacitance:g} F is not positive")
    return np.diff(integral_at(time, current, boundaries)) + capacitance * np.diff(np.interp(boundaries, time, vc))


def cycle_offsets(ref_edges, fb_edges, resolution=1e-12):
    """fb edge nearest each ref edge, less the ref edge, rounded to the resolution (late fb is positive)."""
    if len(fb_edges) < 1:
        raise MeasureError("no fb edge")
    following = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    preceding = np.clip(following - 1, 0, len(fb_edges) - 1)
    late, early = fb_edges[following] - ref_edges, fb_edges[preceding] - ref_edges
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    return np.round(nearest / resolution) * resolution


def offset_gains(charges, offsets, tolerance=0.5e-12):
    """Charge against offset for every nonzero offset, from the last cycle at that offset less
    the zero-offset charge there, drawn straight between the last cycles of the zero-offset runs
    either side."""
    charges, offsets = np.asarray(charges, float), np.asarray(offsets, float)
    zero = np.abs(offsets) < tolerance
    ends = np.flatnonzero(zero & ~np.append(zero[1:], False))
    gains = {}
    for offset in sorted(set(np.round(offsets[~zero] / tolerance) * tolerance)):
        cycle = np.flatnonzero(np.abs(offsets - offset) < tolerance)[-1]
        before, after = ends[ends < cycle], ends[ends > cycle]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError(f"offset {offset * 1e12:g} ps in cycle {cycle} has no zero-offset cycle on both sides")
        baseline = np.interp(cycle, [before[-1], after[0]], charges[[before[-1], after[0]]])
        gains[float(offset)] = float((charges[cycle] - baseline) / offset)
    return gains


def gain_balance_pct(gains, tolerance=0.5e-12):
    """Largest distance of the UP and DN gains at equal offsets either way, in % of the smaller
    magnitude, over every offset present on both sides; a gain of the wrong sign counts in full."""
    pairs = []
    for offset, late in gains.items():
        if offset > 0:
            early = [gain for other, gain in gains.items() if abs(other + offset) < tolerance]
            if early:
                pairs.append((late, early[0]))
    if not pairs:
        raise MeasureError("no offset on both sides of zero, so the UP and DN gains can't be compared")
    for late, early in pairs:
        if late == 0 or early == 0:
            raise MeasureError(f"a gain of zero ({late:g} and {early:g} A) has no balance")
    return max(abs(late - early) / min(abs(late), abs(early)) for late, early in pairs) * 100


def pump_current(gains, smallest=500e-12):
    """Icp of each path, from the offsets of at least smallest, where turn-on and reset no longer matter."""
    up = [gain for offset, gain in gains.items() if offset >= smallest]
    down = [gain for offset, gain in gains.items() if offset <= -smallest]
    if not up or not down:
        raise MeasureError(f"no phase offset of {smallest * 1e12:g} ps or more on both sides, so Icp is unknown")
    icp_up, icp_down = float(np.mean(up)), float(np.mean(down))
    if icp_up <= 0 or icp_down <= 0:
        raise MeasureError(f"pump current from the large offsets is {icp_up:g} A up and {icp_down:g} A down")
    return icp_up, icp_down


# held case: one run of cycles at each offset, read at its last cycle

def offset_runs(offsets, tolerance=0.5e-12):
    """(offset, first cycle, last cycle) of each run of cycles at one offset, in record order."""
    offsets = np.round(np.asarray(offsets, float) / tolerance) * tolerance
    if len(offsets) == 0:
        raise MeasureError("no cycle")
    starts = np.flatnonzero(np.append(True, np.diff(offsets) != 0))
    ends = np.append(starts[1:] - 1, len(offsets) - 1)
    return [(float(offsets[start]), int(start), int(end)) for start, end in zip(starts, ends)]


def sweep_runs(offsets, largest=100e-12, widest=20e-12, tolerance=0.5e-12):
    """The longest chain of adjacent runs whose offsets lie within largest of zero and step by
    at most widest; it must reach from -largest to +largest. Returns (offset, last cycle) pairs."""
    runs = offset_runs(offsets, tolerance)
    best, chain = [], []
    for offset, start, end in runs:
        small = abs(offset) <= largest + tolerance
        joined = small and chain and 0 < abs(offset - chain[-1][0]) <= widest + tolerance
        chain = chain + [(offset, end)] if joined else ([(offset, end)] if small else [])
        if len(chain) > len(best):
            best = chain
    found = [offset for offset, _ in best]
    if not found or min(found) > -largest + tolerance or max(found) < largest - tolerance:
        raise MeasureError(f"no run of offsets in steps of at most {widest * 1e12:g} ps from {-largest * 1e12:g} "
                           f"to {largest * 1e12:g} ps")
    return best


# the offsets either side of the zero-charge offset over which the gain near lock is read
NEAR_LOCK = 20e-12


def gain_near_lock(charges, offsets, span=NEAR_LOCK, largest=80e-12, tolerance=0.5e-12):
    """Where the charge of the sweep's runs crosses zero, read piecewise linearly, and the slope
    over span either side of it. Returns the offset, the slope, the charge at zero offset and
    the charge of every run of the sweep by its offset."""
    sweep = sorted(sweep_runs(offsets, largest, tolerance=tolerance))
    points = np.array([offset for offset, _ in sweep])
    values = np.array([charges[last] for _, last in sweep])
    zero = [last for offset, last in sweep if abs(offset) < tolerance]
    if not zero:
        raise MeasureError("the sweep has no run at zero offset")
    rising = (values[:-1] < 0) & (values[1:] >= 0)
    falling = (values[:-1] > 0) & (values[1:] <= 0)
    crossings = np.flatnonzero(rising | falling)
    if len(crossings) != 1:
        raise MeasureError(f"the charge crosses zero {len(crossings)} times from {points[0] * 1e12:g} to "
                           f"{points[-1] * 1e12:g} ps, not once")
    index = crossings[0]
    crossing = float(points[index] - values[index] * (points[index + 1] - points[index])
                     / (values[index + 1] - values[index]))
    if crossing - span < points[0] - tolerance or crossing + span > points[-1] + tolerance:
        raise MeasureError(f"the charge crosses zero at {crossing * 1e12:.4g} ps, and {span * 1e12:g} ps either "
                           f"side of it leaves the sweep from {points[0] * 1e12:g} to {points[-1] * 1e12:g} ps")
    late, early = np.interp([crossing + span, crossing - span], points, values)
    slope = float((late - early) / (2 * span))
    if not slope > 0:
        raise MeasureError(f"the charge's slope across its zero at {crossing * 1e12:.4g} ps is {slope * 1e6:.4g} uA, "
                           "not positive, so the pump does not restore the loop there")
    return crossing, slope, float(charges[zero[0]]), dict(zip(points.tolist(), values.tolist()))


def interval_slopes(charges, sweep):
    """Charge per second of offset between adjacent runs of the sweep: (from, to, slope)."""
    return [(first, second, float((charges[last] - charges[before]) / (second - first)))
            for (first, before), (second, last) in zip(sweep[:-1], sweep[1:])]


def sweep_settling(charges, sweep):
    """Largest change of the charge between the last two cycles of any run of the sweep."""
    if any(last < 1 for _, last in sweep):
        raise MeasureError("a run of the sweep starts the record, so its settling can't be read")
    return float(max(abs(charges[last] - charges[last - 1]) for _, last in sweep))


def interval_error_pct(slopes, icp):
    """Largest distance of an interval's slope from icp, in %."""
    if not slopes:
        raise MeasureError("no interval of offsets, so the slope can't be read")
    return max(abs(slope / icp - 1) for _, _, slope in slopes) * 100


def cycle_widths(time, signal, level, boundaries):
    """Width of the one pulse above level that starts in each cycle."""
    rises, falls = high_intervals(time, signal, level)
    widths = []
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        inside = np.flatnonzero((rises >= start) & (rises < end))
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} pulses start in the cycle from {start:.4g} to {end:.4g} s, not one")
        widths.append(float(falls[inside[0]] - rises[inside[0]]))
    return np.array(widths)


def width_tracking(differences, sweep):
    """How the up less dn width at the pins follows the offset over the sweep: the least-squares
    slope of the width difference against the offset, and the largest distance of the
    difference less its value at zero offset from the offset itself."""
    offsets = np.array([offset for offset, _ in sweep])
    widths = np.array([differences[last] for _, last in sweep])
    zero = np.flatnonzero(np.abs(offsets) < 0.5e-12)
    if len(zero) != 1:
        raise MeasureError("the sweep has no run at zero offset, so the width difference has no origin")
    gain = float(np.polyfit(offsets, widths, 1)[0])
    return gain, float(np.max(np.abs(widths - widths[zero[0]] - offsets)))


# pulses and switches

def high_intervals(time, signal, level):
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises), len(falls))
    return rises[:count], falls[:count]


def reset_pulses(time, up, down, level):
    """Widths of the times when up and dn are both above level, one per overlap."""
    up_rises, up_falls = high_intervals(time, up, level)
    down_rises, down_falls = high_intervals(time, down, level)
    widths = []
    for start, end in zip(up_rises, up_falls):
        overlap = np.minimum(end, down_falls) - np.maximum(start, down_rises)
        if np.any(overlap > 0):
            widths.append(float(overlap.max()))
    if not widths:
        raise MeasureError("up and dn are never high together, so there is no reset pulse")
    return np.array(widths)


def turn_on(time, gate, current, level, edge, target):
    """From each gate crossing of level to the switch current reaching target, for pulses
    of 500 ps or more; the latest of them, and whether every pulse reached target. A pulse
    whose current never reaches target counts as its whole length, a lower bound."""
    starts = crossings(time, gate, level, edge)
    ends = crossings(time, gate, level, "fall" if edge == "rise" else "rise")
    magnitude = np.abs(current)
    delays, reached_all = [], True
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0 or later[0] - start < 500e-12:
            continue
        inside = np.flatnonzero((time > start) & (time < later[0]))
        reached = inside[magnitude[inside] >= target]
        if len(reached) == 0:
            delays.append(later[0] - start)
            reached_all = False
            continue
        first = reached[0]
        crossing = np.interp(target, magnitude[first - 1:first + 1], time[first - 1:first + 1])
        delays.append(crossing - start)
    if not delays:
        raise MeasureError("no switch pulse of 500 ps or more, so the turn-on can't be read")
    return float(max(delays)), reached_all


def pulse_swing(time, up, down, ref_edges, offsets, period, tolerance=0.5e-12):
    """Lower of the up and dn peaks over the closing run of zero-offset cycles, each cycle
    from half a period before its ref edge to half a period after."""
    zero = np.abs(np.asarray(offsets)) <= tolerance
    if not zero[-1]:
        raise MeasureError("the record does not end at zero offset, so the reset pulse's swing can't be read")
    first = len(zero) - np.argmin(zero[::-1]) if not zero.all() else 0
    peaks = []
    for edge in ref_edges[first:]:
        inside = (time >= edge - period / 2) & (time < edge + period / 2)
        if not inside.any():
            raise MeasureError(f"no samples in the cycle at {edge:.4g} s")
        peaks.append(min(float(up[inside].max()), float(down[inside].max())))
    return min(peaks)


# settling under switching

def settling_fit(times, charges, shortest=1e-10):
    """charges ~ final + amplitude exp(-times / tau), least squares; tau over a log grid, then refined."""
    times, charges = np.asarray(times, float), np.asarray(charges, float)
    if len(times) < 6 or len(times) != len(charges) or not np.all(np.isfinite(charges)):
        raise MeasureError(f"{len(charges)} cycle charges, at least 6 finite ones needed for a settling fit")
    span = times[-1] - times[0]

    def residual(tau):
        basis = np.column_stack((np.ones_like(times), np.exp(-(times - times[0]) / tau)))
        solution, *_ = np.linalg.lstsq(basis, charges, rcond=None)
        return float(np.sum((basis @ solution - charges) ** 2)), solution

    grid = np.geomspace(shortest, 20 * span, 400)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if residual(first)[0] < residual(second)[0]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    (final, amplitude) = residual(tau)[1]
    if best == len(grid) - 1:
        raise MeasureError(f"settling fit: no time constant up to {grid[-1]:.3g} s fits")
    return float(final), float(amplitude * math.exp(times[0] / tau)), float(tau)


def charge_after(times, charges, final, moment):
    """|charge - final| of the cycle that starts at moment or first after it."""
    later = np.flatnonzero(np.asarray(times) >= moment - 1e-15)
    if len(later) == 0:
        raise MeasureError(f"record ends before {moment * 1e9:g} ns after switching starts")
    return float(abs(charges[later[0]] - final))


# cycles of one record

def charge_case(path, vdd, capacitance, columns):
    wave = read_wrdata(path)
    time = wave.time
    level = vdd / 2
    with naming(path):
        ref = rising_edges(wave, columns["ref"], level)
        fb = rising_edges(wave, columns["fb"], level)
        period = float(np.median(periods(ref))) if len(ref) > 1 else 0.0
        boundaries = cycle_boundaries(ref, period)
        charges = cycle_charges(time, wave.column(columns["current"]), wave.column(columns["vc"]), boundaries, capacitance)
        offsets = cycle_offsets(ref, fb)
    return wave, ref, charges, offsets


# summary over vc

def filter_summary(results):
    """Worst of the short cases on the filter: the largest charge at zero offset and the largest
    imbalance of the UP and DN gains."""
    if not results:
        raise MeasureError("no short case to summarise")
    return {
        "worst_fc": max(abs(result["charge_fc"]) for result in results),
        "gain_balance_pct": max(result["gain_balance_pct"] for result in results),
    }


def held_summary(results):
    """Worst of the held cases: slope, turn-on, reset pulse and width tracking, and the least margin."""
    if not results:
        raise MeasureError("no held case to summarise")
    return {
        "slope_err_pct": max(result["slope_err_pct"] for result in results),
        "turn_on_ps": max(max(result["turn_on_up_ps"], result["turn_on_dn_ps"]) for result in results),
        "reset_pulse_ps": max(result["reset_pulse_ps"] for result in results),
        "reset_margin_ps": min(result["reset_margin_ps"] for result in results),
        "reset_swing_pct": min(result["reset_swing_pct"] for result in results),
        "turn_on_unreached": sum(result["turn_on_unreached"] for result in results),
        "width_err_ps": max(result["width_err_ps"] for result in results),
        "held_zero_fc": max(abs(result["zero_fc"]) for result in results),
        "held_settle_fc": max(result["settle_fc"] for result in results),
    }
