#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

BANDS = 16
VC_LOW = 0.3
VC_HIGH = 1.5
PHASES = 8
WINDOW_CYCLES = 20
SETTLE_LIMIT = 1e-12
TAIL_SPAN = 1e-6
TAIL_SHORTEST = 10e-9
TAIL_LONGEST = 4e-6
CHARGE_FLOOR = 0.05e-15
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")
BAND_NAME = re.compile(r"^f_b(\d{2})_v(\d{4})$")


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    def __init__(self, message, mean, drift, tail=None):
        super().__init__(message)
        self.mean = mean
        self.drift = drift
        self.tail = tail


class Refused(MeasureError):
    """Some figures were measured, and one was refused."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# waveform files

class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        lowered = [item.lower() for item in self.names]
        if name.lower() not in lowered:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, lowered.index(name.lower())]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    return text


def read_wrdata(path):
    lines = read_text(path).splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip())
    names = lines[first].split()
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    body = lines[first + 1:]
    count = sum(1 for line in body if line.strip())
    if count < 2:
        raise MeasureError(f"{path}: {count} data rows, at least 2 needed")

    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1:] != (len(names),) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: {bad_row(body, first + 2, len(names))}")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        number = [index for index, line in enumerate(body, first + 2) if line.strip()][row]
        raise MeasureError(f"{path}: {names[0]} does not increase at line {number}")
    return Waveform(path, names, data)


def bad_row(lines, first_number, width):
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if fields and len(fields) != width:
            return f"line {number} has {len(fields)} fields, header has {width}"
        if not all(is_number(field) for field in fields):
            return f"line {number} is not numeric: {line.strip()}"
    return "data rows can't be read"


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# log figures

class Figures:
    def __init__(self, path, values):
        self.path = path
        self.values = values

    def number(self, name):
        if name not in self.values:
            raise MeasureError(f"{self.path}: no line '{name} = ...'")
        text = self.values[name]
        if not is_number(text):
            raise MeasureError(f"{self.path}: {name} = {text} is not a number")
        return float(text)


def read_figures(path):
    values = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    if not values:
        raise MeasureError(f"{path}: no 'name = number' lines")
    return Figures(path, values)


# edges and frequency

def crossings(time, signal, level, edge="rise"):
    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(edges)


def mean_frequency(edges, what="signal"):
    if len(edges) < 2:
        raise MeasureError(f"{what} has {len(edges)} edges, a whole cycle needs 2")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_offset_ppm(edges, frequency, what="signal"):
    return (mean_frequency(edges, what) / frequency - 1) * 1e6


# phase error at the pfd

def closed_edges(ref_edges, after, end):
    if len(ref_edges) < 2:
        raise MeasureError(f"{len(ref_edges)} ref edges, too few for a phase error")

    # a ref edge within half a period of the record's end can miss its fb edge, so it is left out
    half = np.median(periods(ref_edges)) / 2
    return ref_edges[(ref_edges > after) & (ref_edges + half <= end)]


def phase_errors(ref_edges, fb_edges, after, end):
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError(f"{len(ref_edges)} ref and {len(fb_edges)} fb edges, too few for a phase error")
    ref = closed_edges(ref_edges, after, end)
    following = np.clip(np.searchsorted(fb_edges, ref), 0, len(fb_edges) - 1)
    preceding = np.clip(following - 1, 0, len(fb_edges) - 1)
    late = fb_edges[following] - ref
    early = fb_edges[preceding] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def last_cycles(values, cycles=WINDOW_CYCLES, what="phase error"):
    if len(values) < cycles:
        raise MeasureError(f"{what} has {len(values)} reference cycles, {cycles} needed")
    return np.asarray(values[-cycles:])


def lock_error(errors, cycles=WINDOW_CYCLES):
    return float(np.max(np.abs(last_cycles(errors, cycles))))


def static_phase_error(errors, cycles=WINDOW_CYCLES, limit=SETTLE_LIMIT):
    window = last_cycles(errors, cycles)
    first, last = window[: cycles // 2].mean(), window[cycles - cycles // 2:].mean()
    if abs(first - last) > limit:
        raise Unsettled(
            f"phase error has not settled: the first {cycles // 2} cycles of the window average "
            f"{first * 1e12:.2f} ps and the last {last * 1e12:.2f} ps, "
            f"{abs(first - last) * 1e12:.2f} ps apart (at most {limit * 1e12:g} ps)",
            float(abs(window.mean())), float(abs(first - last)))
    return float(abs(window.mean()))


# settling tail

class Undecided(MeasureError):
    pass


class Tail:
    def __init__(self, constant, remaining, tau):
        self.constant = constant
        self.remaining = remaining
        self.tau = tau


def settling_tail(times, errors, span=TAIL_SPAN, shortest=TAIL_SHORTEST, longest=TAIL_LONGEST):
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if len(times) != len(errors):
        raise MeasureError(f"{len(times)} edge times for {len(errors)} phase errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise Undecided("the phase error record holds a value that is not finite")
    if len(times) < 2 or times[-1] - times[0] < span:
        length = times[-1] - times[0] if len(times) else 0.0
        raise Undecided(f"the phase error covers {length * 1e9:.0f} ns after closing, "
                        f"and the tail fit needs {span * 1e9:.0f} ns")
    kept = times >= times[-1] - span
    elapsed = times[kept] - times[kept][0]
    picoseconds = errors[kept] * 1e12

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, picoseconds, rcond=None)[0]
        residual = picoseconds - basis @ coefficients
        return float(residual @ residual), coefficients

    # time constants on a grid, then a bounded search beside the best; past the
    # longest, a tail can't be told from a straight drift within the span
    grid = np.linspace(math.log(shortest), math.log(longest), 61)
    best = int(np.argmin([solve(value)[0] for value in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    result = minimize_scalar(lambda value: solve(value)[0], bounds=bounds, method="bounded",
                             options={"xatol": 1e-4, "maxiter": 200})
    if not result.success or not math.isfinite(result.fun):
        raise Undecided(f"the fit of a constant plus one exponential did not converge ({result.message})")
    constant, amplitude = solve(result.x)[1]
    tau = math.exp(result.x)
    remaining = amplitude * math.exp(-elapsed[-1] / tau)
    if not (math.isfinite(constant) and math.isfinite(remaining)):
        raise Undecided("the fit of a constant plus one exponential gave no finite value")
    return Tail(constant * 1e-12, remaining * 1e-12, tau)


def settled_phase_error(times, errors, cycles=WINDOW_CYCLES, limit=SETTLE_LIMIT):
    """Signed mean of the window and the fitted tail, or Unsettled."""
    try:
        tail = settling_tail(times, errors)
        undecided = None
    except Undecided as error:
        tail, undecided = None, error
    try:
        static_phase_error(errors, cycles, limit)
    except Unsettled as unsettled:
        raise Unsettled(str(unsettled), unsettled.mean, unsettled.drift, tail) from None

    window = last_cycles(errors, cycles)
    mean = float(window.mean())
    drift = float(abs(window[: cycles // 2].mean() - window[cycles - cycles // 2:].mean()))
    if undecided:
        raise Unsettled(f"phase error refused because {undecided}", abs(mean), drift)
    if abs(tail.remaining) > limit:
        raise Unsettled(
            f"phase error has not settled: a constant of {tail.constant * 1e12:.2f} ps plus an exponential of "
            f"{tail.tau * 1e9:.0f} ns fitted to the last {TAIL_SPAN * 1e6:g} us leaves "
            f"{tail.remaining * 1e12:.2f} ps to go (at most {limit * 1e12:g} ps)", abs(mean), drift, tail)
    return mean, tail


# charge against the pump's own bench

def loop_charge_fc(mean_error, icp):
    """Net charge a cycle that the settled offset cancels, positive when fb settles early."""
    return -mean_error * icp * 1e15


def charge_agreement_pct(loop_fc, bench_fc, floor_fc=CHARGE_FLOOR * 1e15):
    # two charges below the floor agree to within the floor, because the settled
    # error is not resolved better than 1 ps (0.05 fC at 50 uA)
    return 100 * abs(loop_fc - bench_fc) / max(abs(bench_fc), floor_fc)


# model against transistors on the phase step

def read_model_step(path):
    cycles, values = [], []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not fields[0].isdigit() or not is_number(fields[1]):
            raise MeasureError(f"{path}: line {number} is not 'cycle error_ps': {line.strip()}")
        cycles.append(int(fields[0]))
        values.append(float(fields[1]) * 1e-12)
    if not cycles:
        raise MeasureError(f"{path}: no 'cycle error_ps' lines")
    if cycles != list(range(len(cycles))):
        raise MeasureError(f"{path}: cycles are not numbered 0, 1, 2 and on in order")
    return np.array(values)


def agreement_pct(simulated, modelled):
    """Largest |model - simulation| over the closed cycles, in % of the first error, and its cycle."""
    simulated, modelled = np.asarray(simulated), np.asarray(modelled)
    if len(simulated) < WINDOW_CYCLES:
        raise MeasureError(f"the loop has {len(simulated)} closed reference cycles, {WINDOW_CYCLES} needed")
    if len(modelled) < len(simulated):
        raise MeasureError(f"the model has {len(modelled)} cycles and the loop {len(simulated)}")
    step = abs(simulated[0])
    if step < 1e-12:
        raise MeasureError(f"the first phase error after closing is {simulated[0] * 1e12:.3g} ps, so there is no step")
    difference = np.abs(modelled[: len(simulated)] - simulated)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / step), worst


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


# band table of the vco bench

def band_table(figures):
    table = {}
    for name, text in figures.values.items():
        match = BAND_NAME.match(name)
        if match:
            band, millivolts = int(match.group(1)), int(match.group(2))
            table.setdefault(band, {})[millivolts / 1000] = figures.number(name)

    for band in range(BANDS):
        for vc in (VC_LOW, VC_HIGH):
            name = band_name(band, vc)
            if vc not in table.get(band, {}):
                raise MeasureError(f"{figures.path}: no line '{name} = ...'")
            if table[band][vc] <= 0:
                raise MeasureError(f"{figures.path}: band {band} does not oscillate at {vc} V ({name} = {table[band][vc]:g})")
        if table[band][VC_HIGH] <= table[band][VC_LOW]:
            raise MeasureError(f"{figures.path}: band {band} does not rise from {VC_LOW} V to {VC_HIGH} V")
    return {band: (np.array(sorted(curve)), np.array([curve[vc] for vc in sorted(curve)]))
            for band, curve in table.items()}


def band_name(band, vc):
    return f"f_b{band:02d}_v{round(vc * 1000):04d}"


def band_value(table, band, vc):
    voltages, frequencies = table[band]
    return float(np.interp(vc, voltages, frequencies))


def overlap_pct(first, second):
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return 100 * shared / min(first[1] - first[0], second[1] - second[0])


def band_overlap_pct(table):
    spans = [(band_value(table, band, VC_LOW), band_value(table, band, VC_HIGH)) for band in range(BANDS)]
    return min(overlap_pct(spans[band], spans[band + 1]) for band in range(BANDS - 1))


def local_kvco(table, band, vc):
    voltages, frequencies = table[band]
    if len(voltages) < 2 or not voltages[0] <= vc <= voltages[-1]:
        raise MeasureError(f"band {band} has no curve around {vc} V")
    if np.any(frequencies <= 0):
        raise MeasureError(f"band {band} stops oscillating inside its sweep, so its slope is undefined")
    return float(np.interp(vc, voltages, np.gradient(frequencies, voltages)))


def slope_deviation_pct(table, band, vdd):
    low, high = 0.35 * vdd, 0.65 * vdd
    chord = (band_value(table, band, high) - band_value(table, band, low)) / (high - low)
    voltages = table[band][0]
    points = np.concatenate(([low], voltages[(voltages > low) & (voltages < high)], [high]))
    return max(abs(local_kvco(table, band, vc) / chord - 1) * 100 for vc in points)


# phase spacing

def phase_spacings(edges_by_phase):
    spacings = []
    for phase, edges in enumerate(edges_by_phase):
        following = edges_by_phase[(phase + 1) % len(edges_by_phase)]
        index = np.searchsorted(following, edges, side="right")
        kept = index < len(following)
        if not np.any(kept):
            raise MeasureError(f"clk{(phase + 1) % len(edges_by_phase)} has no rising edge after clk{phase}")
        spacings.append(following[index[kept]] - edges[kept])
    return spacings


def spacing_error(spacings, nominal):
    return float(max(np.max(np.abs(values - nominal)) for values in spacings))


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


def slope_error_pct(gains, icp, largest=50e-12):
    """Largest distance of the charge slope from icp, in %, over offsets up to largest."""
    small = [gain for offset, gain in gains.items() if abs(offset) <= largest]
    if not small:
        raise MeasureError(f"no phase offset within {largest * 1e12:g} ps")
    return max(abs(gain / icp - 1) for gain in small) * 100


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


# command line

def signoff_file(given, name):
    if given:
        return Path(given)
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def supply_voltage(given):
    if given is not None:
        return given
    if "SIGNOFF_VDD" not in os.environ or not is_number(os.environ["SIGNOFF_VDD"]):
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set to a number")
    return float(os.environ["SIGNOFF_VDD"])


def rising_edges(wave, name, level, after=None):
    edges = crossings(wave.time, wave.column(name), level, "rise")
    return edges if after is None else edges[edges >= after]


@contextmanager
def naming(path):
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(f"{path}:"):
            raise
        raise MeasureError(f"{path}: {error}") from None


def run_vco(args):
    figures = read_figures(signoff_file(args.log, "run.log"))
    with naming(figures.path):
        table = band_table(figures)
        return {
            "f_low_mhz": band_value(table, BANDS - 1, VC_LOW),
            "f_high_mhz": band_value(table, 0, VC_HIGH),
            "overlap_pct": band_overlap_pct(table),
        }


def run_kvco(args):
    figures = read_figures(signoff_file(args.log, "run.log"))
    vdd = supply_voltage(args.vdd)
    with naming(figures.path):
        table = band_table(figures)
        vc = 0.5 * vdd if args.vc is None else args.vc
        return {
            "kvco_mhz_per_v": local_kvco(table, args.band, vc),
            "slope_dev_pct": slope_deviation_pct(table, args.band, vdd),
        }


def run_phases(args):
    wave = read_wrdata(signoff_file(args.data, "phases.txt"))
    level = supply_voltage(args.vdd) / 2
    with naming(wave.path):
        edges = [rising_edges(wave, args.column.format(k=phase), level, args.start) for phase in range(PHASES)]
        for phase, found in enumerate(edges):
            if len(found) < 2:
                raise MeasureError(f"clk{phase} has {len(found)} rising edges, at least 2 needed")
        return {"spacing_err_ps": spacing_error(phase_spacings(edges), args.period / PHASES) * 1e12}


def run_loop(args):
    for option in ("fref", "fout", "kvco"):
        if not getattr(args, option) > 0:
            raise MeasureError(f"--{option} must be positive, not {getattr(args, option):g}")
    if args.charge_fc is not None and args.icp_ua is None:
        raise MeasureError("--charge-fc needs --icp-ua")
    if args.icp_ua is not None and not args.icp_ua > 0:
        raise MeasureError(f"--icp-ua must be positive, not {args.icp_ua:g}")
    wave = read_wrdata(args.data)
    time = wave.time
    vdd = supply_voltage(args.vdd)
    level = vdd / 2
    window = WINDOW_CYCLES / args.fref
    with naming(wave.path):
        ref = rising_edges(wave, args.ref, level)
        fb = rising_edges(wave, args.fb, level)
        clk = rising_edges(wave, args.clk, level, args.close)
        errors = phase_errors(ref, fb, args.close, time[-1])
        times = closed_edges(ref, args.close, time[-1])
        if time[-1] - window < args.close:
            raise MeasureError(f"record ends {(time[-1] - args.close) * 1e9:.1f} ns after the loop closes, "
                               f"{window * 1e9:.0f} ns needed")
        before = fb[(fb >= args.open) & (fb < args.close)]

        figures = {"lock_error_ps": lock_error(errors) * 1e12}
        try:
            mean, tail = settled_phase_error(times, errors)
            figures["spe_ps"] = abs(mean) * 1e12
            if args.icp_ua is not None:
                figures["spe_icp_fc"] = loop_charge_fc(mean, args.icp_ua * 1e-6)
            if args.charge_fc is not None:
                figures["charge_agreement_pct"] = charge_agreement_pct(figures["spe_icp_fc"], args.charge_fc)
            refusal = None
        except Unsettled as unsettled:
            refusal, tail = unsettled, unsettled.tail
        if tail:
            figures |= {"spe_tail_ps": tail.remaining * 1e12, "spe_tail_tau_ns": tail.tau * 1e9}
        figures |= {
            "spur_dbc": edge_spur_dbc(clk, args.fref, args.fout),
            "spur_vc_dbc": vc_spur_dbc(time, wave.column(args.vc), args.fref, args.kvco),
            "power_mw": supply_power_mw(time, vdd, wave.column(args.supply), time[-1] - window, time[-1]),
            "offset_ppm": frequency_offset_ppm(before, args.fref, f"{args.fb} before {args.close:g} s"),
            "closed_cycles": len(errors),
        }
    if refusal:
        # the unsettled mean and its drift are printed under other names, so no row reads them as spe_ps
        figures |= {"spe_unsettled_ps": refusal.mean * 1e12, "spe_drift_ps": refusal.drift * 1e12}
        if args.icp_ua is not None:
            figures["spe_icp_unsettled_fc"] = loop_charge_fc(last_cycles(errors).mean(), args.icp_ua * 1e-6)
        raise Refused(f"{wave.path}: spe_ps refused: {refusal}", figures)
    return figures


def run_agreement(args):
    modelled = read_model_step(args.model)
    wave = read_wrdata(args.data)
    level = supply_voltage(args.vdd) / 2
    with naming(wave.path):
        ref = rising_edges(wave, args.ref, level)
        fb = rising_edges(wave, args.fb, level)
        simulated = phase_errors(ref, fb, args.close, wave.time[-1])
    with naming(args.model):
        share, cycle = agreement_pct(simulated, modelled)
    return {"agreement_pct": share, "agreement_cycle": cycle, "step_ps": simulated[0] * 1e12}


LOOP_HELP = """\
Reads a wrdata record of the closed loop, written after set wr_singlescale and set wr_vecnames
(for example: wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)), and prints:
  lock_error_ps  largest |phase error| at the PFD over the last 20 reference cycles
  spe_ps         mean phase error over the same cycles, as a magnitude (refused when the
                 means of its first and last ten cycles differ by more than 1 ps, or when a
                 constant plus one exponential fitted to the last 1 us of the phase error
                 ends more than 1 ps from the constant, or when that fit is undecided; the
                 other figures are then printed with spe_unsettled_ps, spe_drift_ps and,
                 with --icp-ua, spe_icp_unsettled_fc in its place, and the exit status is 3)
  spe_tail_ps, spe_tail_tau_ns
                 what the fitted exponential has left at the record's end, and its time
                 constant (diagnostics)
  spe_icp_fc     with --icp-ua: minus the signed mean phase error times Icp, the net charge
                 a cycle that the settled offset cancels, positive when fb settles early
  charge_agreement_pct
                 with --charge-fc: |spe_icp_fc - charge| / |charge| in %, with |charge|
                 taken as at least 0.05 fC
  spur_dbc       reference spur of --clk, 20 log10(beta / 2) from its rising edges over
                 the last 20 reference cycles
  spur_vc_dbc    reference spur from the ripple V1 of --vc at fref over the last 20
                 reference cycles, 20 log10(kvco V1 / (2 fref)), kept as a diagnostic
  power_mw       mean of -vdd x i(supply) over the last 20 reference cycles
  offset_ppm     free-running fb frequency against fref, over the fb cycles from --open
                 to --close (signed)
  closed_cycles  reference edges after --close with a phase error
