import math

import numpy as np
import pytest

from measure import MeasureError, charge
from signals import run_module


PS = 1e-12
NS = 1e-9
FC = 1e-15
PERIOD = 10 * NS
FIRST = 7 * NS
VDD = 1.8


# synthetic records

def edges_wave(time, rises, edge=50 * PS):
    """Square wave at VDD with 50 ps ramps, high for half a period after each rise."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def charge_record(charges, offsets, capacitance=0.0, step=10 * PS):
    """ref, fb, a held-node current of triangles 1 ns after each ref edge whose areas are the
    cycle charges, and vc that steps by a known amount each cycle so that its capacitance counts."""
    count = len(charges)
    time = np.arange(0, FIRST + count * PERIOD - PERIOD / 2 + 1 * NS, step)
    rises = FIRST + np.arange(count) * PERIOD
    current = np.zeros_like(time)
    vc = np.full_like(time, 0.9)
    for rise, total in zip(rises, charges):
        # half the charge reaches the held node, the rest stays on vc's capacitance
        held = total if capacitance == 0 else total / 2
        width = 2 * NS
        current += np.clip(1 - np.abs(time - rise - 2 * NS) / (width / 2), 0, None) * 2 * held / width
        if capacitance:
            vc += (total - held) / capacitance * (time >= rise + 3 * NS)
    return time, rises, edges_wave(time, rises), edges_wave(time, rises + np.asarray(offsets)), current, vc


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# charge per cycle

def test_cycle_charges_known_answer():
    expected = np.array([3.0, -1.5, 0.25, 0.0, 2.0]) * FC
    time, rises, _, _, current, vc = charge_record(expected, np.zeros(5))
    found = charge.cycle_charges(time, current, vc, charge.cycle_boundaries(rises, PERIOD), 1e-12)
    assert found == pytest.approx(expected, abs=0.001 * FC)


def test_cycle_charges_counts_the_capacitance():
    expected = np.array([4.0, 4.0, -2.0, 1.0]) * FC
    capacitance = 0.8e-12
    time, rises, _, _, current, vc = charge_record(expected, np.zeros(4), capacitance)
    boundaries = charge.cycle_boundaries(rises, PERIOD)
    found = charge.cycle_charges(time, current, vc, boundaries, capacitance)
    assert found == pytest.approx(expected, abs=0.001 * FC)
    # the held node alone sees half
    halved = charge.cycle_charges(time, current, vc, boundaries, 1e-30)
    assert halved == pytest.approx(expected / 2, abs=0.001 * FC)


def test_cycle_charges_refuses_bad_input():
    time = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(MeasureError, match="not positive"):
        charge.cycle_charges(time, time * 0, time * 0, np.array([10 * NS, 20 * NS]), -1e-12)
    with pytest.raises(MeasureError, match="outside the record"):
        charge.cycle_charges(time, time * 0, time * 0, np.array([10 * NS, 120 * NS]), 1e-12)
    with pytest.raises(MeasureError, match="at least 2"):
        charge.cycle_boundaries(np.array([5 * NS]), PERIOD)


def test_cycle_offsets_late_fb_is_positive():
    ref = FIRST + np.arange(4) * PERIOD
    offsets = np.array([0, 20, -40, 1000]) * PS
    assert charge.cycle_offsets(ref, ref + offsets) == pytest.approx(offsets)


# gain against offset

def test_offset_gains_take_out_a_drift():
    icp = 40e-6
    offsets = np.array([0, 0, 0, 20, 20, 0, 0, -40, -40, 0, 0]) * PS
    drift = 0.05 * FC * np.arange(len(offsets))
    charges = 0.3 * FC + drift + icp * offsets
    gains = charge.offset_gains(charges, offsets)
    assert gains == pytest.approx({20 * PS: icp, -40 * PS: icp}, rel=1e-9)


def test_offset_gains_dead_zone_reads_near_zero():
    offsets = np.array([0, 0, 20, 20, 0, 0]) * PS
    charges = np.full(len(offsets), 0.2 * FC)
    assert charge.offset_gains(charges, offsets)[20 * PS] == pytest.approx(0, abs=1e-12)


def test_offset_gains_need_zero_on_both_sides():
    with pytest.raises(MeasureError, match="both sides"):
        charge.offset_gains(np.zeros(4), np.array([0, 0, 20, 20]) * PS)


def test_gain_balance_known_answer_in_both_orders():
    icp = 50e-6
    up_larger = {20 * PS: 1.06 * icp, -20 * PS: icp, 1 * NS: icp, -1 * NS: icp}
    down_larger = {20 * PS: icp, -20 * PS: 1.06 * icp, 1 * NS: icp, -1 * NS: icp}
    assert charge.gain_balance_pct(up_larger) == pytest.approx(6)
    assert charge.gain_balance_pct(down_larger) == pytest.approx(6)
    assert charge.gain_balance_pct({20 * PS: icp, -20 * PS: icp}) == pytest.approx(0)


def test_gain_balance_needs_both_sides_and_counts_a_wrong_sign():
    with pytest.raises(MeasureError, match="both sides"):
        charge.gain_balance_pct({20 * PS: 40e-6, -40 * PS: 40e-6})
    with pytest.raises(MeasureError, match="zero"):
        charge.gain_balance_pct({20 * PS: 40e-6, -20 * PS: 0.0})
    assert charge.gain_balance_pct({20 * PS: 40e-6, -20 * PS: -40e-6}) == pytest.approx(200)
    assert charge.gain_balance_pct({20 * PS: -80e-6, -20 * PS: 40e-6}) == pytest.approx(300)


# held case

SWEEP = np.arange(-100, 101, 20) * PS


def held_plan(cycles=2):
    return np.array([0] * 4 + [offset for offset in SWEEP / PS for _ in range(cycles)]
                    + [1000] * 3 + [0, 0] + [-1000] * 3 + [0, 0]) * PS


def s_curve(offsets, icp=48e-6, excess=1.2 * FC, width=40 * PS):
    """Icp times the offset plus an S-shaped excess of about 1.2 fC each side of zero."""
    return icp * offsets + excess * np.tanh(offsets / width)


def test_sweep_runs_follow_the_plan():
    offsets = held_plan()
    sweep = charge.sweep_runs(offsets)
    assert [offset for offset, _ in sweep] == pytest.approx(list(SWEEP))
    # each run is read at its last cycle, after 4 cycles of warm-up
    assert [last for _, last in sweep] == list(range(5, 5 + 2 * len(SWEEP), 2))


def test_sweep_with_a_gap_or_short_reach_fails():
    offsets = held_plan()
    gapped = offsets[np.abs(offsets - 40 * PS) > 0.5 * PS]
    with pytest.raises(MeasureError, match="steps of at most 20 ps"):
        charge.sweep_runs(gapped)
    with pytest.raises(MeasureError, match="steps of at most 20 ps"):
        charge.sweep_runs(offsets[offsets < 90 * PS])


def test_interval_slopes_straight_passes_and_s_curve_fails():
    icp = 48e-6
    offsets = held_plan()
    sweep = charge.sweep_runs(offsets)
    straight = 0.3 * FC + icp * offsets
    slopes = charge.interval_slopes(straight, sweep)
    assert len(slopes) == 10
    assert [slope for _, _, slope in slopes] == pytest.approx([icp] * 10)
    assert charge.interval_error_pct(slopes, icp) == pytest.approx(0, abs=1e-6)
    curved = charge.interval_slopes(s_curve(offsets, icp), sweep)
    # the steepest interval, across zero, is icp + 2 x 1.2 fC x tanh(0.5) / 40 ps
    expected = (2 * 1.2 * FC * math.tanh(0.5) / (40 * PS) / icp) * 100
    assert charge.interval_error_pct(curved, icp) == pytest.approx(expected, rel=1e-6)
    assert charge.interval_error_pct(curved, icp) > 50
    # a slope of half icp reads 50%, one of twice icp 100%
    assert charge.interval_error_pct(charge.interval_slopes(straight / 2, sweep), icp) == pytest.approx(50, rel=1e-3)
    assert charge.interval_error_pct(charge.interval_slopes(2 * straight, sweep), icp) == pytest.approx(100, rel=1e-3)
    with pytest.raises(MeasureError):
        charge.interval_error_pct([], icp)


def test_sweep_settling_reads_the_last_two_cycles():
    offsets = held_plan()
    sweep = charge.sweep_runs(offsets)
    charges = 48e-6 * offsets
    assert charge.sweep_settling(charges, sweep) == pytest.approx(0, abs=1e-21)
    # a run whose first cycle is 0.1 fC off, and one whose last is 0.3 fC off, in both orders
    for first, second in ((0, 1), (1, 0)):
        moved = charges.copy()
        moved[sweep[3 + first][1] - 1] += 0.1 * FC
        moved[sweep[3 + second][1]] -= 0.3 * FC
        assert charge.sweep_settling(moved, sweep) == pytest.approx(0.3 * FC)
    with pytest.raises(MeasureError, match="starts the record"):
        charge.sweep_settling(charges, [(0.0, 0)] + sweep)


def test_width_tracking_reads_a_fast_difference():
    offsets = held_plan()
    sweep = charge.sweep_runs(offsets)
    skew = 3 * PS
    gain, worst = charge.width_tracking(skew + offsets, sweep)
    assert gain == pytest.approx(1) and worst == pytest.approx(0, abs=1e-15)
    for sign in (1, -1):
        gain, worst = charge.width_tracking(skew + sign * 0.1 * offsets + offsets, sweep)
        assert gain == pytest.approx(1 + sign * 0.1) and worst == pytest.approx(10 * PS)
    with pytest.raises(MeasureError, match="zero offset"):
        charge.width_tracking(offsets, [(offset, last) for offset, last in sweep if offset != 0])


def test_cycle_widths_known_answer_and_missing_pulse():
    rises = FIRST + np.arange(3) * PERIOD
    time = np.arange(0, FIRST + 3 * PERIOD, 1 * PS)
    up, _ = reset_waves(time, rises, VDD, VDD, width=300 * PS)
    boundaries = charge.cycle_boundaries(rises, PERIOD)
    assert charge.cycle_widths(time, up, VDD / 2, boundaries) == pytest.approx([250 * PS] * 3, abs=1 * PS)
    up[(time > rises[1] - 1 * NS) & (time < rises[1] + 1 * NS)] = 0
    with pytest.raises(MeasureError, match="0 pulses"):
        charge.cycle_widths(time, up, VDD / 2, boundaries)


def test_pump_current_needs_both_sides():
    assert charge.pump_current({1 * NS: 30e-6, -1 * NS: 40e-6, 20 * PS: 1.0}) == (30e-6, 40e-6)
    with pytest.raises(MeasureError, match="both sides"):
        charge.pump_current({1 * NS: 30e-6, 20 * PS: 30e-6})
    with pytest.raises(MeasureError, match="down"):
        charge.pump_current({1 * NS: 30e-6, -1 * NS: -40e-6})


# reset pulse and turn-on

def test_reset_pulse_known_width():
    time = np.arange(0, 20 * NS, 1 * PS)
    up = edges_wave(time, [2 * NS]) * (time < 2.3 * NS)
    dn = edges_wave(time, [2.12 * NS]) * (time < 2.3 * NS)
    widths = charge.reset_pulses(time, up, dn, VDD / 2)
    assert widths == pytest.approx([180 * PS], abs=1 * PS)


def test_reset_pulse_missing_overlap_fails():
    time = np.arange(0, 20 * NS, 1 * PS)
    up = edges_wave(time, [2 * NS]) * (time < 2.3 * NS)
    dn = edges_wave(time, [12 * NS]) * (time < 12.3 * NS)
    with pytest.raises(MeasureError, match="never high together"):
        charge.reset_pulses(time, up, dn, VDD / 2)


def test_turn_on_known_delay():
    time = np.arange(0, 10 * NS, 1 * PS)
    gate = VDD - edges_wave(time, [2 * NS]) * (time < 3.5 * NS)
    # the current ramps from the gate crossing to 50 uA over 200 ps, so 90% comes 180 ps after it
    current = 50e-6 * np.clip((time - 2 * NS) / (200 * PS), 0, 1) * (time < 3.5 * NS)
    delay, reached = charge.turn_on(time, gate, current, VDD / 2, "fall", 45e-6)
    assert delay == pytest.approx(180 * PS, abs=2 * PS) and reached
    with pytest.raises(MeasureError, match="500 ps or more"):
        charge.turn_on(time, gate, current, VDD / 2, "rise", 45e-6)


def test_turn_on_never_reached_reads_the_pulse_length():
    time = np.arange(0, 10 * NS, 1 * PS)
    gate = VDD - edges_wave(time, [2 * NS]) * (time < 3.5 * NS)
    current = 50e-6 * np.clip((time - 2 * NS) / (200 * PS), 0, 1) * (time < 3.5 * NS)
    delay, reached = charge.turn_on(time, gate, current, VDD / 2, "fall", 60e-6)
    assert delay == pytest.approx(1.5 * NS, abs=2 * PS) and not reached


def test_turn_on_against_dc_fails_a_drooping_current():
    # a current that steps to 75% of the path's 50 uA and creeps back with 300 ps reaches 90% of it
    # after 300 ps x ln 2.5, which its own mean over the pulse would have hidden
    time = np.arange(0, 10 * NS, 1 * PS)
    gate = VDD - edges_wave(time, [2 * NS]) * (time < 3.5 * NS)
    on = (time >= 2 * NS) & (time < 3.5 * NS)
    current = 50e-6 * (1 - 0.25 * np.exp(-np.clip(time - 2 * NS, 0, None) / (300 * PS))) * on
    delay, reached = charge.turn_on(time, gate, current, VDD / 2, "fall", 0.9 * 50e-6)
    assert delay == pytest.approx(300 * PS * math.log(2.5), abs=3 * PS) and reached
    assert delay > 150 * PS
    flat = 0.75 * 50e-6 * on
    assert charge.turn_on(time, gate, flat, VDD / 2, "fall", 0.9 * np.mean(flat[on]))[0] < 10 * PS
    assert charge.turn_on(time, gate, flat, VDD / 2, "fall", 0.9 * 50e-6) == (pytest.approx(1.5 * NS, abs=2 * PS),
                                                                              False)


def reset_waves(time, rises, up_peak, down_peak, width=200 * PS):
    """up and dn pulses of width at each rise, ramping over 50 ps to their peaks."""
    up, down = np.zeros_like(time), np.zeros_like(time)
    for rise in rises:
        shape = np.clip(np.minimum(time - rise, rise + width - time) / (50 * PS), 0, 1)
        up = np.maximum(up, up_peak * shape)
        down = np.maximum(down, down_peak * shape)
    return up, down


def test_pulse_swing_takes_the_lower_peak_in_both_orders():
    time = np.arange(0, 60 * NS, 1 * PS)
    rises = FIRST + np.arange(5) * PERIOD
    offsets = np.zeros(5)
    for up_peak, down_peak in ((1.75, 1.25), (1.25, 1.75)):
        up, down = reset_waves(time, rises, up_peak, down_peak)
        assert charge.pulse_swing(time, up, down, rises, offsets, PERIOD) == pytest.approx(1.25, abs=1e-6)


def test_pulse_swing_reads_only_the_closing_zero_offset_cycles():
    time = np.arange(0, 60 * NS, 1 * PS)
    rises = FIRST + np.arange(5) * PERIOD
    up, down = reset_waves(time, rises, 1.75, 1.75)
    # a runt in an offset cycle before the closing run does not count, one inside it does
    up[(time > rises[1] - 1 * NS) & (time < rises[1] + 1 * NS)] *= 0.5
    offsets = np.array([0, 20, 0, 0, 0]) * PS
    assert charge.pulse_swing(time, up, down, rises, offsets, PERIOD) == pytest.approx(1.75, abs=1e-6)
    up[(time > rises[3] - 1 * NS) & (time < rises[3] + 1 * NS)] *= 0.7
    assert charge.pulse_swing(time, up, down, rises, offsets, PERIOD) == pytest.approx(1.225, abs=1e-6)


def test_pulse_swing_needs_a_closing_zero_offset():
    time = np.arange(0, 60 * NS, 1 * PS)
    rises = FIRST + np.arange(5) * PERIOD
    up, down = reset_waves(time, rises, 1.75, 1.75)
    with pytest.raises(MeasureError, match="zero offset"):
        charge.pulse_swing(time, up, down, rises, np.array([0, 0, 0, 0, 20]) * PS, PERIOD)


# settling

def test_settling_fit_known_exponential():
    times = np.arange(60) * PERIOD
    charges = 0.2 * FC + 5 * FC * np.exp(-times / (50 * NS))
    final, amplitude, tau = charge.settling_fit(times, charges)
    assert final == pytest.approx(0.2 * FC, abs=1e-4 * FC)
    assert amplitude == pytest.approx(5 * FC, rel=1e-3)
    assert tau == pytest.approx(50 * NS, rel=1e-3)
    rising = charge.settling_fit(times, -charges)
    assert rising[0] == pytest.approx(-0.2 * FC, abs=1e-4 * FC)


def test_settling_fit_refuses_garbage():
    times = np.arange(60) * PERIOD
    with pytest.raises(MeasureError, match="finite"):
        charge.settling_fit(times, np.full(60, np.nan))
    with pytest.raises(MeasureError, match="at least 6"):
        charge.settling_fit(times[:3], np.zeros(3))


def test_charge_after_reads_the_right_cycle():
    times = np.arange(30) * PERIOD
    charges = np.arange(30) * FC
    assert charge.charge_after(times, charges, 1 * FC, 200 * NS) == pytest.approx(19 * FC)
    with pytest.raises(MeasureError, match="ends before"):
        charge.charge_after(times, charges, 0, 400 * NS)


def test_summaries_in_both_orders():
    low = {"charge_fc": -0.4, "gain_balance_pct": 7, "slope_err_pct": 3, "turn_on_up_ps": 90, "turn_on_dn_ps": 120,
           "reset_pulse_ps": 190, "reset_margin_ps": 70, "reset_swing_pct": 97, "turn_on_unreached": 0,
           "width_err_ps": 1.5, "zero_fc": 0.2}
    high = {"charge_fc": 0.25, "gain_balance_pct": 2, "slope_err_pct": 12, "turn_on_up_ps": 130, "turn_on_dn_ps": 60,
            "reset_pulse_ps": 170, "reset_margin_ps": 40, "reset_swing_pct": 88, "turn_on_unreached": 1,
            "width_err_ps": 4, "zero_fc": -0.3}
    low["settle_fc"], high["settle_fc"] = 0.02, 0.01
    filtered = {"worst_fc": 0.4, "gain_balance_pct": 7}
    held = {"slope_err_pct": 12, "turn_on_ps": 130, "reset_pulse_ps": 190, "reset_margin_ps": 40,
            "reset_swing_pct": 88, "turn_on_unreached": 1, "width_err_ps": 4, "held_zero_fc": 0.3,
            "held_settle_fc": 0.02}
    for order in ([low, high], [high, low]):
        assert charge.filter_summary(order) == pytest.approx(filtered)
        assert charge.held_summary(order) == pytest.approx(held)
    for summary in (charge.filter_summary, charge.held_summary):
        with pytest.raises(MeasureError):
            summary([])


# long case from the command line

def long_record(path, cycles, tau, final=0.2 * FC, amplitude=-4 * FC, gain=40e-6):
    offsets = [0.0] * cycles + [20 * PS] * 5 + [0.0] * 3 + [-20 * PS] * 5 + [0.0] * 3
    charges = []
    for index, offset in enumerate(offsets):
        charges.append(final + amplitude * math.exp(-index * PERIOD / tau) + gain * offset)
    time, _, ref, fb, current, vc = charge_record(charges, offsets, capacitance=0.8e-12)
    return write_record(path, {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vc)": vc, "ihold": current})


def test_long_case_known_answer(tmp_path):
    path = long_record(tmp_path / "long.txt", 60, 50 * NS)
    result = run_module("charge-long", "--data", path, "--capacitance", 0.8e-12, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["final_fc"] == pytest.approx(0.2, abs=0.002)
    assert figures["final_signed_fc"] == pytest.approx(0.2, abs=0.002)
    assert figures["tau_ns"] == pytest.approx(50, rel=0.01)
    assert figures["settle_fc"] == pytest.approx(4 * math.exp(-4), rel=0.01)
    excess = -4 * sum(math.exp(-index / 5) for index in range(60))
    assert figures["excess_signed_fc"] == pytest.approx(excess, rel=0.01)
    assert figures["excess_fc"] == pytest.approx(abs(excess), rel=0.01)
    assert figures["icp_ua"] == pytest.approx(40, rel=0.01)


def test_long_case_too_short_asks_for_cycles(tmp_path):
    path = long_record(tmp_path / "long.txt", 30, 100 * NS)
    result = run_module("charge-long", "--data", path, "--capacitance", 0.8e-12, "--vdd", VDD)
    assert result.returncode == 4
    figures = figures_of(result.stdout)
    assert figures["tau_ns"] == pytest.approx(100, rel=0.02)
    assert figures["cycles_needed"] >= 50
    assert "final_fc" in figures and "settle_fc" not in figures


def test_long_case_missing_or_garbled_record_fails(tmp_path):
    missing = run_module("charge-long", "--data", tmp_path / "none.txt", "--capacitance", 1e-12, "--vdd", VDD)
    assert missing.returncode == 1 and "not found" in missing.stderr
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref) v(fb) v(vc) ihold\n0 0 0 0.9 0\n1e-9 0 0 zero 0\n")
    result = run_module("charge-long", "--data", garbled, "--capacitance", 1e-12, "--vdd", VDD)
    assert result.returncode == 1 and result.stdout == ""
    path = long_record(tmp_path / "long.txt", 60, 50 * NS)
    wrong = run_module("charge-long", "--data", path, "--capacitance", 1e-12, "--vdd", VDD, "--current", "i(vhold)")
    assert wrong.returncode == 1 and "no column" in wrong.stderr


# short and held cases from the command line

def pulse(time, start, end, peak=VDD, ramp=25 * PS):
    """A pulse crossing peak / 2 at start and end, with ramps of ramp."""
    return peak * np.clip(np.minimum(time - start, end - time) / ramp + 0.5, 0, 1)


def switch_record(path, offsets, charges, dc_up=50e-6, dc_down=48e-6, swing=VDD, reset=200 * PS, width_gain=1.0):
    """ref and fb at the planned offsets with the given cycle charges; up rising at ref and dn at
    ref plus width_gain times the offset, both reset together reset after the later; switch
    currents that reach their DC current 100 ps after the edge of their pin."""
    time, rises, ref, fb, current, vc = charge_record(charges, offsets, step=5 * PS)
    up, down = np.zeros_like(time), np.zeros_like(time)
    up_current, down_current = np.zeros_like(time), np.zeros_like(time)
    for rise, offset in zip(rises, offsets):
        up_start, down_start = rise, rise + width_gain * offset
        end = max(up_start, down_start) + reset
        up = np.maximum(up, pulse(time, up_start, end, swing))
        down = np.maximum(down, pulse(time, down_start, end, swing))
        up_current += dc_up * np.clip((time - up_start) / (100 * PS), 0, 1) * (time < end)
        down_current += dc_down * np.clip((time - down_start) / (100 * PS), 0, 1) * (time < end)
    return write_record(path, {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vc)": vc, "ihold": current,
                               "v(up)": up, "v(up_b)": VDD - up, "v(dn)": down, "iup": up_current,
                               "idn": down_current})


def short_record(path, up_gain=40e-6, down_gain=40e-6):
    """Offsets as the bench plans them, and cycle charges of a gain times the offset."""
    offsets = np.array([0, 0, 0, 1000, 1000, 0, 0, 0, -1000, -1000, 0, 0, 0, 20, 20, 0, 0, -20, -20, 0, 0, 0]) * PS
    charges = 0.1 * FC + np.where(offsets > 0, up_gain, down_gain) * offsets
    return switch_record(path, offsets, charges)


def held_record(path, charges=None, **options):
    offsets = held_plan()
    return switch_record(path, offsets, 0.1 * FC + 48e-6 * offsets if charges is None else charges(offsets), **options)


def test_short_case_known_answer(tmp_path):
    path = short_record(tmp_path / "short.txt")
    result = run_module("charge", "--vdd", VDD, "--case", 0.9, path, 1e-12, 40e-6, 50e-6, 48e-6)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["dc_up_ua_v0900"] == pytest.approx(50) and figures["dc_dn_ua_v0900"] == pytest.approx(48)
    assert figures["worst_fc"] == pytest.approx(0.1, abs=0.005)
    assert figures["gain_late20ps_ua_v0900"] == pytest.approx(40, rel=0.01)
    assert figures["icp_up_ua_v0900"] == pytest.approx(40, rel=0.01)
    assert figures["gain_balance_pct"] == pytest.approx(0, abs=0.5)
    assert "turn_on_ps" not in figures and "slope_err_pct" not in figures


def test_short_case_gains_six_percent_apart(tmp_path):
    for up_gain, down_gain in ((42.4e-6, 40e-6), (40e-6, 42.4e-6)):
        path = short_record(tmp_path / "short.txt", up_gain, down_gain)
        result = run_module("charge", "--vdd", VDD, "--case", 0.9, path, 1e-12, 40e-6, 50e-6, 48e-6)
        assert result.returncode == 0, result.stderr
        assert figures_of(result.stdout)["gain_balance_pct"] == pytest.approx(6, abs=0.3)


def test_short_case_garbled_or_missing_input_fails(tmp_path):
    path = short_record(tmp_path / "short.txt")
    for values in ((0.9, path, 1e-12, 40e-6, "none", 48e-6), (0.9, path, 1e-12, 40e-6, 0, 48e-6),
                   (0.9, tmp_path / "absent.txt", 1e-12, 40e-6, 50e-6, 48e-6)):
        result = run_module("charge", "--vdd", VDD, "--case", *values)
        assert result.returncode == 1 and result.stdout == "", result.stdout
    short = run_module("charge", "--vdd", VDD, "--case", 0.9, path, 1e-12, 40e-6, 50e-6)
    assert short.returncode != 0
    none = run_module("charge", "--vdd", VDD)
    assert none.returncode == 1 and none.stdout == ""


def held(path, *case):
    result = run_module("charge-held", "--vdd", VDD, "--case", 0.9, path, 1e-12, 48e-6, *(case or (50e-6, 48e-6)))
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout)


def test_held_case_known_answer(tmp_path):
    figures = held(held_record(tmp_path / "held.txt"))
    assert figures["slope_err_pct"] == pytest.approx(0, abs=1)
    assert figures["held_slope_early20ps_zero_ua_v0900"] == pytest.approx(48, rel=0.01)
    assert figures["held_charge_late1000ps_fc_v0900"] == pytest.approx(0.1 + 48, rel=0.01)
    assert figures["held_zero_fc"] == pytest.approx(0.1, abs=0.005)
    assert figures["held_settle_fc"] == pytest.approx(0, abs=0.005)
    assert figures["width_err_ps"] == pytest.approx(0, abs=1)
    assert figures["held_width_late60ps_ps_v0900"] == pytest.approx(60, abs=1)
    assert figures["turn_on_ps"] == pytest.approx(90, abs=3)
    assert figures["turn_on_unreached"] == 0
    assert figures["reset_pulse_ps"] == pytest.approx(200, abs=2)
    assert figures["reset_margin_ps"] == pytest.approx(110, abs=4)
    assert figures["reset_swing_pct"] == pytest.approx(100, abs=0.1)
    # against a DC current a third higher the same switches never reach 90%
    high = held(held_record(tmp_path / "held.txt"), 75e-6, 64e-6)
    assert high["turn_on_unreached"] == 2 and high["turn_on_ps"] >= 900


def test_held_case_s_curve_and_fast_widths(tmp_path):
    curved = held(held_record(tmp_path / "held.txt", charges=lambda offsets: s_curve(offsets)))
    assert curved["slope_err_pct"] > 50
    fast = held(held_record(tmp_path / "fast.txt", width_gain=1.1))
    assert fast["width_err_ps"] == pytest.approx(10, abs=1)
    assert fast["held_width_gain_v0900"] == pytest.approx(1.1, abs=0.01)
    runt = held(held_record(tmp_path / "runt.txt", swing=1.2))
    assert runt["reset_swing_pct"] == pytest.approx(1.2 / VDD * 100, abs=0.1)


def test_held_case_garbled_or_missing_input_fails(tmp_path):
    path = held_record(tmp_path / "held.txt")
    for values in ((0.9, path, 1e-12, 48e-6, "none", 48e-6), (0.9, tmp_path / "absent.txt", 1e-12, 48e-6, 50e-6, 48e-6)):
        result = run_module("charge-held", "--vdd", VDD, "--case", *values)
        assert result.returncode == 1 and result.stdout == "", result.stdout
    # a short-case record has no sweep from -100 to +100 ps
    short = short_record(tmp_path / "short.txt")
    result = run_module("charge-held", "--vdd", VDD, "--case", 0.9, short, 1e-12, 48e-6, 50e-6, 48e-6)
    assert result.returncode == 1 and "steps of at most 20 ps" in result.stderr


# gain case on the filter: the charge per ps around the offset where the charge is zero

GAIN_PLAN = np.array([0] * 4 + [offset for offset in range(-80, 81, 20) for _ in range(3)] + [0, 0]) * PS


def gain_curve(gain, zero, other=None):
    """Q(o) = gain (o - zero), with a slope of other above zero when given."""
    return lambda offsets: np.where(offsets < zero, gain, gain if other is None else other) * (offsets - zero)


def gain_record(path, curve, plan=GAIN_PLAN):
    time, _, ref, fb, current, vc = charge_record(curve(plan), plan, capacitance=1.0e-12)
    return write_record(path, {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vc)": vc, "ihold": current})


@pytest.mark.parametrize("gain, zero", [(59.6e-6, -11.7 * PS), (80.9e-6, 7.3 * PS), (45.9e-6, 0.0)])
def test_gain_near_lock_of_a_straight_charge(gain, zero):
    found, slope, at_zero, swept = charge.gain_near_lock(gain_curve(gain, zero)(GAIN_PLAN), GAIN_PLAN)
    assert found == pytest.approx(zero, rel=1e-3, abs=1e-3 * PS)
    assert slope == pytest.approx(gain, rel=1e-3)
    assert at_zero == pytest.approx(-gain * zero, abs=1e-6 * FC)
    assert list(swept) == pytest.approx(list(np.arange(-80, 81, 20) * PS))
    assert swept[-60 * PS] == pytest.approx(gain * (-60 * PS - zero))


# either side of a zero on a run, 40 ps straddle it by 20 ps each way
@pytest.mark.parametrize("zero", [0.0, -20 * PS, 20 * PS])
def test_gain_near_lock_with_a_slope_either_side(zero):
    for below, above in ((50e-6, 70e-6), (70e-6, 50e-6)):
        found, slope, _, _ = charge.gain_near_lock(gain_curve(below, zero, above)(GAIN_PLAN), GAIN_PLAN)
        assert found == pytest.approx(zero, rel=1e-3, abs=1e-3 * PS)
        assert slope == pytest.approx(60e-6, rel=1e-3)


@pytest.mark.parametrize("curve, message", [
    (lambda offsets: 1 * FC + 10e-6 * offsets, "crosses zero 0 times"),
    (lambda offsets: 60e-6 * (np.abs(offsets) - 30 * PS), "crosses zero 2 times"),
    (gain_curve(60e-6, 70 * PS), "leaves the sweep"),
    (gain_curve(60e-6, -65 * PS), "leaves the sweep"),
    (gain_curve(-60e-6, 5 * PS), "not positive"),
])
def test_gain_near_lock_that_cannot_be_read_fails(curve, message):
    with pytest.raises(MeasureError, match=message):
        charge.gain_near_lock(curve(GAIN_PLAN), GAIN_PLAN)


def test_gain_near_lock_needs_the_whole_sweep():
    short = GAIN_PLAN[np.abs(GAIN_PLAN) < 70 * PS]
    with pytest.raises(MeasureError, match="from -80 to 80 ps"):
        charge.gain_near_lock(gain_curve(60e-6, 5 * PS)(short), short)
    # a sweep of -80 to -20 and +20 to +80 ps steps 40 ps over zero
    gapped = GAIN_PLAN[(GAIN_PLAN != 0) | (np.arange(len(GAIN_PLAN)) < 4)]
    with pytest.raises(MeasureError, match="steps of at most 20 ps"):
        charge.gain_near_lock(gain_curve(60e-6, 5 * PS)(gapped), gapped)
    offsets = np.array([0] * 4 + [offset for offset in (-80, -70, -50, -30, -10, 10, 30, 50, 70, 80) for _ in range(3)]) * PS
    with pytest.raises(MeasureError, match="no run at zero offset"):
        charge.gain_near_lock(gain_curve(60e-6, 5 * PS)(offsets), offsets)


def test_gain_case_command_prints_its_figures(tmp_path):
    path = gain_record(tmp_path / "gain.txt", gain_curve(59.6e-6, -11.7 * PS))
    result = run_module("charge-gain", "--data", path, "--capacitance", 1.0e-12, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    names = ["zero_offset_ps", "gain_ua", "zero_fc"] + [f"charge_early{offset}ps_fc" for offset in (80, 60, 40, 20)] \
        + ["charge_zero_fc"] + [f"charge_late{offset}ps_fc" for offset in (20, 40, 60, 80)]
    assert list(figures) == names
    assert figures["zero_offset_ps"] == pytest.approx(-11.7, rel=1e-3)
    assert figures["gain_ua"] == pytest.approx(59.6, rel=1e-3)
    assert figures["zero_fc"] == pytest.approx(59.6e-6 * 11.7e-12 / FC, rel=1e-3)
    assert figures["charge_late60ps_fc"] == pytest.approx(59.6e-6 * 71.7e-12 / FC, rel=1e-3)
    assert figures["charge_early60ps_fc"] == pytest.approx(-59.6e-6 * 48.3e-12 / FC, rel=1e-3)


def test_gain_case_command_fails_on_a_curve_it_cannot_read(tmp_path):
    path = gain_record(tmp_path / "gain.txt", gain_curve(-59.6e-6, 5 * PS))
    result = run_module("charge-gain", "--data", path, "--capacitance", 1.0e-12, "--vdd", VDD)
    assert result.returncode == 1 and result.stdout == ""
    assert f"{path}: the charge's slope" in result.stderr


def test_gain_case_missing_or_garbled_record_fails(tmp_path):
    missing = run_module("charge-gain", "--data", tmp_path / "none.txt", "--capacitance", 1e-12, "--vdd", VDD)
    assert missing.returncode == 1 and missing.stdout == "" and "not found" in missing.stderr
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref) v(fb) v(vc) ihold\n0 0 0 0.9 0\n1e-9 0 0 zero 0\n")
    result = run_module("charge-gain", "--data", garbled, "--capacitance", 1e-12, "--vdd", VDD)
    assert result.returncode == 1 and result.stdout == ""
    path = gain_record(tmp_path / "gain.txt", gain_curve(59.6e-6, 5 * PS))
    wrong = run_module("charge-gain", "--data", path, "--capacitance", 1e-12, "--vdd", VDD, "--current", "i(vhold)")
    assert wrong.returncode == 1 and "no column" in wrong.stderr
    zero = run_module("charge-gain", "--data", path, "--capacitance", 0, "--vdd", VDD)
    assert zero.returncode == 1 and "not positive" in zero.stderr
