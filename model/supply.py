import numpy as np

from . import calibration

RANGE_LOW, RANGE_HIGH = 0.3, 1.5


class SupplyError(calibration.CalibrationError):
    pass


def run_at(table, band, vc, supply):
    """the run of band at vc in the table of one supply"""
    voltages, frequencies = table.get(band, (np.array([]), np.array([])))
    found = np.flatnonzero(np.abs(np.asarray(voltages) - vc) < 1e-6)
    if len(found) == 0:
        raise SupplyError(f"band {band} has no run at {vc:.4g} V on {supply:.4g} V")
    frequency = float(frequencies[found[0]])
    if not frequency > 0:
        raise SupplyError(f"band {band} did not oscillate at {vc:.4g} V on {supply:.4g} V")
    return frequency


def margin_pct(low, high, target):
    """how far target lies inside the range from low to high, as a share of target, negative outside"""
    return 100 * min(high / target - 1, 1 - low / target)


def margins(tables, ratios):
    """The band that the logic's search picks at each supply, held at every supply.

    tables maps each supply to its {band: (vc, f in Hz)} runs: the search's at half that supply
    and the held bands' at the ends of the control range. Returns the bands by (supply, N) and
    the margins by (N, search supply, held supply)."""
    bands = {}
    for supply, table in tables.items():
        middle = {band: (voltages[np.abs(voltages - 0.5 * supply) < 1e-6],
                         frequencies[np.abs(voltages - 0.5 * supply) < 1e-6])
                  for band, (voltages, frequencies) in table.items()}
        middle = {band: runs for band, runs in middle.items() if len(runs[0])}
        for ratio in ratios:
            try:
                bands[supply, ratio] = calibration.band_search(middle, ratio, supply)
            except calibration.MissingBand as missing:
                raise SupplyError(f"the search at N = {ratio} on {supply:.4g} V needs band {missing.band} at "
                                  f"{0.5 * supply:.4g} V, which has no run") from None
    found = {}
    for (searched, ratio), band in bands.items():
        for held, table in tables.items():
            low = run_at(table, band, RANGE_LOW, held)
            high = run_at(table, band, RANGE_HIGH, held)
            found[ratio, searched, held] = margin_pct(low, high, ratio * calibration.FREF)
    return bands, found