The phase error is the nearest fb rising edge minus each ref rising edge after --close, so a
late fb reads positive. Edges are the crossings of vdd / 2, and column names are matched
without regard to case. A missing column or an unusable record exits with status 1 and
prints no figure."""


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


def run_charge(args):
    vdd = supply_voltage(args.vdd)
    level = vdd / 2
    columns = vars(args)
    figures, results = {}, []
    for vc, path, capacitance, nominal, direct_up, direct_down in args.case:
        given = (vc, capacitance, nominal, direct_up, direct_down)
        if not all(is_number(value) for value in given):
            raise MeasureError(f"case {' '.join(given)}: every value but the file must be a number")
        icp = float(nominal)
        if not icp > 0:
            raise MeasureError(f"Icp of {nominal} A at {vc} V is not positive")
        dc_up, dc_down = abs(float(direct_up)), abs(float(direct_down))
        if not (dc_up > 0 and dc_down > 0):
            raise MeasureError(f"DC current of {direct_up} A up and {direct_down} A down at {vc} V")
        wave, ref, charges, offsets = charge_case(path, vdd, float(capacitance), columns)
        time = wave.time
        with naming(wave.path):
            if abs(offsets[-1]) > 0.5e-12:
                raise MeasureError(f"the last cycle has an offset of {offsets[-1] * 1e12:g} ps, not zero")
            gains = offset_gains(charges, offsets)
            icp_up, icp_down = pump_current(gains)
            up, down = wave.column(args.up), wave.column(args.dn)
            pulses = reset_pulses(time, up, down, level)
            swing = pulse_swing(time, up, down, ref, offsets, float(np.median(periods(ref))))
            up_on, up_reached = turn_on(time, wave.column(args.up_b), wave.column(args.up_current), level, "fall",
                                        0.9 * dc_up)
            down_on, down_reached = turn_on(time, wave.column(args.dn), wave.column(args.dn_current), level, "rise",
                                            0.9 * dc_down)
        tag = f"v{round(float(vc) * 1000):04d}"
        final = charges[-1]
        result = {
            "charge_fc": final * 1e15,
            "offset_ps": final / icp * 1e12,
            "slope_err_pct": slope_error_pct(gains, icp),
            "icp_ua": icp * 1e6,
            "icp_up_ua": icp_up * 1e6,
            "icp_dn_ua": icp_down * 1e6,
            "dc_up_ua": dc_up * 1e6,
            "dc_dn_ua": dc_down * 1e6,
            "turn_on_up_ps": up_on * 1e12,
            "turn_on_dn_ps": down_on * 1e12,
            "turn_on_unreached": float(2 - up_reached - down_reached),
            "reset_pulse_ps": pulses.max() * 1e12,
            "reset_margin_ps": (pulses.min() - max(up_on, down_on)) * 1e12,
            "reset_swing_pct": swing / vdd * 100,
        }
        for offset, gain in sorted(gains.items()):
            sign = "late" if offset > 0 else "early"
            result[f"gain_{sign}{abs(offset) * 1e12:.0f}ps_ua"] = gain * 1e6
        figures |= {f"{name}_{tag}": value for name, value in result.items()}
        results.append(result)
    return figures | charge_summary(results)


def charge_summary(results):
    """Worst of the short cases: the largest charge, slope error, turn-on and reset pulse, and the least margin."""
    if not results:
        raise MeasureError("no short case to summarise")
    return {
        "worst_fc": max(abs(result["charge_fc"]) for result in results),
        "slope_err_pct": max(result["slope_err_pct"] for result in results),
        "turn_on_ps": max(max(result["turn_on_up_ps"], result["turn_on_dn_ps"]) for result in results),
        "reset_pulse_ps": max(result["reset_pulse_ps"] for result in results),
        "reset_margin_ps": min(result["reset_margin_ps"] for result in results),
        "reset_swing_pct": min(result["reset_swing_pct"] for result in results),
        "turn_on_unreached": sum(result["turn_on_unreached"] for result in results),
    }


class Unfitted(MeasureError):
    """The record is shorter than five fitted time constants."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def run_charge_long(args):
    vdd = supply_voltage(args.vdd)
    wave, ref, charges, offsets = charge_case(args.data, vdd, args.capacitance, vars(args))
    with naming(wave.path):
        moved = np.flatnonzero(np.abs(offsets) > 0.5e-12)
        settling = moved[0] if len(moved) else len(charges)
        times = ref[:settling] - ref[0]
        final, amplitude, tau = settling_fit(times, charges[:settling])
        figures = {
            "final_fc": abs(final) * 1e15,
            "final_signed_fc": final * 1e15,
            "tau_ns": tau * 1e9,
            "amplitude_fc": amplitude * 1e15,
            "cycles": float(settling),
        }
        span = times[-1]
    if 5 * tau > span:
        figures["cycles_needed"] = float(math.ceil(5 * tau / float(np.median(periods(ref)))) + 10)
        raise Unfitted(f"{wave.path}: the fitted time constant is {tau * 1e9:.4g} ns, and five of them are longer "
                       f"than the {span * 1e9:.4g} ns of zero-offset cycles", figures)
    with naming(wave.path):
        gains = offset_gains(charges, offsets)
        near = {offset: gain for offset, gain in gains.items() if abs(offset) <= 50e-12}
        if not (any(offset > 0 for offset in near) and any(offset < 0 for offset in near)):
            raise MeasureError("no offset within 50 ps on both sides of zero, so the charge gain is unknown")
        excess = float(np.sum(charges[:settling] - final))
        figures |= {
            "settle_fc": charge_after(times, charges[:settling], final, args.settle) * 1e15,
            "excess_fc": abs(excess) * 1e15,
            "excess_signed_fc": excess * 1e15,
            "icp_ua": float(np.mean(list(near.values()))) * 1e6,
        }
    return figures


