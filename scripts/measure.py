#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

BANDS = 16
VC_LOW = 0.3
VC_HIGH = 1.5
PHASES = 8
WINDOW_CYCLES = 20
SETTLE_LIMIT = 1e-12
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")
BAND_NAME = re.compile(r"^f_b(\d{2})_v(\d{4})$")


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    def __init__(self, message, mean, drift):
        super().__init__(message)
        self.mean = mean
        self.drift = drift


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

def phase_errors(ref_edges, fb_edges, after, end):
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError(f"{len(ref_edges)} ref and {len(fb_edges)} fb edges, too few for a phase error")

    # a ref edge within half a period of the record's end can miss its fb edge, so it is left out
    half = np.median(periods(ref_edges)) / 2
    ref = ref_edges[(ref_edges > after) & (ref_edges + half <= end)]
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
        if time[-1] - window < args.close:
            raise MeasureError(f"record ends {(time[-1] - args.close) * 1e9:.1f} ns after the loop closes, "
                               f"{window * 1e9:.0f} ns needed")
        before = fb[(fb >= args.open) & (fb < args.close)]

        figures = {"lock_error_ps": lock_error(errors) * 1e12}
        try:
            figures["spe_ps"] = static_phase_error(errors) * 1e12
            refusal = None
        except Unsettled as unsettled:
            refusal = unsettled
        figures |= {
            "spur_dbc": edge_spur_dbc(clk, args.fref, args.fout),
            "spur_vc_dbc": vc_spur_dbc(time, wave.column(args.vc), args.fref, args.kvco),
            "power_mw": supply_power_mw(time, vdd, wave.column(args.supply), time[-1] - window, time[-1]),
            "offset_ppm": frequency_offset_ppm(before, args.fref, f"{args.fb} before {args.close:g} s"),
        }
    if refusal:
        # the unsettled mean and its drift are printed under other names, so no row reads them as spe_ps
        figures |= {"spe_unsettled_ps": refusal.mean * 1e12, "spe_drift_ps": refusal.drift * 1e12}
        raise Refused(f"{wave.path}: spe_ps refused: {refusal}", figures)
    return figures


LOOP_HELP = """\
Reads a wrdata record of the closed loop, written after set wr_singlescale and set wr_vecnames
(for example: wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)), and prints:
  lock_error_ps  largest |phase error| at the PFD over the last 20 reference cycles
  spe_ps         mean phase error over the same cycles, as a magnitude (refused when the
                 means of its first and last ten cycles differ by more than 1 ps; the other
                 figures are then printed with spe_unsettled_ps and spe_drift_ps in its
                 place, and the exit status is 3)
  spur_dbc       reference spur of --clk, 20 log10(beta / 2) from its rising edges over
                 the last 20 reference cycles
  spur_vc_dbc    reference spur from the ripple V1 of --vc at fref over the last 20
                 reference cycles, 20 log10(kvco V1 / (2 fref)), kept as a diagnostic
  power_mw       mean of -vdd x i(supply) over the last 20 reference cycles
  offset_ppm     free-running fb frequency against fref, over the fb cycles from --open
                 to --close (signed)
The phase error is the nearest fb rising edge minus each ref rising edge after --close, so a
late fb reads positive. Edges are the crossings of vdd / 2, and column names are matched
without regard to case. A missing column or an unusable record exits with status 1 and
prints no figure."""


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
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"vco": run_vco, "kvco": run_kvco, "phases": run_phases, "loop": run_loop}
    try:
        figures = commands[args.command](args)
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
