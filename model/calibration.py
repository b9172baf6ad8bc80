import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "bowfin_ctrl_pkg.sv"
NUMERATOR_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+CAL_NUMERATOR\s*=\s*(\d+)\s*;", re.MULTILINE)
FREF = 100e6
SEARCH_CYCLES = 256
CAL_CYCLES = 2048
CODE_MAX = 63
CODE_OFFSET = 16


class CalibrationError(Exception):
    pass


class MissingBand(CalibrationError):
    """The search reached a band that has not been run."""

    def __init__(self, band):
        super().__init__(f"band {band} has not been run")
        self.band = band


def cal_numerator(path=PACKAGE):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path} is not there, so CAL_NUMERATOR is unknown and the calibration can't be modelled")
    found = NUMERATOR_LINE.findall(path.read_text())
    if len(found) != 1:
        raise CalibrationError(f"{path}: expected one 'localparam int unsigned CAL_NUMERATOR = N;' line, found {len(found)}")
    return int(found[0])


def frequency(table, band, vc):
    if band not in table:
        raise MissingBand(band)
    voltages, frequencies = table[band]
    return float(np.interp(vc, voltages, frequencies))


def count(table, band, vc, ratio, cycles):
    """fb edges in a window of reference cycles."""
    return math.floor(cycles * frequency(table, band, vc) / (ratio * FREF))


def band_search(table, ratio, vdd):
    """SAR over four bits for the 256-cycle count nearest 256, then the neighbour."""
    vc = 0.5 * vdd
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        # frequency falls as the code rises, so a count still at or above target keeps the bit
        if count(table, trial, vc, ratio, SEARCH_CYCLES) >= SEARCH_CYCLES:
            code = trial
    if code < 15:
        here = abs(count(table, code, vc, ratio, SEARCH_CYCLES) - SEARCH_CYCLES)
        slower = abs(count(table, code + 1, vc, ratio, SEARCH_CYCLES) - SEARCH_CYCLES)
        if slower < here:
            code += 1
    return code


def trim_code(numerator, difference):
    """code and cal_fail from the logic's integer arithmetic."""
    if difference <= 0:
        return CODE_MAX, True
    code = (numerator + difference // 2) // difference - CODE_OFFSET
    if code < 0:
        return 0, True
    if code > CODE_MAX:
        return CODE_MAX, True
    return code, False


def calibrate(table, band, ratio, vdd, numerator):
    low = count(table, band, 0.35 * vdd, ratio, CAL_CYCLES)
    high = count(table, band, 0.65 * vdd, ratio, CAL_CYCLES)
    difference = high - low
    code, failed = trim_code(numerator, difference)
    return {"count_low": low, "count_high": high, "difference": difference, "trim": code, "cal_fail": failed}