def charge_columns(command):
    command.add_argument("--vdd", type=float, help="supply in V, edges at vdd / 2 (default: $SIGNOFF_VDD)")
    for name, default in (("ref", "v(ref)"), ("fb", "v(fb)"), ("vc", "v(vc)"), ("current", "ihold"),
                          ("up", "v(up)"), ("up_b", "v(up_b)"), ("dn", "v(dn)"),
                          ("up_current", "iup"), ("dn_current", "idn")):
        command.add_argument(f"--{name.replace('_', '-')}", dest=name, default=default,
                             help=f"column (default: {default})")


CHARGE_HELP = """\
Reads one wrdata record for each held vc. Each record is a train of ref cycles with fb at a
planned offset, ending with cycles at zero offset, and has the columns named below. The charge
of a cycle, from half a period before its ref edge to half a period before the next, is the
integral of the held node's current plus the capacitance times the change of vc; UP charge is
positive. The gain of an offset is the charge of the last cycle at that offset less the
zero-offset charge there, over the offset. Prints for every vc (suffix _vMMMM, vc in mV) the
charge of the last cycle and that charge over the nominal Icp in ps, the gain of every offset,
the current of each path from the offsets of 500 ps or more (icp_up_ua, icp_dn_ua), the DC
current of each path given with the case (dc_up_ua, dc_dn_ua), both turn-ons, the reset pulse
and its swing, then:
  worst_fc         largest |charge| of the last cycle over vc
  slope_err_pct    largest |gain / Icp - 1| over the offsets up to 50 ps and every vc, with
                   the nominal Icp given for that case
  turn_on_ps       slower switch, worst over vc: from its gate crossing vdd / 2 to its current
                   reaching 90% of its path's DC current, in a pulse of 500 ps or more; a pulse
                   that never reaches it counts as its whole length, a lower bound
  turn_on_unreached
                   number of switches and vc whose current never reached 90% of DC
  reset_pulse_ps   longest time with up and dn both above vdd / 2
  reset_swing_pct  lowest over vc of the lower of the up and dn peaks, in % of vdd, over the
                   zero-offset cycles that end the record
  reset_margin_ps  least over vc of the shortest reset pulse less the slower turn-on"""

