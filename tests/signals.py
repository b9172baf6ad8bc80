import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import ring, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PS = 1e-12
NS = 1e-9
FREF = 100e6
FOUT = 800e6


# tcl procedures of a driver, sourced without running it

def tcl_procedures(script, flag, body):
    # tclsh reading its standard input goes on after an error, so every error exits 1 here
    text = (f"set {flag} 1\nsource {{{script}}}\n"
            f"if {{[catch {{\n{body}\n}} message]}} {{\n    puts stderr $message\n    exit 1\n}}\n")
    return subprocess.run(["tclsh"], input=text, capture_output=True, text=True)


# command line

def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True)


# records

def write_wrdata(path, columns, extra_times=()):
    breakpoints = [times for times, _ in columns.values() if times is not None] + [np.asarray(extra_times)]
    grid = np.unique(np.round(np.concatenate(breakpoints), 16))
    table = [grid] + [values(grid) if times is None else np.interp(grid, times, values)
                      for times, values in columns.values()]
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(table)]
    path.write_text("\n".join(lines) + "\n")
    return path


def modulated_edges(count, fout, beta, fmod, phase=0.3):
    nominal = np.arange(count) / fout + 1 * NS
    edges = nominal.copy()
    for _ in range(20):
        edges = nominal - beta * np.sin(2 * np.pi * fmod * edges + phase) / (2 * np.pi * fout)
    return edges


# phase error

def settling_error(time):
    return 10 * PS - 211 * PS * np.exp(-time / (362 * NS))


def slow_tail_error(time):
    return 10 * PS - 20 * PS * np.exp(-time / (1.2e-6))


def first_order_loop(cycles, step, drift, pole=0.9):
    """Phase error of a first-order sampled loop after a step, with a frequency offset's drift a cycle."""
    k = np.arange(cycles)
    return step * pole ** k + drift * (1 - pole ** k) / (1 - pole)


# ring

def band_log(path, frequency, voltages=np.arange(0.3, 1.51, 0.1)):
    lines = [f"{ring.band_name(band, vc)} = {frequency(band, vc):.6g}" for band in range(16) for vc in voltages]
    path.write_text("\n".join(lines) + "\n")
    return waves.read_figures(path)


def geometric_bands(band, vc):
    return 1200 / 1.087 ** band * (0.8 + vc / 6)


def phase_edges(offsets, cycles=6, period=1.25 * NS):
    return [np.arange(cycles) * period + 1 * NS + offset for offset in offsets]


def ramp_wave(grid, edges, period, vdd):
    """a clock with 50 ps ramps at the given rising edges, half a period high, sampled on grid"""
    times, values = [0.0], [0.0]
    for edge in edges:
        for time, value in ((edge - 25e-12, 0.0), (edge + 25e-12, vdd), (edge + period / 2 - 25e-12, vdd),
                            (edge + period / 2 + 25e-12, 0.0)):
            times.append(time)
            values.append(value)
    return np.interp(grid, times, values)
