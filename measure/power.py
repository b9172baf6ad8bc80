import numpy as np

from measure import MeasureError
from measure.loop import count_errors, divider_counts, phase_errors
from measure.spur import supply_power_mw, window_mean
from measure.waves import frequency_offset_ppm

# a block that only holds gates (the tap loads) returns as much charge as it takes, so its mean
# may come out a hair below zero; a supply that takes back more than this share of the total
# is read with the wrong sign or from the wrong column
RETURN_SHARE = 1e-3


# power by block

def block_power_mw(time, voltage, currents, start, end):
    """Mean power that each supply delivers over the window, and the total of their summed current."""
    if not currents:
        raise MeasureError("no supply current given")
    powers = {name: window_mean(time, -voltage * np.asarray(current), start, end) * 1e3
              for name, current in currents.items()}
    total = supply_power_mw(time, voltage, np.sum([np.asarray(current) for current in currents.values()], axis=0),
                            start, end)
    for name, power in powers.items():
        if power < -RETURN_SHARE * total:
            raise MeasureError(f"supply {name} takes back {-power:.4g} mW of the {total:.4g} mW delivered, "
                               "so its current column or its sign is wrong")
    return powers, total


def supply_difference_pct(one, blocks):
    return 100 * abs(blocks - one) / one


# lock over the window

def window_lock(ref, fb, clk, start, end, fref, fout, tolerance):
    """Whole fb periods, output frequency offset and largest phase error of the window, or an error
    when a period holds other than fout / fref output edges or the output is off by more than tolerance."""
    ratio = round(fout / fref)
    if abs(fout / fref - ratio) > 1e-6:
        raise MeasureError(f"output frequency {fout:g} Hz is not a whole multiple of the reference {fref:g} Hz")
    fb, clk = np.asarray(fb), np.asarray(clk)
    needed = int(round((end - start) * fref)) - 1
    counts = divider_counts(fb[(fb >= start) & (fb <= end)], clk)
    if len(counts) < needed:
        raise MeasureError(f"{len(counts)} whole fb periods in the window, {needed} needed")
    wrong = count_errors(counts, ratio)
    if wrong:
        raise MeasureError(f"{wrong} of the window's {len(counts)} fb periods hold other than {ratio} output edges, "
                           "so the loop is not in lock")
    offset = frequency_offset_ppm(clk[(clk >= start) & (clk <= end)], fout, "output in the window")
    if abs(offset) > tolerance * 1e6:
        raise MeasureError(f"output runs {offset:.0f} ppm from {fout / 1e6:g} MHz over the window, "
                           f"more than {tolerance * 1e6:.0f} ppm, so the loop is not in lock")
    errors = phase_errors(ref, fb, start, end)
    if not len(errors):
        raise MeasureError("no reference edge in the window")
    return {"fb_periods": len(counts), "offset_ppm": offset, "lock_error_ps": float(np.max(np.abs(errors))) * 1e12}
