import math
from pathlib import Path

import numpy as np

from measure import MeasureError, naming
from measure.ring import BANDS, band_table
from measure.waves import crossings, read_figures, read_wrdata

LEVELS = np.round(np.arange(0.3, 1.5001, 0.1), 1)
BOLTZMANN = 1.380649e-23


class BenchError(MeasureError):
    pass


def need_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"{path}: file not found (the bench did not run or did not write it)")
    return path


# ring curves

def ring_curves(folder):
    """Band table {band: (vc, f in Hz)} from the curves log."""
    figures = read_figures(need_file(Path(folder) / "curves", "run.log"))
    with naming(figures.path):
        table = band_table(figures)
    missing = [f"{band}" for band in range(BANDS) if len(table.get(band, ([],))[0]) != len(LEVELS)]
    if missing:
        raise BenchError(f"{figures.path}: bands {', '.join(missing)} lack some of the 13 levels")
    return {band: (voltages, frequencies * 1e6) for band, (voltages, frequencies) in table.items()}


def curves_text(table, header):
    lines = list(header)
    for band in range(BANDS):
        for vc, frequency in zip(*table[band]):
            lines.append(f"{band} {vc:.1f} {frequency / 1e6:.3f}")
    return "\n".join(lines) + "\n"


# pump

def pump_currents(folder, trims):
    """{trim: (vc, i_up, i_dn)} in V and A."""
    result = {}
    for trim in trims:
        columns = []
        for side in ("up", "dn"):
            wave = read_wrdata(need_file(Path(folder) / "pump", f"pump_{side}_t{trim}.txt"))
            columns.append((wave.time, wave.data[:, -1]))
        (vc, up), (vc_dn, dn) = columns
        if len(vc) != len(vc_dn) or np.any(np.abs(vc - vc_dn) > 1e-9):
            raise BenchError(f"pump sweeps at trim {trim} have different vc points")
        if np.any(up <= 0) or np.any(dn <= 0):
            raise BenchError(f"pump at trim {trim} gives no current somewhere in 0.3 to 1.5 V")
        result[trim] = (vc, up, dn)
    if len(result) < 2:
        raise BenchError("the pump was measured at fewer than two trims")
    return result


def pump_points(folder, locks):
    """{N: Icp} as the mean of UP and DN, each alone at its lock point's trim and vc."""
    figures = read_figures(need_file(Path(folder) / "pump", "run.log"))
    result = {}
    for ratio, lock in locks.items():
        if abs(figures.number(f"vc_n{ratio}") - lock["vc"]) > 1e-6:
            raise BenchError(f"{figures.path}: the pump ran at vc = {figures.number(f'vc_n{ratio}'):.6g} V for N = {ratio}, "
                             f"not at its lock point's {lock['vc']:.6g} V")
        currents = [figures.number(f"{side}_n{ratio}") for side in ("up", "dn")]
        if min(currents) <= 0:
            raise BenchError(f"{figures.path}: the pump gives no current at N = {ratio}'s trim {lock['trim']}")
        result[ratio] = sum(currents) / 2
    return result


class Pump:
    def __init__(self, currents):
        self.currents = currents
        self.trims = np.array(sorted(currents))

    def icp(self, trim, vc):
        """mean of UP and DN at a trim and vc, interpolated in (16 + trim)."""
        values = []
        for known in self.trims:
            vcs, up, dn = self.currents[known]
            values.append(np.interp(vc, vcs, (up + dn) / 2))
        values = np.array(values)
        units = 16 + self.trims
        return float(np.interp(16 + trim, units, values))

    def iref(self, vc):
        """least-squares iref of Icp = iref (16 + trim) / 16 at one vc."""
        units = (16 + self.trims) / 16
        values = np.array([self.icp(trim, vc) for trim in self.trims])
        return float(np.dot(units, values) / np.dot(units, units))

    def mismatch_pct(self, trim, vc):
        vcs, up, dn = self.currents[trim]
        u, d = np.interp(vc, vcs, up), np.interp(vc, vcs, dn)
        return float(200 * (u - d) / (u + d))


# filter

def filter_values(folder):
    """R, C1 and C2 fitted to the admittance of bowfin_filter at vc."""
    from scipy.optimize import least_squares

    wave = read_wrdata(need_file(Path(folder) / "filter", "filter.txt"))
    frequency = wave.time
    admittance = wave.column("yr") + 1j * wave.column("yi")
    omega = 2 * np.pi * frequency

    def model(parameters):
        r, c1, c2 = np.exp(parameters)
        s = 1j * omega
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(parameters):
        error = (model(parameters) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    # start from the asymptotes: total capacitance at the bottom, 1/R at the top
    total = float(np.imag(admittance[0]) / omega[0])
    middle = np.argmin(np.abs(frequency - 1e9))
    r_guess = 1 / max(float(np.real(admittance[middle])), 1e-9)
    start = np.log([r_guess, 0.97 * total, 0.03 * total])
    fit = least_squares(residual, start, method="lm")
    r, c1, c2 = np.exp(fit.x)
    worst = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or worst > 0.05:
        raise BenchError(f"filter fit is off by {worst * 100:.1f}% of the admittance somewhere, so R, C1, C2 are not trusted")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "fit_error_pct": worst * 100}


def vc_capacitance(frequency, admittance, r, c1, points=(1e6, 10e6, 100e6, 1e9)):
    """{f: C} of the whole vc node less the filter's R-C1 branch, Im(Y - Y_branch) / omega, at each of
    points, interpolated in log f"""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(admittance)):
        raise BenchError("the admittance needs at least two finite points at rising frequencies")
    # ngspice's decade steps land within rounding of the decades
    if frequency[0] > min(points) * (1 + 1e-6) or frequency[-1] < max(points) * (1 - 1e-6):
        raise BenchError(f"the admittance reaches from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not from {min(points):g} to {max(points):g} Hz")
    s = 2j * np.pi * frequency
    rest = (admittance - s * c1 / (1 + s * r * c1)).imag / (2 * np.pi * frequency)
    found = {point: float(np.interp(math.log(point), np.log(frequency), rest)) for point in points}
    for point, value in found.items():
        if not value > 0:
            raise BenchError(f"the capacitance at vc is {value * 1e12:.4g} pF at {point:g} Hz, not positive")
    return found


# pfd reset pulse

def reset_pulse(folder, vdd, period):
    wave = read_wrdata(need_file(Path(folder) / "pfd", "pfd.txt"))
    level = vdd / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = crossings(wave.time, wave.column(name), level, "rise")
        falls = crossings(wave.time, wave.column(name), level, "fall")
        rises = rises[rises > wave.time[-1] - 1.5 * period]
        if len(rises) < 1:
            raise BenchError(f"pfd record: {name} has no rising edge in its last cycle")
        after = falls[falls > rises[0]]
        if len(after) < 1:
            raise BenchError(f"pfd record: {name} does not fall after its last rise")
        widths.append(after[0] - rises[0])
    if max(widths) > period / 4:
        raise BenchError(f"pfd record: UP or DN stays high {max(widths) * 1e12:.0f} ps, not a reset pulse")
    return float(np.mean(widths))


# noise spectra

def spectrum(path, column):
    wave = read_wrdata(path)
    values = wave.column(column)
    if np.any(values < 0):
        raise BenchError(f"{path}: negative noise density in {column}")
    return wave.time, values


def figures_file(path):
    return read_figures(path)


def thermal_noise(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