CHARGE_LONG_HELP = """\
Reads the wrdata record of the long case: cycles at zero offset from the pump's first switching,
then a few with fb 20 ps late and early, whose mean gain is printed as icp_ua, the charge a
cycle per second of phase offset near lock. Fits final + A exp(-t / tau) to the charge of
the zero-offset cycles (t from the first ref edge) and prints final_fc (magnitude, and signed as
final_signed_fc), tau_ns, settle_fc (|charge - final| of the cycle at --settle), excess_fc (the
sum of charge - final, magnitude and signed) and icp_ua. When five time constants are longer
than the zero-offset cycles, it prints cycles_needed and exits with status 4."""


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description="Measurements of the bowfin-pll benches.")
    commands = top.add_subparsers(dest="command", required=True)

    vco = commands.add_parser("vco", help="band table figures from the vco bench log",
                              description="Reads f_bBB_vMMMM = F lines (MHz, band BB, vc in mV; 0 means no oscillation) "
                                          "and prints f_low_mhz, f_high_mhz and overlap_pct. A band that does not "
                                          "oscillate at 0.3 V or 1.5 V is an error.")
    vco.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")

    kvco = commands.add_parser("kvco", help="local oscillator gain of one band from the vco bench log",
                               description="Prints kvco_mhz_per_v at --band and --vc, and slope_dev_pct, the largest "
                                           "deviation of the local slope from the 0.35 vdd to 0.65 vdd chord.")
    kvco.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    kvco.add_argument("--band", type=int, required=True)
    kvco.add_argument("--vc", type=float, help="control voltage in V (default: vdd / 2)")
    kvco.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")

    phases = commands.add_parser("phases", help="adjacent phase spacing from the phases bench",
                                 description="Reads a wrdata file with columns clk0 .. clk7 and prints spacing_err_ps, "
                                             "the largest |spacing - period / 8| of clk<k> to the next clk<k+1> "
                                             "and clk7 to the next clk0 rising edge. Every edge after --start "
                                             "counts, so the record must begin after the ring has settled.")
    phases.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/phases.txt)")
    phases.add_argument("--vdd", type=float, help="supply in V, edges at vdd / 2 (default: $SIGNOFF_VDD)")
    phases.add_argument("--column", default="v(clk{k})", help="column name of phase k (default: %(default)s)")
    phases.add_argument("--period", type=float, default=1.25e-9, help="output period in s (default: %(default)g)")
    phases.add_argument("--start", type=float, default=0.0, help="ignore edges before this time in s (default: 0)")

    loop = commands.add_parser("loop", help="closed-loop figures from a wrdata record",
                               description=LOOP_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    loop.add_argument("--data", required=True, help="wrdata file of the loop run")
    loop.add_argument("--fref", type=float, required=True, help="reference frequency in Hz (100e6)")
    loop.add_argument("--fout", type=float, required=True, help="output frequency in Hz (800e6)")
    loop.add_argument("--close", type=float, required=True, help="time in s at which enable rises")
    loop.add_argument("--open", type=float, default=0.0,
                      help="start in s of the free-running window for offset_ppm (default: 0)")
    loop.add_argument("--kvco", type=float, required=True, help="local oscillator gain at lock in Hz/V")
    loop.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    loop.add_argument("--ref", default="v(ref)", help="reference column (default: %(default)s)")
    loop.add_argument("--fb", default="v(fb)", help="divider output column (default: %(default)s)")
    loop.add_argument("--vc", default="v(xpll.vc)", help="control voltage column (default: %(default)s)")
    loop.add_argument("--clk", default="v(clk0)", help="buffered phase column (default: %(default)s)")
    loop.add_argument("--supply", default="i(vsup)", help="supply source current column (default: %(default)s)")
    loop.add_argument("--icp-ua", type=float, help="pump current at lock in uA, for spe_icp_fc")
    loop.add_argument("--charge-fc", type=float,
                      help="net charge a cycle from the pump's long case in fC, for charge_agreement_pct")

    agreement = commands.add_parser(
        "agreement", help="model against transistors on the phase step",
        description="Reads the loop's wrdata record and the model's step file ('cycle error_ps' lines, cycle 0 at "
                    "the first reference edge after --close) and prints agreement_pct, the largest difference of "
                    "the two phase errors over the closed reference edges as a share of the first simulated "
                    "error, the cycle where it falls (agreement_cycle) and that first error (step_ps).")
    agreement.add_argument("--data", required=True, help="wrdata file of the loop run")
    agreement.add_argument("--model", required=True, help="step file written by python3 -m model step")
    agreement.add_argument("--close", type=float, required=True, help="time in s at which enable rises")
    agreement.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    agreement.add_argument("--ref", default="v(ref)", help="reference column (default: %(default)s)")
    agreement.add_argument("--fb", default="v(fb)", help="divider output column (default: %(default)s)")

    charge = commands.add_parser("charge", help="short cases of the charge bench",
                                 description=CHARGE_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    charge.add_argument("--case", nargs=6, action="append", default=[],
                        metavar=("VC", "FILE", "CAPACITANCE", "ICP", "DC_UP", "DC_DN"),
                        help="held vc in V, wrdata file of that case, capacitance of the vc node in F, "
                             "nominal Icp in A, and the DC current of the up and dn paths at that vc in A")
    charge_columns(charge)

    charge_long = commands.add_parser("charge-long", help="long case of the charge bench",
                                      description=CHARGE_LONG_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    charge_long.add_argument("--data", required=True, help="wrdata file of the long case")
    charge_long.add_argument("--capacitance", type=float, required=True, help="capacitance of the vc node in F")
    charge_long.add_argument("--settle", type=float, default=200e-9,
                             help="time after the first ref edge at which settle_fc is read, in s (default: %(default)g)")
    charge_columns(charge_long)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"vco": run_vco, "kvco": run_kvco, "phases": run_phases, "loop": run_loop,
                "agreement": run_agreement, "charge": run_charge, "charge-long": run_charge_long}
    try:
        figures = commands[args.command](args)
    except Unfitted as unfitted:
        for name, value in unfitted.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"measure.py {args.command}: {unfitted}", file=sys.stderr)
        return 4
    except Refused as refused:
        for name, value in refused.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"measure.py {args.command}: {refused}", file=sys.stderr)
        return 3
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
