import re

import numpy as np

from measure import MeasureError

BANDS = 16
VC_LOW = 0.3
VC_HIGH = 1.5
PHASES = 8
BAND_NAME = re.compile(r"^f_b(\d{2})_v(\d{4})$")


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
